furdrv_bias: unit currents from the bias nets

.param vdd=1.8
.include ../ip/furdrv_bias.spice

vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 10u
vocm VOCM 0 0.9
xdut VDD VSS IBIAS VCN VBP VCP VDD VOCM VBT furdrv_bias

* a PMOS unit of the core (tail, outputs) with its drain at the output common mode
xmp_unit dp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vdp dp 0 0.9
* an NMOS unit of the core (CMFB tail) on the IBIAS diode, drain at the same level
xmn_unit dn IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdn VDD dn 0.9
* a trim DAC unit with its cascode on VBT, drain at the folding nodes' level
xmt_unit dt_src VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt_cas dt VCP dt_src VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vdt dt 0 0.3

.control
set num_threads=1
op
let pmos_ua = i(vdp) * 1e6
let nmos_ua = i(vdn) * 1e6
let unit_error_pct = 10 * max(abs(pmos_ua - 10), abs(nmos_ua - 10))
let trim_unit_na = i(vdt) * 1e9
print pmos_ua nmos_ua unit_error_pct trim_unit_na
.endc
.end
