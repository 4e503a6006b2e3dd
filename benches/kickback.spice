* full-scale kick-back: outputs at the negative full scale, CDAC precharged to the positive one
* and connected once at t0; needs .param vdd and t0

vdd VDD 0 {vdd}
vadc vdd_adc 0 {vdd}

* source at +0.8 V differential, so the outputs sit at the negative full scale
vcm src_cm 0 0.5
vsp srcp src_cm 0.4
vsn src_cm srcn 0.4
rsp srcp INP 50
rsn srcn INN 50

vocm vocm_ref 0 0.9
rocm vocm_ref VOCM 1k
ibias VDD IBIAS 10u
rbias VDD IBIAS 10meg

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD VDD 0 0 0 0 0 furdrv

* CDAC precharged to the positive full scale, released 100 ns before t0
vpre_p pre_p 0 1.3
vpre_n pre_n 0 0.5
vpre pre 0 pwl(0 {vdd} {t0-100n} {vdd} {t0-99n} 0)
xpre_drv vdd_adc 0 pre pre_ctl pre_ctlb bench_driver
xpre_p vdd_adc 0 pre_p CP pre_ctl pre_ctlb bench_tgate
xpre_n vdd_adc 0 pre_n CN pre_ctl pre_ctlb bench_tgate

* CDAC switches close once at t0 and stay closed
vclk clk 0 pwl(0 0 {t0-0.5n} 0 {t0+0.5n} {vdd})
xcdac vdd_adc 0 OUTP OUTN clk CP CN bench_cdac
