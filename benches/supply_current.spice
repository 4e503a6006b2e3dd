* supply current: the largest current of each supply entry of the drawn core over the analysis just run, in uA
* Device probes of the schematic netlist, like headroom.spice. The output loads are drawn in three rows,
* one on each PMOS rail, so a rail carries a third of each.

.save @m.xdut.xcore.xota.xm_tail.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xota.xm_pldp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xota.xm_pldn.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xota.xm_outp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xota.xm_outn.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xota.xm_fixp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xota.xm_fixn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xota.xm_cmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xota.xm_cmn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xota.xm_drvp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xota.xm_drvn.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xcmfb.xm_lds.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xcmfb.xm_ldr.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xcore.xcmfb.xm_mir.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xcore.xcmfb.xm_tail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xcmfb.xm_cmc.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xtrim.xmsp5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xtrim.xmsn5.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xcore.xtrim.xmsp4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xtrim.xmsn4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xcore.xtrim.xmsp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xtrim.xmsn3.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xcore.xtrim.xmsp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xtrim.xmsn2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xcore.xtrim.xmsp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xtrim.xmsn1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xcore.xtrim.xmsp0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xtrim.xmsn0.msky130_fd_pr__pfet_01v8_lvt[id]

.control
let tail = abs(@m.xdut.xcore.xota.xm_tail.msky130_fd_pr__pfet_01v8[id])
let loads = abs(@m.xdut.xcore.xota.xm_pldp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xota.xm_pldn.msky130_fd_pr__pfet_01v8[id])
let outputs = abs(@m.xdut.xcore.xota.xm_outp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xota.xm_outn.msky130_fd_pr__pfet_01v8[id])
let fixed = abs(@m.xdut.xcore.xota.xm_fixp.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xota.xm_fixn.msky130_fd_pr__nfet_01v8[id])
let sinks = abs(@m.xdut.xcore.xota.xm_cmp.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xota.xm_cmn.msky130_fd_pr__nfet_01v8[id])
let drivers = abs(@m.xdut.xcore.xota.xm_drvp.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xota.xm_drvn.msky130_fd_pr__nfet_01v8[id])
let cmfb_vdd = abs(@m.xdut.xcore.xcmfb.xm_lds.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xcmfb.xm_ldr.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xcmfb.xm_mir.msky130_fd_pr__pfet_01v8_lvt[id])
let cmfb_vss = abs(@m.xdut.xcore.xcmfb.xm_tail.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xcmfb.xm_cmc.msky130_fd_pr__nfet_01v8[id])
let trim = abs(@m.xdut.xcore.xtrim.xmsp5.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xtrim.xmsn5.msky130_fd_pr__pfet_01v8_lvt[id])
let trim = trim + abs(@m.xdut.xcore.xtrim.xmsp4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xtrim.xmsn4.msky130_fd_pr__pfet_01v8_lvt[id])
let trim = trim + abs(@m.xdut.xcore.xtrim.xmsp3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xtrim.xmsn3.msky130_fd_pr__pfet_01v8_lvt[id])
let trim = trim + abs(@m.xdut.xcore.xtrim.xmsp2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xtrim.xmsn2.msky130_fd_pr__pfet_01v8_lvt[id])
let trim = trim + abs(@m.xdut.xcore.xtrim.xmsp1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xtrim.xmsn1.msky130_fd_pr__pfet_01v8_lvt[id])
let trim = trim + abs(@m.xdut.xcore.xtrim.xmsp0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xcore.xtrim.xmsn0.msky130_fd_pr__pfet_01v8_lvt[id])

* a row of the output loads: a third of both sides
let row = outputs / 3
let top_rail = row + loads
let low_rail = sinks + drivers
let vdd_total = tail + loads + outputs + cmfb_vdd + trim
let vss_total = fixed + sinks + drivers + cmfb_vss

let peak = 1e6*vecmax(tail)
echo "supply_tail_ua = $&peak"
let peak = 1e6*vecmax(loads)
echo "supply_pmos_loads_ua = $&peak"
let peak = 1e6*vecmax(outputs)
echo "supply_output_loads_ua = $&peak"
let peak = 1e6*vecmax(row)
echo "supply_output_row_ua = $&peak"
let peak = 1e6*vecmax(top_rail)
echo "supply_pmos_top_rail_ua = $&peak"
let peak = 1e6*vecmax(fixed)
echo "supply_fixed_sinks_ua = $&peak"
let peak = 1e6*vecmax(sinks)
echo "supply_cmfb_sinks_ua = $&peak"
let peak = 1e6*vecmax(drivers)
echo "supply_drivers_ua = $&peak"
let peak = 1e6*vecmax(low_rail)
echo "supply_nmos_upper_rail_ua = $&peak"
let peak = 1e6*vecmax(cmfb_vdd)
echo "supply_cmfb_vdd_ua = $&peak"
let peak = 1e6*vecmax(cmfb_vss)
echo "supply_cmfb_vss_ua = $&peak"
let peak = 1e6*vecmax(trim)
echo "supply_trim_ua = $&peak"
let peak = 1e6*vecmax(vdd_total)
echo "supply_vdd_total_ua = $&peak"
let peak = 1e6*vecmax(vss_total)
echo "supply_vss_total_ua = $&peak"
.endc
