* furdrv_filter: kick-back filter, values from furdrv/sizer.py (C_FLT 27 pF, R_FLT 750 Ohm per side)
.subckt furdrv_filter VOP VON OUTP OUTN VSS

* R_FLT: 143 Ohm of heads plus 5.33 um of 325 Ohm/sq (750 Ohm at tt in an operating point),
* as wide as the feedback units; low enough for THD near Nyquist
xr_fltp VOP OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=5.33
xr_fltn VON OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=5.33

* C_FLT: 27 units of 1 pF per side, bottom plates on VSS; the fewest that keep the
* kick-back current at the driver's limit with this R_FLT
xc_fp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp3 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp4 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp5 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp6 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp7 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp8 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp9 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp10 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp11 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp12 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp13 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp14 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp15 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp16 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp17 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp18 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp19 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp20 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp21 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp22 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp23 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp24 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp25 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp26 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fp27 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn1 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn2 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn3 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn4 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn5 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn6 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn7 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn8 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn9 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn10 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn11 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn12 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn13 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn14 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn15 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn16 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn17 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn18 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn19 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn20 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn21 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn22 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn23 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn24 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn25 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn26 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fn27 OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* estimated wire loads
c_wvop VOP VSS 30f $ route from the core to the filter
c_wvon VON VSS 30f
.ends furdrv_filter
