furdrv_filter: R_FLT x C_FLT per side, referred to typical sheet resistance and MIM capacitance

xdut vop von outp outn 0 furdrv_filter

* 0.1 V across each R_FLT; both outputs driven in opposition at 1 MHz, so that a capacitor
* across the pair counts twice
vop vop 0 0.9
von von 0 0.9
voutp outp 0 dc 0.8 ac 1
voutn outn 0 dc 1.0 ac -1

* The corner's own R_FLT comes from the kit's resistor of the same cut, which reads 750.316 Ohm
* at tt and 27 C. Its own MIM capacitance is the kit's area capacitance against 2.00 fF/um2.
xref vref 0 0 sky130_fd_pr__res_high_po_2p85 l=5.33
vref vref 0 0.1
.csparam mim_ratio = {camimc/2e-15}

.control
set num_threads=1
set numdgt=6
op
let r_p = 0.1/abs(i(vop))
let r_n = 0.1/abs(i(von))
let res_ratio = 0.1/abs(i(vref))/750.316
ac lin 1 1meg 1meg
let c_p = imag(-i(voutp))/(2*pi*1e6)
let c_n = imag(i(voutn))/(2*pi*1e6)
let r_flt_ohm = op1.r_p
let c_flt_pf = c_p*1e12
print r_flt_ohm c_flt_pf
let r_flt_ohm = op1.r_n
let c_flt_pf = c_n*1e12
print r_flt_ohm c_flt_pf
let res_ratio = op1.res_ratio
print res_ratio
print mim_ratio
let tau_ns = op1.r_p*c_p*1e9/(res_ratio*mim_ratio)
print tau_ns
let tau_ns = op1.r_n*c_n*1e9/(res_ratio*mim_ratio)
print tau_ns
quit 0
.endc
.end
