furdrv overload recovery: 1.5 times full scale for 2 us, then released to zero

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

* +1.2 V differential (full scale is 0.8 V) from 1 us to 3 us, 1 ns edges
vcm src_cm 0 0.5
vdrive drive 0 pwl(0 0 1u 0 1.001u 0.6 3u 0.6 3.001u 0)
esp srcp src_cm drive 0 1
esn src_cm srcn drive 0 1
rsp srcp INP 50
rsn srcn INN 50

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS VDD VDD 0 0 0 0 0 furdrv

* CDAC in track
vclk clk 0 {vdd}
xcdac vdd_adc 0 OUTP OUTN clk CP CN bench_cdac

.control
set num_threads=1
save OUTP OUTN VOCM drive
tran 0.5n 6u 0 0.5n

let v_diff = v(outp) - v(outn)
let v_cm = (v(outp) + v(outn))/2 - v(vocm)
let drive = v(drive)
set wr_singlescale
set wr_vecnames
wrdata overload.txt v_diff v_cm drive
quit 0
.endc

.end
