furdrv off current at the VDD pin, ENA low, with the IBIAS source off and then still on

.param vdd=1.8
.param ibias_on=0
.include ../ip/furdrv_core.spice
.include ../ip/furdrv.spice
.include cdac.spice

* supplies; IBIAS and the CDAC's switch drivers have their own rails, so only the macro's VDD pin is counted
vdd VDD 0 {vdd}
vadc vdd_adc 0 {vdd}
vbias_supply bias_supply 0 {vdd}
* IBIAS from a source with compliance, whose current fades as the pin nears its rail
bibias bias_supply IBIAS i={10u*ibias_on}*tanh(v(bias_supply, IBIAS)/0.1)

* inputs at their common mode, VOCM still driven
vcm src_cm 0 0.5
rsp src_cm INP 50
rsn src_cm INN 50
vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k

* ENA low; the TRIM pins sit at half the supply, as a logic domain that is off may leave them
vena ENA 0 0
vtrim trim_half 0 {vdd/2}
xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS ENA trim_half trim_half trim_half trim_half trim_half trim_half furdrv

* CDAC in track
vclk clk 0 {vdd}
xcdac vdd_adc 0 OUTP OUTN clk CP CN bench_cdac

.control
set num_threads=1
save OUTP OUTN IBIAS vdd#branch

* a transient, so that an operating point that failed can't pass as the idle state
tran 10n 5u
let idd_na = -1e9*vdd#branch
let off_na = -1
meas tran off_na avg idd_na from=4u to=5u
let outp_v = -1
let ibias_v = -1
meas tran outp_v find v(outp) at=5u
meas tran ibias_v find v(ibias) at=5u
if off_na < 0 or outp_v < 0
  echo "the off current could not be read"
  quit 1
end
echo "off_current_na = $&off_na"
echo "off_outp_v = $&outp_v"

* the same with the IBIAS source still on
alterparam ibias_on=1
reset
tran 10n 5u
let idd_na = -1e9*vdd#branch
let on_na = -1
let pin_v = -1
meas tran on_na avg idd_na from=4u to=5u
meas tran pin_v find v(ibias) at=5u
if on_na < 0 or pin_v < 0
  echo "the off current with IBIAS on could not be read"
  quit 1
end
echo "off_current_ibias_on_na = $&on_na"
let pin_mv = 1000*pin_v
echo "off_ibias_pin_mv = $&pin_mv"
quit 0
.endc

.end
