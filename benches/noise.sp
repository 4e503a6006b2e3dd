furdrv differential noise on the sampling capacitors in track

.param vdd=1.8
.include ../ip/furdrv_core.spice
.include ../ip/furdrv.spice
.include cdac.spice

vdd VDD 0 {vdd}

* source at 0.5 V common mode, 50 Ohm per leg
vcm src_cm 0 0.5
vsp srcp src_cm 0 ac 0.5
vsn src_cm srcn 0 ac 0.5
rsp srcp INP 50
rsn srcn INN 50

vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k
ibias VDD IBIAS 10u
rbias VDD IBIAS 10meg

* mid code 32
xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD VDD 0 0 0 0 0 furdrv

* switches held closed, so the capacitors see the driver in track
vclk clk 0 {vdd}
xcdac VDD 0 OUTP OUTN clk CP CN bench_cdac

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

* The op-point saves would leave .noise with nothing to record.
delete all
noise v(CP,CN) vsp dec 40 1k 100meg 1

* every integrated contribution, for the post script's check that the res_high_po units make noise
set filetype=ascii
write noise_parts.txt

let vn_uv = 1e6*onoise_total
echo "vn_uv = $&vn_uv"
quit 0
.endc

.end
