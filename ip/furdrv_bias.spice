* furdrv_bias: cascoded NMOS and PMOS references from the 10 uA IBIAS input
.subckt furdrv_bias VDD VSS IBIAS VCN VBP VCP ENA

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

* power-down: ENA low takes every bias net to its off rail. IBIAS goes to VSS with them,
* so a source that still drives it is sunk at the pin and nothing it feeds turns on.
xmi_p enb ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local inverter, logic sizes
xmi_n enb ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS width: a static enable needs no balanced edges
xmo_ibias IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds a live 10 uA source within 20 mV of VSS at every corner
xmo_vcn VCN enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nothing fights it once VBP is up
xmo_vbp VBP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nothing fights it once IBIAS is down
xmo_vcp VCP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xmo_vbp
.ends furdrv_bias
