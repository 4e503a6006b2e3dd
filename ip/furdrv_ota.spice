* furdrv_ota: folded-cascode first stage, Miller-compensated class-A outputs
.subckt furdrv_ota VDD VSS VIP VIN VOP VON FOLDP FOLDN CMC VBN VCN VBP VCP ENA

* tail
xm_tail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=52.2 as=52.2 pd=190.4 ps=190.4 $ 18 PMOS units, 200 uA; long L keeps it in saturation at 0.3 V

* input pair, own well at the tail
xm_inp FOLDP VIP tail tail sky130_fd_pr__pfet_01v8_lvt w=1008 l=0.85 nf=72 ad=292.3 as=292.3 pd=1049.8 ps=1049.8 $ 857 um2 for 0.37 mV sigma; W/L of 1186 keeps gm/ID near 16 at 100 uA, so the trim units still fit gm1
xm_inn FOLDN VIN tail tail sky130_fd_pr__pfet_01v8_lvt w=1008 l=0.85 nf=72 ad=292.3 as=292.3 pd=1049.8 ps=1049.8 $ matched to xm_inp

* folding sinks: a fixed share on VBN and the CMFB share on CMC
xm_fixp FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.9 nf=6 ad=17.4 as=17.4 pd=63.5 ps=63.5 $ about 70 uA at tt; 174 um2 keeps its share of the offset near 0.4 mV, and W/L near the NMOS unit's keeps 100 mV of margin
xm_fixn FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.9 nf=6 ad=17.4 as=17.4 pd=63.5 ps=63.5 $ as xm_fixp
xm_cmp FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1.6 nf=6 ad=13.92 as=13.92 pd=51.5 ps=51.5 $ CMFB share, 1.5x the CMC diode (about 90 uA); 77 um2 for 0.8 mV of offset share, L kept short for CMC's pole
xm_cmn FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1.6 nf=6 ad=13.92 as=13.92 pd=51.5 ps=51.5 $ as xm_cmp

* NMOS cascodes
xm_ncp outp1 VCN FOLDP VSS sky130_fd_pr__nfet_01v8 w=37.5 l=1 nf=4 ad=10.88 as=10.88 pd=39.82 ps=39.82 $ 75 uA at the bias cascode density
xm_ncn outn1 VCN FOLDN VSS sky130_fd_pr__nfet_01v8 w=37.5 l=1 nf=4 ad=10.88 as=10.88 pd=39.82 ps=39.82 $ as xm_ncp

* PMOS cascoded loads
xm_pldp ploadp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=140 l=2 nf=7 ad=40.6 as=40.6 pd=148.12 ps=148.12 $ 7 PMOS units, 75 uA; 280 um2 keeps its share of the offset near 0.8 mV
xm_pldn ploadn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=140 l=2 nf=7 ad=40.6 as=40.6 pd=148.12 ps=148.12 $ as xm_pldp
xm_pcp outp1 VCP ploadp VDD sky130_fd_pr__pfet_01v8 w=210 l=1 nf=21 ad=60.9 as=60.9 pd=222.18 ps=222.18 $ a third of the load's density: its low vdsat gives the load its 100 mV
xm_pcn outn1 VCP ploadn VDD sky130_fd_pr__pfet_01v8 w=210 l=1 nf=21 ad=60.9 as=60.9 pd=222.18 ps=222.18 $ as xm_pcp

* output stages; outp1 falls when VIP rises, so it drives VOP's NMOS
xm_drvp VOP outp1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ W/L of 20 keeps 0.15 V overdrive at its least current (near 120 uA, kick-back at fast_cold)
xm_drvn VON outn1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ as xm_drvp
xm_outp VOP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=330 l=1 nf=33 ad=95.7 as=95.7 pd=349.14 ps=349.14 $ 33 PMOS units, about 370 uA: feedback path and kick-back with 130 uA left in the driver
xm_outn VON VBP VDD VDD sky130_fd_pr__pfet_01v8 w=330 l=1 nf=33 ad=95.7 as=95.7 pd=349.14 ps=349.14 $ as xm_outp

* Miller compensation with nulling resistor
xr_zp VOP zp VSS sky130_fd_pr__res_high_po w=2.85 l=8 $ 1.05 kOhm against 1/gm2 of 620 Ohm: the zero near 90 MHz wins back the phase of the pair's larger gate
xr_zn VON zn VSS sky130_fd_pr__res_high_po w=2.85 l=8 $ as xr_zp
xc_cp1 outp1 zp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF units, 4 pF per side (gm1/C_C near 65 MHz), bottom plate on the driven side
xc_cp2 outp1 zp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cp3 outp1 zp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cp4 outp1 zp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cn1 outn1 zn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cn2 outn1 zn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cn3 outn1 zn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cn4 outn1 zn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* power-down: the drivers' gates low. With the PMOS sources off as well, VOP and VON are left on the
* feedback network and follow the inputs through it, which costs no current and keeps them near the
* common mode for the wake-up.
xmi_p enb ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local inverter, logic sizes
xmi_n enb ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS width: a static enable needs no balanced edges
xmo_drvp outp1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ least width: about 1 fF on the high-impedance node
xmo_drvn outn1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xmo_drvp
.ends furdrv_ota
