furdrv wake-up: ENA rises at 1 us with a DC input of +0.4 V differential

.param vdd=1.8
.include ../ip/furdrv_core.spice
.include ../ip/furdrv.spice
.include cdac.spice

vdd VDD 0 {vdd}
vadc vdd_adc 0 {vdd}
vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k
ibias VDD IBIAS 10u
rbias VDD IBIAS 10meg

* half the full scale, so the differential has a value to settle to
vcm src_cm 0 0.5
vsp srcp src_cm 0.2
vsn src_cm srcn 0.2
rsp srcp INP 50
rsn srcn INN 50

vena ENA 0 pwl(0 0 1u 0 1.001u {vdd})
xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS ENA VDD 0 0 0 0 0 furdrv

* CDAC in track
vclk clk 0 {vdd}
xcdac vdd_adc 0 OUTP OUTN clk CP CN bench_cdac

.control
set num_threads=1
save OUTP OUTN VOCM ENA
tran 5n 30u 0 5n

let v_diff = v(outp) - v(outn)
let v_cm = (v(outp) + v(outn))/2 - v(vocm)
let ena = v(ena)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v_diff v_cm ena
quit 0
.endc

.end
