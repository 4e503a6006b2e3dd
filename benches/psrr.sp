furdrv supply rejection: ripple on the VDD pin, read at the sampled outputs

.param vdd=1.8
.include ../ip/furdrv_core.spice
.include ../ip/furdrv.spice
.include cdac.spice

* the ripple is on the macro's VDD pin alone; the CDAC's switch drivers and IBIAS keep their own rails
vdd VDD 0 dc {vdd} ac 1
vadc vdd_adc 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply IBIAS 10u
rbias bias_supply IBIAS 10meg
vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k

* input shorted at its common mode, trim at mid-scale
vcm src_cm 0 0.5
rsp src_cm INP 50
rsn src_cm INN 50
xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD VDD 0 0 0 0 0 furdrv

* CDAC in track
vclk clk 0 {vdd}
xcdac vdd_adc 0 OUTP OUTN clk CP CN bench_cdac

.control
set num_threads=1
save OUTP OUTN VOCM
op
let cm_check_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
if abs(cm_check_mv) > 10
  echo "output common mode is $&cm_check_mv mV off VOCM: operating point rejected"
  quit 1
end

ac dec 20 10k 10meg
let dm = -db(v(outp) - v(outn))
let cm = -db((v(outp) + v(outn))/2)
* a failed meas keeps its marker, which is checked below
let psrr_dm_100k_db = -1e3
let psrr_dm_1m_db = -1e3
let psrr_cm_100k_db = -1e3
let psrr_cm_1m_db = -1e3
meas ac psrr_dm_100k_db find dm at=100k > /dev/null
meas ac psrr_dm_1m_db find dm at=1meg > /dev/null
meas ac psrr_cm_100k_db find cm at=100k > /dev/null
meas ac psrr_cm_1m_db find cm at=1meg > /dev/null
if psrr_dm_100k_db < -100 or psrr_dm_1m_db < -100 or psrr_cm_100k_db < -100 or psrr_cm_1m_db < -100
  echo "the supply rejection could not be read"
  quit 1
end
echo "psrr_dm_100k_db = $&psrr_dm_100k_db"
echo "psrr_dm_1m_db = $&psrr_dm_1m_db"
echo "psrr_cm_100k_db = $&psrr_cm_100k_db"
echo "psrr_cm_1m_db = $&psrr_cm_1m_db"
quit 0
.endc

.end
