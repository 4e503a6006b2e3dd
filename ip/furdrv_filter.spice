* furdrv_filter: kick-back filter, values from furdrv/sizer.py (C_FLT 10 pF, R_FLT 1.8 kOhm per side)
.subckt furdrv_filter VOP VON OUTP OUTN VSS

* R_FLT: 115 Ohm of heads plus 14.78 um of 325 Ohm/sq, as wide as the feedback units
xr_fltp VOP OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=14.78
xr_fltn VON OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=14.78

* C_FLT: ten 1 pF units per side, bottom plates on VSS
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

* estimated wire loads
c_wvop VOP VSS 30f $ route from the core to the filter
c_wvon VON VSS 30f
.ends furdrv_filter
