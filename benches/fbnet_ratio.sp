furdrv_fbnet feedback ratio of each side at the idle point

.include ../ip/furdrv_fbnet.spice

* inputs at the source common mode and outputs held at the output common mode,
* so every unit carries 0.1 V as in the running circuit
vinp INP 0 0.5
vinn INN 0 0.5
vop VOP 0 0.9
von VON 0 0.9

xdut INP INN VIP VIN VOP VON 0 furdrv_fbnet

.control
set num_threads=1
op

let ratio_inp_pct = 100*((v(vop) - v(vin))/(v(vin) - v(inp)) - 1)
let ratio_inn_pct = 100*((v(von) - v(vip))/(v(vip) - v(inn)) - 1)
let ratio_error_pct = max(abs(ratio_inp_pct), abs(ratio_inn_pct))
let gain_ratio_pct = (ratio_inp_pct + ratio_inn_pct)/2
echo "ratio_inp_pct = $&ratio_inp_pct"
echo "ratio_inn_pct = $&ratio_inn_pct"
echo "gain_ratio_pct = $&gain_ratio_pct"
echo "ratio_error_pct = $&ratio_error_pct"
quit 0
.endc

.end
