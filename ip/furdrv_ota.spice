* furdrv_ota: folded-cascode first stage, Miller-compensated class-A outputs
.subckt furdrv_ota VDD VSS VIP VIN VOP VON FOLDP FOLDN CMC VBN VCN VBP VCP

* tail
xm_tail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=1 nf=18 ad=52.2 as=52.2 pd=190.4 ps=190.4 $ 18 PMOS units, 200 uA; long L keeps it in saturation at 0.3 V

* input pair, own well at the tail
xm_inp FOLDP VIP tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=60 ad=174 as=174 pd=634.8 ps=634.8 $ 300 um2 for 0.63 mV sigma; gm/ID near 17 at 100 uA
xm_inn FOLDN VIN tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=60 ad=174 as=174 pd=634.8 ps=634.8 $ matched to xm_inp

* folding sinks: fixed share kept below the PMOS load for start-up
xm_fixp FOLDP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=5 ad=14.5 as=14.5 pd=55.8 ps=55.8 $ 5 NMOS units, 50 uA: 2/3 of the 75 uA load; 100 um2 keeps its share of the offset near 0.8 mV
xm_fixn FOLDN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=5 ad=14.5 as=14.5 pd=55.8 ps=55.8 $ as xm_fixp
xm_cmp FOLDP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=28.8 l=0.5 nf=4 ad=8.352 as=8.352 pd=31.12 ps=31.12 $ CMFB share, 3.84x the CMC diode (about 125 uA); short L keeps CMC's pole high
xm_cmn FOLDN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=28.8 l=0.5 nf=4 ad=8.352 as=8.352 pd=31.12 ps=31.12 $ as xm_cmp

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
xr_zp VOP zp VSS sky130_fd_pr__res_high_po w=2.85 l=2.69 $ 450 Ohm: 1/gm2 moves the zero to infinity, the rest puts it near p2
xr_zn VON zn VSS sky130_fd_pr__res_high_po w=2.85 l=2.69 $ as xr_zp
xc_cp1 outp1 zp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF units, 4 pF per side (gm1/C_C near 65 MHz), bottom plate on the driven side
xc_cp2 outp1 zp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cp3 outp1 zp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cp4 outp1 zp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cn1 outn1 zn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cn2 outn1 zn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cn3 outn1 zn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc_cn4 outn1 zn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends furdrv_ota
