furdrv supply current in track, input shorted

.param vdd=1.8
.include ../ip/furdrv_core.spice
.include ../ip/furdrv.spice
.include cdac.spice

* supplies; the CDAC's switch drivers have their own rail
vdd VDD 0 {vdd}
vadc vdd_adc 0 {vdd}

* source shorted at 0.5 V, 50 Ohm per leg
vcm src_cm 0 0.5
rsp src_cm INP 50
rsn src_cm INN 50

vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k
* IBIAS from its own rail, so that only the macro's VDD pin is counted
vbias_supply bias_supply 0 {vdd}
ibias bias_supply IBIAS 10u
rbias bias_supply IBIAS 10meg

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD VDD 0 0 0 0 0 furdrv

* clock held in track
vclk clk 0 {vdd}
xcdac vdd_adc 0 OUTP OUTN clk CP CN bench_cdac

.control
set num_threads=1
save OUTP OUTN VOCM vdd#branch
tran 5n 3u 0 5n

let cm = 1000*((v(outp) + v(outn))/2 - v(vocm))
* a failed meas keeps the 1 V marker, which the check below rejects
let cm_check_mv = 1e3
meas tran cm_check_mv avg cm from=2u to=3u > /dev/null
if abs(cm_check_mv) > 10
  echo "output common mode is $&cm_check_mv mV off VOCM: operating point rejected"
  quit 1
end
echo "cm_check_mv = $&cm_check_mv"

let idd = -1000*vdd#branch
let idd_ma = -1
meas tran idd_ma avg idd from=2u to=3u > /dev/null
if idd_ma < 0
  echo "the supply current could not be read"
  quit 1
end
echo "idd_ma = $&idd_ma"
quit 0
.endc

.end
