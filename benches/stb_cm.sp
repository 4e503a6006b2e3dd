furdrv common-mode loop gain by Middlebrook injection at CMC

.param vdd=1.8
* signoff/furdrv_core.toml lists only the core, so the deck brings the blocks around it itself
.include ../ip/furdrv_core.spice
.include ../ip/furdrv_bias.spice
.include ../ip/furdrv_fbnet.spice
.include ../ip/furdrv_filter.spice
.include cdac.spice

* furdrv with both breaks brought out: CMCY and CMCX, and the OTA outputs ahead of their loads
.subckt furdrv_broken VDD VSS INP INN OUTP OUTN VOCM IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMCY CMCX COREP COREN LOADP LOADN
xcore VDD VSS VIP VIN COREP COREN VOCM IBIAS VCN VBP VCP VBT VDD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMCY CMCX furdrv_core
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

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD 0 0 0 0 0 cmcy cmcx corep coren loadp loadn furdrv_broken

* switches held closed
vclk clk 0 {vdd}
xcdac VDD 0 OUTP OUTN clk CP CN bench_cdac

* CM injection between the core's CMCY (y, the CMFB side) and CMCX (x, the sinks' side)
vmeas_y cmcy cmc_mid 0
vinj_cm cmc_inj cmc_mid 0 ac 1
iinj_cm 0 cmc_inj 0 ac 0
vmeas_x cmc_inj cmcx 0

* DM injection at the OTA outputs, as in the differential bench, for its crossover
vmeas_yp corep midp 0
vmeas_yn coren midn 0
vinj_p injp midp 0 ac 0
vinj_n injn midn 0 ac 0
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
save cmcy cmc_inj corep coren injp injn vmeas_y#branch vmeas_x#branch vmeas_yp#branch vmeas_yn#branch vmeas_xp#branch vmeas_xn#branch

* common mode
ac dec 50 1k 2g
let t_v = -v(cmcy)/v(cmc_inj)
set cm_voltage_plot = $curplot

alter vinj_cm acmag=0
alter iinj_cm acmag=1
ac dec 50 1k 2g
let t_i = -i(vmeas_y)/i(vmeas_x)
let t_v = {$cm_voltage_plot}.t_v
set cm_current_plot = $curplot

* differential
alter iinj_cm acmag=0
alter vinj_p acmag=0.5
alter vinj_n acmag=-0.5
ac dec 50 1k 2g
let t_v = -(v(corep) - v(coren))/(v(injp) - v(injn))
set dm_voltage_plot = $curplot

alter vinj_p acmag=0
alter vinj_n acmag=0
alter iinj_p acmag=0.5
alter iinj_n acmag=-0.5
ac dec 50 1k 2g
let t_i = -(i(vmeas_yp) - i(vmeas_yn))/(i(vmeas_xp) - i(vmeas_xn))
let t_v = {$dm_voltage_plot}.t_v
let loop_dm_db = db((t_v*t_i - 1)/(t_v + t_i + 2))
meas ac f_dm when loop_dm_db=0 fall=1
set f_dm_hz = $&f_dm

setplot {$cm_current_plot}
let loop_cm_db = db((t_v*t_i - 1)/(t_v + t_i + 2))
meas ac f_cm when loop_cm_db=0 fall=1
let crossover_cm_mhz = f_cm/1e6
let crossover_dm_mhz = $f_dm_hz/1e6
let crossover_ratio = f_cm/$f_dm_hz
echo "crossover_cm_mhz = $&crossover_cm_mhz"
echo "crossover_dm_mhz = $&crossover_dm_mhz"
echo "crossover_ratio = $&crossover_ratio"

set wr_singlescale
set wr_vecnames
wrdata stb.txt t_v t_i
quit 0
.endc

.end
