furdrv start-up: 10 us supply ramp, from zero, from both OTA outputs held at VDD, and with IBIAS 5 us late

.param vdd=1.8
.param hold=0
.param late=0
.include ../ip/furdrv_core.spice
.include cdac.spice

* the top cell's blocks, wired here so that the bench can reach the OTA outputs
xcore VDD 0 VIP VIN VOP VON VOCM IBIAS VCN VBP VCP VBT VDD VDD 0 0 0 0 0 cmc cmc furdrv_core
xbias VDD 0 IBIAS VCN VBP VCP VDD VOCM VBT furdrv_bias
xfbnet INP INN VIP VIN VOP VON 0 furdrv_fbnet
xfilter VOP VON OUTP OUTN 0 furdrv_filter

* supply ramp; VOCM is there from the start, and IBIAS too unless late=1 holds it off until 5 us after the ramp
vdd VDD 0 pwl(0 0 10u {vdd})
vadc vdd_adc 0 {vdd}
vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k
ibias VDD IBIAS pwl(0 {10u*(1-late)} 15u {10u*(1-late)} 15.01u 10u)
rbias VDD IBIAS 10meg

* input shorted at 0.5 V, 50 Ohm per leg
vcm src_cm 0 0.5
rsp src_cm INP 50
rsn src_cm INN 50

* CDAC in track
vclk clk 0 {vdd}
xcdac vdd_adc 0 OUTP OUTN clk CP CN bench_cdac

* hold switches: strong lvt PMOS from VDD onto the OTA outputs, released at the end of the ramp
vhold hold_gate 0 pwl(0 {vdd*(1-hold)} 10u {vdd*(1-hold)} 10.001u {vdd})
xholdp VOP hold_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=60 ad=174 as=174 pd=634.8 ps=634.8
xholdn VON hold_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=60 ad=174 as=174 pd=634.8 ps=634.8

.control
set num_threads=1
save OUTP OUTN VOP VON VOCM VDD

* from zero: uic starts every node at 0 V. Steps may grow to 50 ns, because the figure is a level over
* the last 5 us and the truncation error still shortens them wherever the start moves.
tran 10n 30u 0 50n uic
* largest deviation over the last 5 us, so that slow ringing is not read at a zero crossing
let cm = (v(outp) + v(outn))/2 - v(vocm)
* a failed meas keeps its marker, which is checked below
let cm_zero_high = 1e3
let cm_zero_low = 1e3
meas tran cm_zero_high max cm from=25u to=30u
meas tran cm_zero_low min cm from=25u to=30u
if abs(cm_zero_high) > 10 or abs(cm_zero_low) > 10
  echo "the common mode of the start from zero could not be read"
  quit 1
end
let cm_error_zero_mv = 1000*max(abs(cm_zero_high), abs(cm_zero_low))
echo "cm_error_zero_mv = $&cm_error_zero_mv"
set zero_mv = $&cm_error_zero_mv

* from the outputs held at VDD through the ramp
alterparam hold=1
reset
tran 10n 30u 0 50n uic
let cm = (v(outp) + v(outn))/2 - v(vocm)
let cm_held_high = 1e3
let cm_held_low = 1e3
let held_high = -1
let supply_high = 1e3
meas tran cm_held_high max cm from=25u to=30u
meas tran cm_held_low min cm from=25u to=30u
meas tran held_high find v(vop) at=9.9u
meas tran supply_high find v(vdd) at=9.9u
if abs(cm_held_high) > 10 or abs(cm_held_low) > 10 or supply_high > 10
  echo "the held start could not be read"
  quit 1
end
let cm_error_high_mv = 1000*max(abs(cm_held_high), abs(cm_held_low))
echo "cm_error_high_mv = $&cm_error_high_mv"
echo "held_vop_v = $&held_high"

* the held start must really have started high
if held_high < supply_high - 0.05
  echo "the outputs were not held at VDD before release: $&held_high V against $&supply_high V"
  quit 1
end

set high_mv = $&cm_error_high_mv

* from zero with IBIAS late
alterparam hold=0
alterparam late=1
reset
tran 10n 30u 0 50n uic
let cm = (v(outp) + v(outn))/2 - v(vocm)
let cm_late_high = 1e3
let cm_late_low = 1e3
meas tran cm_late_high max cm from=25u to=30u
meas tran cm_late_low min cm from=25u to=30u
if abs(cm_late_high) > 10 or abs(cm_late_low) > 10
  echo "the common mode of the start with IBIAS late could not be read"
  quit 1
end
let cm_error_late_mv = 1000*max(abs(cm_late_high), abs(cm_late_low))
echo "cm_error_late_mv = $&cm_error_late_mv"

* the resets above left the earlier runs' vectors in other plots
let cm_error_mv = cm_error_late_mv
if $zero_mv > cm_error_mv
  let cm_error_mv = $zero_mv
end
if $high_mv > cm_error_mv
  let cm_error_mv = $high_mv
end
echo "cm_error_mv = $&cm_error_mv"
quit 0
.endc

.end
