* headroom: least saturation margin (vds - vdsat) and driver overdrive over the analysis just run
* Device probes of the schematic netlist. They name kit subcircuit internals and do not survive extraction.
* Where a device has a twin on the other side, the figure is the lesser of the two.

* saturation margins
.save @m.xdut.xcore.xota.xm_tail.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm_tail.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xota.xm_inp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xota.xm_inp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xota.xm_inn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xota.xm_inn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xota.xm_fixp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm_fixp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xota.xm_fixn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm_fixn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xota.xm_cmp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm_cmp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xota.xm_cmn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm_cmn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xota.xm_ncp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm_ncp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xota.xm_ncn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm_ncn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xota.xm_pldp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm_pldp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xota.xm_pldn.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm_pldn.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xota.xm_pcp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm_pcp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xota.xm_pcn.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm_pcn.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xota.xm_outp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm_outp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xota.xm_outn.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm_outn.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xcmfb.xm_tail.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcmfb.xm_tail.msky130_fd_pr__nfet_01v8[vdsat]

* lag capacitor, which must stay in inversion
.save @m.xdut.xcore.xcmfb.xm_lag.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xdut.xcore.xcmfb.xm_lag.msky130_fd_pr__pfet_01v8_lvt[vth]

* drivers
.save @m.xdut.xcore.xota.xm_drvp.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.xota.xm_drvp.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xcore.xota.xm_drvp.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xota.xm_drvn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.xota.xm_drvn.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xcore.xota.xm_drvn.msky130_fd_pr__nfet_01v8[id]

.control
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_tail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_tail.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_tail_mv = $&headroom"
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_inp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm_inp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let other = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_inn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota.xm_inn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if other < headroom
  let headroom = other
end
echo "margin_pair_mv = $&headroom"
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_fixp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_fixp.msky130_fd_pr__nfet_01v8[vdsat]))
let other = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_fixn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_fixn.msky130_fd_pr__nfet_01v8[vdsat]))
if other < headroom
  let headroom = other
end
echo "margin_sink_fixed_mv = $&headroom"
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_cmp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_cmp.msky130_fd_pr__nfet_01v8[vdsat]))
let other = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_cmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_cmn.msky130_fd_pr__nfet_01v8[vdsat]))
if other < headroom
  let headroom = other
end
echo "margin_sink_cmfb_mv = $&headroom"
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_ncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_ncp.msky130_fd_pr__nfet_01v8[vdsat]))
let other = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_ncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_ncn.msky130_fd_pr__nfet_01v8[vdsat]))
if other < headroom
  let headroom = other
end
echo "margin_nmos_cascode_mv = $&headroom"
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_pldp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_pldp.msky130_fd_pr__pfet_01v8[vdsat]))
let other = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_pldn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_pldn.msky130_fd_pr__pfet_01v8[vdsat]))
if other < headroom
  let headroom = other
end
echo "margin_pmos_load_mv = $&headroom"
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_pcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_pcp.msky130_fd_pr__pfet_01v8[vdsat]))
let other = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_pcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_pcn.msky130_fd_pr__pfet_01v8[vdsat]))
if other < headroom
  let headroom = other
end
echo "margin_pmos_cascode_mv = $&headroom"
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_outp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_outp.msky130_fd_pr__pfet_01v8[vdsat]))
let other = 1000*vecmin(abs(@m.xdut.xcore.xota.xm_outn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm_outn.msky130_fd_pr__pfet_01v8[vdsat]))
if other < headroom
  let headroom = other
end
echo "margin_load_mv = $&headroom"
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xcmfb.xm_tail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xm_tail.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_cmfb_tail_mv = $&headroom"
let headroom = 1000*vecmin(abs(@m.xdut.xcore.xcmfb.xm_lag.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xcore.xcmfb.xm_lag.msky130_fd_pr__pfet_01v8_lvt[vth]))
echo "overdrive_lag_mv = $&headroom"
let headroom = 1000*vecmin(@m.xdut.xcore.xota.xm_drvp.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xota.xm_drvp.msky130_fd_pr__nfet_01v8[vth])
echo "overdrive_drvp_mv = $&headroom"
let headroom = 1000*vecmin(@m.xdut.xcore.xota.xm_drvp.msky130_fd_pr__nfet_01v8[id])
echo "current_drvp_ma = $&headroom"
let headroom = 1000*vecmin(@m.xdut.xcore.xota.xm_drvn.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.xota.xm_drvn.msky130_fd_pr__nfet_01v8[vth])
echo "overdrive_drvn_mv = $&headroom"
let headroom = 1000*vecmin(@m.xdut.xcore.xota.xm_drvn.msky130_fd_pr__nfet_01v8[id])
echo "current_drvn_ma = $&headroom"
.endc
