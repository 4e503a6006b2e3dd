* bench CDAC: 2 pF of cap_mim_m3_1 per side behind transmission-gate sampling switches

* transmission gate, closed while CTL is high; CTLB is its complement
* on-resistance at most 105 Ohm from 0.5 to 1.3 V at tt, slow_cold, slow_hot and fast_cold (104.7 Ohm at slow_cold near 0.94 V)
.subckt bench_tgate VDD VSS A B CTL CTLB
xmn A CTL B VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=84.64 ps=84.64
xmp A CTLB B VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=46.4 as=46.4 pd=169.28 ps=169.28
.ends bench_tgate

* switch driver: two inverters give the PMOS and NMOS gates
.subckt bench_driver VDD VSS CLK CTL CTLB
xmn1 CTLB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xmp1 CTLB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xmn2 CTL CTLB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xmp2 CTL CTLB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
.ends bench_driver

.subckt bench_cdac VDD VSS OUTP OUTN CLK CP CN
xdrv VDD VSS CLK ctl ctlb bench_driver
xswp VDD VSS OUTP CP ctl ctlb bench_tgate
xswn VDD VSS OUTN CN ctl ctlb bench_tgate

* two 1 pF units per side, top plate on the sampled node
xcp1 CP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcp2 CP VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn1 CN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcn2 CN VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends bench_cdac
