* furdrv_filter: kick-back filter, values from furdrv/sizer.py (C_FLT 32 pF, R_FLT 750 Ohm per side)
.subckt furdrv_filter VOP VON OUTP OUTN VSS

* R_FLT: 143 Ohm of heads plus 5.33 um of 325 Ohm/sq (750 Ohm at tt in an operating point),
* as wide as the feedback units; low enough for THD near Nyquist
xr_fltp VOP OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=5.33
xr_fltn VON OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=5.33

* C_FLT: 16 units of 1 pF across the pair, which give each side 32 pF against the differential
* kick-back. The common-mode loop does not see them, so its margin holds with the lower R_FLT.
* Top plates alternate between OUTP and OUTN, so each side carries half the bottom plates
xc_fd1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd4 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd5 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd6 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd7 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd8 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd9 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd10 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd11 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd12 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd13 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd14 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd15 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_fd16 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends furdrv_filter
