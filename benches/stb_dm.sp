furdrv differential loop gain by Middlebrook injection at the OTA outputs

.param vdd=1.8
.include ../ip/furdrv_core.spice
.include cdac.spice

* furdrv with the OTA outputs brought out on both sides of the break
.subckt furdrv_broken VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COREP COREN LOADP LOADN
xcore VDD VSS VIP VIN COREP COREN VOCM IBIAS VCN VBP VCP VBT VDD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmc cmc furdrv_core
xbias VDD VSS IBIAS VCN VBP VCP VDD VOCM VBT furdrv_bias
xfbnet INP INN VIP VIN LOADP LOADN VSS furdrv_fbnet
xfilter LOADP LOADN OUTP OUTN VSS furdrv_filter
.ends furdrv_broken

vdd VDD 0 {vdd}

vcm src_cm 0 0.5
rsp src_cm INP 50
rsn src_cm INN 50

vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k
ibias VDD IBIAS 10u
rbias VDD IBIAS 10meg

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD 0 0 0 0 0 corep coren loadp loadn furdrv_broken

* switches held closed
vclk clk 0 {vdd}
xcdac VDD 0 OUTP OUTN clk CP CN bench_cdac

* injection: y on the core side, x on the load side, currents measured toward the load
vmeas_yp corep midp 0
vmeas_yn coren midn 0
vinj_p injp midp 0 ac 0.5
vinj_n injn midn 0 ac -0.5
iinj_p 0 injp 0 ac 0
iinj_n 0 injn 0 ac 0
vmeas_xp injp loadp 0
vmeas_xn injn loadn 0

.save v(OUTP) v(OUTN) v(VOCM)

.control
set num_threads=1
op

let cm_check_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
if abs(cm_check_mv) > 10
  echo "output common mode is $&cm_check_mv mV off VOCM: operating point rejected"
  quit 1
end
echo "cm_check_mv = $&cm_check_mv"

delete all
save corep coren injp injn vmeas_yp#branch vmeas_yn#branch vmeas_xp#branch vmeas_xn#branch

ac dec 50 1k 2g
let t_v = -(v(corep) - v(coren))/(v(injp) - v(injn))
set voltage_plot = $curplot

alter vinj_p acmag=0
alter vinj_n acmag=0
alter iinj_p acmag=0.5
alter iinj_n acmag=-0.5
ac dec 50 1k 2g
let t_i = -(i(vmeas_yp) - i(vmeas_yn))/(i(vmeas_xp) - i(vmeas_xn))
let t_v = {$voltage_plot}.t_v

set wr_singlescale
set wr_vecnames
wrdata stb.txt t_v t_i
quit 0
.endc

.end
