furdrv sampled-record gain: 16 samples of a 1.6 Vpp differential sine

.param vdd=1.8
.param fin={3e6/16}
.include ../ip/furdrv_core.spice
.include ../ip/furdrv.spice
.include cdac.spice

vdd VDD 0 {vdd}
vadc vdd_adc 0 {vdd}

* 0.4 V per side around 0.5 V, 3 periods in 16 samples
vcm src_cm 0 0.5
vsp srcp src_cm sin(0 0.4 {fin})
vsn src_cm srcn sin(0 0.4 {fin})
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

.save v(OUTP) v(OUTN) v(VOCM) v(INP) v(srcp) v(xdut.vin) v(xdut.vop)

.control
set num_threads=1

* R_IN and R_F as simulated at this corner, from the operating point's leg current
* through the 50 Ohm source resistor
op
let cm_check_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
if abs(cm_check_mv) > 10
  echo "output common mode is $&cm_check_mv mV off VOCM: operating point rejected"
  quit 1
end
echo "cm_check_mv = $&cm_check_mv"
let r_source = 50
let leg = (v(inp) - v(srcp))/r_source
let r_in = (v(xdut.vin) - v(inp))/leg
let r_f = (v(xdut.vop) - v(xdut.vin))/leg
set point = $curplot
setplot new
let index = vector(1)
let r_in = {$point}.r_in
let r_f = {$point}.r_f
let r_source = {$point}.r_source
setscale index
set wr_singlescale
set wr_vecnames
wrdata resistors.txt r_in r_f r_source

save OUTP OUTN VOCM CP CN srcp srcn
* 8 warm-up samples are simulated and not kept. Steps may grow to 10 ns, as in the THD record,
* where 10 ns read within 0.04 dB of 2 ns.
tran 2n 24.3u 8u 10n

* sample 1 ns before the clock falls, as the ADC does
let v_out_all = v(cp) - v(cn)
let v_in_all = v(srcp) - v(srcn)
let sample_time = vector(16)
let sample_in = vector(16)
let sample_out = vector(16)
let index = 0
while index < 16
  let instant = (index + 8)*1u + 249n
  let sampled_in = 1e3
  let sampled_out = 1e3
  meas tran sampled_in find v_in_all at=$&instant > /dev/null
  meas tran sampled_out find v_out_all at=$&instant > /dev/null
  let sample_time[index] = instant
  let sample_in[index] = sampled_in
  let sample_out[index] = sampled_out
  let index = index + 1
end

* a failed meas leaves the 1 kV marker in place
if vecmax(abs(sample_in)) > 10 or vecmax(abs(sample_out)) > 10
  echo "a sampling instant could not be read"
  quit 1
end

set record = $curplot
setplot new
let time = {$record}.sample_time
let v_in = {$record}.sample_in
let v_out = {$record}.sample_out
setscale time
set wr_singlescale
set wr_vecnames
wrdata function.txt v_in v_out
quit 0
.endc

.end
