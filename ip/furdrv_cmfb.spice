* furdrv_cmfb: resistive CM sense, mirror-loaded error amplifier with a PI lag, CMC diode
.subckt furdrv_cmfb VDD VSS VOP VON VOCM CMC VBN ENA

* output common-mode sense
xr_sp VOP cms VSS sky130_fd_pr__res_high_po w=0.35 l=59.4 $ 60 kOhm: 120 kOhm across the outputs is a light load
xr_sn VON cms VSS sky130_fd_pr__res_high_po w=0.35 l=59.4 $ as xr_sp
xc_sp cms VOP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF, 5x the pair's gate, so the sense is a flat divider past the CM crossover
xc_sn cms VON sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ as xc_sp

* error amplifier
xm_tail srcs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ 2 NMOS units, 20 uA for the mirror's gm; plain, no room for a cascode at 0.9 V input
xm_eas drns cms srcs VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32 $ 80 um2 for 0.9 mV of pair offset; lvt keeps the tail saturated at slow_cold
xm_ear drnr VOCM srcs VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32 $ as xm_eas
xm_lds drns drns VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 7.5 um2 at 10 uA: mirror pole past 80 MHz, and drns sits near the level that xm_mir needs
xm_ldr drnr drns VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.5 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ as xm_lds

* PI lag on the high-impedance output: the CM error no longer depends on how well the
* CMFB current matches what the folding nodes need, only on the error amplifier's offset
xr_z drnr lag VSS sky130_fd_pr__res_high_po w=0.69 l=7.6 $ 4 kOhm sets the gain at the CM crossover (about 8 MHz)
xm_lag VDD lag VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1000 l=10 nf=100 ad=290 as=290 pd=1058 ps=1058 $ 75 pF of gate to VDD, at least 0.27 V past threshold at every corner and crossing: PI zero near 0.5 MHz; drawn under and above the MIM capacitors in 10 um fingers to keep the extracted device count low

* CMC drive: degenerated PMOS into the CMC diode
xm_mir CMC drnr mirs VDD sky130_fd_pr__pfet_01v8_lvt w=33.1 l=1 nf=4 ad=9.599 as=9.599 pd=35.42 ps=35.42 $ about 64 uA, set by the loop
xr_mirs VDD mirs VSS sky130_fd_pr__res_high_po w=0.69 l=1.8 $ 1.37 kOhm halves xm_mir's gm and drops 88 mV, which puts drnr within 20 mV of drns
xm_cmc CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1.6 nf=4 ad=9.28 as=9.28 pd=34.3 ps=34.3 $ the sinks' L and density; 0.77 mS against 1.2 pF keeps CMC's pole near 100 MHz

* power-down: CMC low cuts the CMFB share of the sinks, and drnr high holds xm_mir off against it,
* since with the tail off nothing else sets drnr. The lag starts from VDD at the wake-up.
xmi_p enb ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local inverter, logic sizes
xmi_n enb ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS width: a static enable needs no balanced edges
xmo_cmc CMC enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least width, against nothing once xm_mir is off
xmo_drnr drnr ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic size; the error amplifier is off
.ends furdrv_cmfb
