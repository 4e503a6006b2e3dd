* furdrv_fbnet: R_IN and R_F of equal res_high_po units, C_F across each R_F
.subckt furdrv_fbnet INP INN VIP VIN VOP VON VSS

* one 2.5 kOhm unit everywhere, 5.73 by 42.79 um: four times the 2.85 um unit's area took the ratio's
* mismatch to a third, and it was the largest share of the untrimmed offset after the pair
* INP side: R_IN into VIN, R_F from VIN to VOP
xr_inp1 INP inp_mid VSS sky130_fd_pr__res_high_po w=5.73 l=42.79 $ unit: 2496 Ohm at tt in an operating point, as the 2.85 by 20.66 um unit was
xr_inp2 inp_mid VIN VSS sky130_fd_pr__res_high_po w=5.73 l=42.79
xr_fp1 VIN fbp_mid VSS sky130_fd_pr__res_high_po w=5.73 l=42.79
xr_fp2 fbp_mid VOP VSS sky130_fd_pr__res_high_po w=5.73 l=42.79

* INN side
xr_inn1 INN inn_mid VSS sky130_fd_pr__res_high_po w=5.73 l=42.79
xr_inn2 inn_mid VIP VSS sky130_fd_pr__res_high_po w=5.73 l=42.79
xr_fn1 VIP fbn_mid VSS sky130_fd_pr__res_high_po w=5.73 l=42.79
xr_fn2 fbn_mid VON VSS sky130_fd_pr__res_high_po w=5.73 l=42.79

* C_F a little above the summing-node capacitance (about 2 pF of the pair's gate, scaled by area from
* the 0.70 pF of the 600/0.5 um pair, and about 0.08 pF of extracted wiring), so beta does not fall
* before the crossover; 2 pF left 63.0 deg and 2.74 pF 67.5 deg of differential margin at ss_hot_rc_low
xc_fp VIN VOP sky130_fd_pr__cap_mim_m3_1 w=37 l=37 $ 2.74 pF, bottom plate on the output
xc_fn VIP VON sky130_fd_pr__cap_mim_m3_1 w=37 l=37 $ as xc_fp
.ends furdrv_fbnet
