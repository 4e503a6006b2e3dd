* sampled THD record: 64 samples at 1 MS/s after 8 warm-up samples, 1.6 Vpp differential;
* needs .param vdd and .param periods (coprime with 64)

vdd VDD 0 {vdd}
vadc vdd_adc 0 {vdd}

* 0.4 V per side around 0.5 V
vcm src_cm 0 0.5
vsp srcp src_cm sin(0 0.4 {periods*1e6/64})
vsn src_cm srcn sin(0 0.4 {periods*1e6/64})
rsp srcp INP 50
rsn srcn INN 50

vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k
ibias VDD IBIAS 10u
rbias VDD IBIAS 10meg

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD VDD 0 0 0 0 0 furdrv

* 1 MHz sampling clock, track while high (250 ns)
vclk clk 0 pulse(0 {vdd} 0 1n 1n 249n 1u)
xcdac vdd_adc 0 OUTP OUTN clk CP CN bench_cdac

.control
set num_threads=1
save OUTP OUTN VOCM CP CN

* 8 warm-up samples are simulated and not kept; the record holds the next 64 periods.
* A 10 ns step limit reads within 0.04 dB of a 2 ns one and takes a third of the time.
tran 2n 72.3u 8u 10n

let cm = 1000*((v(outp) + v(outn))/2 - v(vocm))
* a failed meas keeps the 1 V marker, which the check below rejects
let cm_check_mv = 1e3
meas tran cm_check_mv avg cm from=8u to=72u > /dev/null
if abs(cm_check_mv) > 10
  echo "output common mode is $&cm_check_mv mV off VOCM: operating point rejected"
  quit 1
end
echo "cm_check_mv = $&cm_check_mv"

* sample 0.5 ns before the clock starts to fall, so the switch's own pedestal is not counted
let v_diff = v(cp) - v(cn)
let sample_time = vector(64)
let sample_value = vector(64)
let index = 0
while index < 64
  let instant = (index + 8)*1u + 249.5n
  let sampled = 1e3
  meas tran sampled find v_diff at=$&instant > /dev/null
  let sample_time[index] = instant
  let sample_value[index] = sampled
  let index = index + 1
end

* a failed meas leaves the 1 kV marker in place
if vecmax(abs(sample_value)) > 10
  echo "a sampling instant could not be read"
  quit 1
end

set record = $curplot
setplot new
let time = {$record}.sample_time
let v_diff = {$record}.sample_value
setscale time
set wr_singlescale
set wr_vecnames
wrdata thd.txt v_diff
quit 0
.endc
