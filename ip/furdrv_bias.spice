* furdrv_bias: cascoded NMOS and PMOS references from the 10 uA IBIAS input, and the trim reference
.subckt furdrv_bias VDD VSS IBIAS VCN VBP VCP ENA VOCM VBT

* NMOS reference, low-voltage cascode; the IBIAS pin is VBN
xmn_ref nref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit, 10 uA at 2 uA/sq
xmn_rcas IBIAS VCN nref VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same density as every NMOS cascode

* PMOS reference pulled by an uncascoded NMOS unit, so the loop through VCN can't latch off
xmn_pull VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit
xmp_ref pref VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit, 10 uA at 1 uA/sq
xmp_rcas VBP VCP pref VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as every PMOS cascode

* VCN from a high-density diode, fed by a PMOS unit
xmp_feed VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit
xmn_cgen VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/10 of the unit: the folding sinks keep 100 mV above vdsat through the kick-back

* VCP from a high-density PMOS diode, fed by a cascoded NMOS unit
xmn_feed nfeed IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit
xmn_fcas VCP VCN nfeed VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS cascode
xmp_cgen VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ W/L 0.12 of the unit: splits the room between the first-stage PMOS loads (fast_cold) and cascodes (slow_hot kick-back)

* trim reference: a scaled copy of the input pair turns a fixed fraction of VOCM into the DAC's unit
* current, so one code moves the input-referred offset by a voltage and not by a current over gm1
* divider from VOCM, 43 units; tap_high and tap_low straddle the pair's 0.71 V gates, 41.9 mV apart
xr_dv01 VOCM dv01 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3 $ 22.5 kOhm units, 0.93 uA from VOCM; only their ratio sets the step
xr_dv02 dv01 dv02 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv03 dv02 dv03 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv04 dv03 dv04 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv05 dv04 dv05 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv06 dv05 dv06 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv07 dv06 dv07 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv08 dv07 tap_high VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv09 tap_high dv09 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv10 dv09 tap_low VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv11 tap_low dv11 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv12 dv11 dv12 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv13 dv12 dv13 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv14 dv13 dv14 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv15 dv14 dv15 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv16 dv15 dv16 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv17 dv16 dv17 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv18 dv17 dv18 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv19 dv18 dv19 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv20 dv19 dv20 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv21 dv20 dv21 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv22 dv21 dv22 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv23 dv22 dv23 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv24 dv23 dv24 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv25 dv24 dv25 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv26 dv25 dv26 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv27 dv26 dv27 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv28 dv27 dv28 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv29 dv28 dv29 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv30 dv29 dv30 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv31 dv30 dv31 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv32 dv31 dv32 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv33 dv32 dv33 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv34 dv33 dv34 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv35 dv34 dv35 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv36 dv35 dv36 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv37 dv36 dv37 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv38 dv37 dv38 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv39 dv38 dv39 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv40 dv39 dv40 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv41 dv40 dv41 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv42 dv41 dv42 VSS sky130_fd_pr__res_high_po w=0.35 l=22.3
xr_dv43 dv42 dv_bottom VSS sky130_fd_pr__res_high_po w=0.35 l=22.3

* replica pair and its tail, at the input pair's current per square
xmr_tail rtail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32 $ 4 PMOS units, 42 uA: 2/9 of the input pair's tail
xmr_a rda tap_low rtail rtail sky130_fd_pr__pfet_01v8_lvt w=531.2 l=2 nf=32 ad=154 as=154 pd=549.8 ps=549.8 $ W/L 266 at 21 uA, the pair's density; L=2 for 1062 um2 a device, 0.47 mV of pair offset sigma
xmr_b rdb tap_high rtail rtail sky130_fd_pr__pfet_01v8_lvt w=531.2 l=2 nf=32 ad=154 as=154 pd=549.8 ps=549.8 $ matched to xmr_a

* mirror load: rda keeps the difference of the two drains' currents, about 15 uA at tt
xmn_db01 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/8 um sub-units near 0.9 uA each, 0.13 to 0.22 V of overdrive; long L against the drains' different Vds
xmn_db02 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db03 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db04 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db05 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db06 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db07 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db08 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db09 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db10 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db11 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db12 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db13 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db14 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db15 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_db16 rdb rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca01 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn_db
xmn_ca02 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca03 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca04 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca05 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca06 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca07 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca08 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca09 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca10 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca11 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca12 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca13 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca14 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca15 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ca16 rda rdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* a tenth of the difference into the DAC's reference cells
xmn_do01 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the same sub-unit, 20 of them
xmn_do02 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do03 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do04 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do05 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do06 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do07 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do08 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do09 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do10 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do11 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do12 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do13 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do14 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do15 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do16 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do17 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do18 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do19 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_do20 rda rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_co1 VBT rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 of the sub-units: 1/10 of xmn_do
xmn_co2 VBT rda VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_t01 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 16 copies of the DAC's unit source and cascode, so each unit carries 1/16 of xmn_co's current
xmp_tc01 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t02 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc02 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t03 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc03 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t04 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc04 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t05 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc05 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t06 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc06 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t07 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc07 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t08 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc08 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t09 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc09 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t10 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc10 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t11 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc11 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t12 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc12 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t13 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc13 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t14 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc14 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t15 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc15 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_t16 tsrc VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp_tc16 VBT VCP tsrc VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate load on VBP, which the common-mode loop's margin needs (1.1 to 1.4 deg less without it)
xmp_vbpcap VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=25.2 l=15.75 nf=2 ad=7.31 as=7.31 pd=26.36 ps=26.36 $ 397 um2 of gate, what the trim DAC's 63 units would put there

* power-down: ENA low takes every bias net to its off rail. IBIAS goes to VSS with them,
* so a source that still drives it is sunk at the pin and nothing it feeds turns on.
xmi_p enb ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local inverter, logic sizes
xmi_n enb ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS width: a static enable needs no balanced edges
xmo_ibias IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds a live 10 uA source within 20 mV of VSS at every corner
xmo_vcn VCN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nothing fights it once VBP is up
xmo_vbp VBP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nothing fights it once IBIAS is down
xmo_vcp VCP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmo_vbp
xmo_vbt VBT ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmo_vbp
xmo_div dv_bottom ENA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the divider's foot: 0.8 kOhm against 968 kOhm when on, and VOCM carries nothing when off
.ends furdrv_bias
