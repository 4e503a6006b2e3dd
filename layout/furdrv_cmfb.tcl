# furdrv_cmfb: common-mode sense, error amplifier and lag
source [file join [file dirname [info script]] primitives.tcl]

proc draw_furdrv_cmfb {} {
    set axis 25.57
    set res_y 11.0
    set cap_y 30.805
    set cmc_x 10.0
    set mir_x 39.5
    set drnr_x 43.5
    set rmirs_x 45.0
    set tail_x 48.5
    set ea_x 63.22
    set ea_y 9.0
    set load_x 77.1
    set rz_x 91.0
    set bus 137.2
    set band_x 92.945
    set lag_y 24.81

    # Gencells are centred on their bounding boxes. With gate contacts on one side
    # only, the diffusion sits 0.0975 (PMOS) or 0.165 (NMOS) off that centre, and
    # the y values given to such devices below include that offset.

    # sense resistors and capacitors, mirror images about the axis
    # Six segments of 9.9 um in series, joined alternately at the bottom and the
    # top, so that both ends come out at the top next to the capacitors.
    foreach side {-1 1} name {p n} net {VOP VON} {
        set centre [expr {$axis + 3.5 * $side}]
        device xr_s$name sky130_fd_pr__res_high_po_0p35 $centre $res_y w 0.35 l 9.9 nx 6 guard 0
        for {set seg 0} {$seg < 5} {incr seg} {
            set x [expr {$centre + ($seg - 2.5) * 0.83}]
            set y [expr {$seg % 2 ? $res_y + 6.6 : $res_y - 7.0}]
            rect metal1 [expr {$x - 0.125}] $y [expr {$x + 0.955}] [expr {$y + 0.4}]
        }
        device xc_s$name sky130_fd_pr__cap_mim_m3_1 [expr {$axis + 13.035 * $side}] $cap_y w 22.21 l 22.21
        if {$side < 0} {
            select cell xc_s$name
            sideways
            select clear
        }

        # output end to its pad and to the bottom plate
        set x [expr {$axis + 5.575 * $side}]
        pin $net metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5
        via2 $x 1.0
        rect metal2 [expr {$x - 0.16}] 0.8 [expr {$x + 0.16}] 19.085
        via1 $x [expr {$res_y + 5.9}]
        via2 $x 18.9
        rect metal3 [expr {$x - 0.3}] 18.6 [expr {$x + 0.3}] 19.6
    }

    # cms: inner ends, top plates, and a metal3 run to the amplifier
    # The metal3 stays below the capacitors, because other metal3 must keep 1.34 um
    # from a MIM capacitor, and metal4 comes down through the gap to meet it.
    rect metal1 [expr {$axis - 1.55}] [expr {$res_y + 6.6}] [expr {$axis + 1.55}] [expr {$res_y + 7.0}]
    via1 $axis [expr {$res_y + 6.8}]
    rect metal2 [expr {$axis - 0.16}] 17.0 [expr {$axis + 0.16}] 17.96
    via2 $axis 17.2
    rect metal3 [expr {$axis - 0.2}] 14.075 [expr {$axis + 0.2}] 17.9
    via3 $axis 17.7
    rect metal4 [expr {$axis - 0.3}] 17.5 [expr {$axis + 0.3}] $cap_y
    rect metal4 [expr {$axis - 1.6}] [expr {$cap_y - 1.0}] [expr {$axis + 1.6}] [expr {$cap_y + 1.0}]

    # error amplifier: fingers AABBBBAA in one diffusion, dummies at both ends
    # Stripes 1 and 7 drain xm_eas (A), 3 and 5 xm_ear (B), the even ones are srcs.
    # The A gates are joined on top and take cms, the B gates at the bottom take VOCM.
    device xm_ea sky130_fd_pr__nfet_01v8_lvt $ea_x $ea_y w 10 l 2 nf 8 guard 0
    foreach side {-1 1} name {left right} {
        set x [expr {$ea_x + 10.995 * $side}]
        device ea_dummy_$name sky130_fd_pr__nfet_01v8_lvt $x $ea_y w 10 l 2 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0
        rect li [expr {$x - 1.23}] 2.4 [expr {$x + 1.23}] [expr {$ea_y + 5.36}]
    }
    set tracks {srcs 6.0 drnr 9.0 drns 12.0}
    foreach stripe {0 1 2 3 4 5 6 7 8} net {srcs drns srcs drnr srcs drnr srcs drns srcs} {
        via1 [expr {$ea_x + ($stripe - 4) * 2.29}] [dict get $tracks $net]
    }
    set finger0 [expr {$ea_x - 8.015}]
    set finger7 [expr {$ea_x + 8.015}]
    foreach x1 [list [expr {$ea_x - 8.995}] [expr {$ea_x + 4.745}]] {
        rect metal1 $x1 [expr {$ea_y + 5.16}] [expr {$x1 + 4.25}] [expr {$ea_y + 5.39}]
    }
    rect metal1 [expr {$ea_x - 4.415}] [expr {$ea_y - 5.39}] [expr {$ea_x + 4.415}] [expr {$ea_y - 5.16}]
    via1 $finger0 [expr {$ea_y + 5.275}]
    via1 [expr {$finger7 - 2.29}] [expr {$ea_y + 5.275}]
    rect metal2 [expr {$finger0 - 0.16}] [expr {$ea_y + 5.115}] [expr {$finger7 - 2.13}] [expr {$ea_y + 5.435}]
    via2 [expr {$finger0 + 0.795}] [expr {$ea_y + 5.275}]
    rect metal3 [expr {$axis - 0.2}] 14.075 [expr {$finger0 + 0.98}] 14.475

    # VOCM from its pad to the B gates
    set x [expr {$ea_x - 1.145}]
    pin VOCM metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5
    via2 $x 1.0
    rect metal2 [expr {$x - 0.16}] 0.8 [expr {$x + 0.16}] [expr {$ea_y - 5.275}]
    via1 $x [expr {$ea_y - 5.275}]

    # tail, gate at the bottom, sources strapped down to the substrate tap
    device xm_tail sky130_fd_pr__nfet_01v8 $tail_x 6.835 w 5 l 1 nf 2 guard 0 topc 0 botc 1
    rect metal1 [expr {$tail_x - 1.125}] 4.11 [expr {$tail_x + 1.125}] 4.34
    foreach side {-1 1} {
        set x [expr {$tail_x + 1.29 * $side}]
        via1 $x 4.7
        via1 $x 2.505
        rect metal2 [expr {$x - 0.16}] 2.345 [expr {$x + 0.16}] 4.86
    }
    via1 $tail_x 6.0
    set x [expr {$tail_x - 0.645}]
    pin VBN metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5
    via2 $x 1.0
    rect metal2 [expr {$x - 0.16}] 0.8 [expr {$x + 0.16}] 4.385
    via1 $x 4.225

    # mirror loads in two fingers a side, ABBA, gates at the bottom, sources up to the lag band's tap
    set load_l 1.5
    set load_pitch 2.35
    set stripe [expr {$load_l / 2 + 0.145}]
    foreach slot {0 1 2 3 4 5} role {dummy lds ldr ldr lds dummy} {
        set x [expr {$load_x + $load_pitch * $slot}]
        if {$role eq "dummy"} {
            device load_dummy$slot sky130_fd_pr__pfet_01v8_lvt $x 14.5525 w 2.5 l $load_l nf 1 guard 0 topc 0 botc 1 \
                viagate 0 viasrc 0 viadrn 0
            rect li [expr {$x - $stripe - 0.085}] 12.9 [expr {$x + $stripe + 0.085}] 19.2
            continue
        }
        device xm_${role}$slot sky130_fd_pr__pfet_01v8_lvt $x 14.5525 w 2.5 l $load_l nf 1 guard 0 topc 0 botc 1
        rect metal1 [expr {$x - $stripe - 0.115}] 15.9 [expr {$x - $stripe + 0.115}] 19.35
        if {$role eq "lds"} {
            rect metal1 [expr {$x + $stripe - 0.115}] 12.965 [expr {$x + $stripe + 0.115}] 13.4
        } else {
            via1 [expr {$x + $stripe}] 14.0
            rect metal2 [expr {$x + $stripe - 0.16}] 8.84 [expr {$x + $stripe + 0.16}] 14.16
        }
    }
    set lds [expr {$load_x + $load_pitch}]
    set last [expr {$load_x + 4 * $load_pitch + $stripe + 0.115}]
    rect metal1 [expr {$lds - $load_l / 2 + 0.02}] 12.965 $last 13.195
    via1 $lds 13.08
    rect nwell [expr {$load_x - 1.2}] 12.4 [expr {$load_x + 5 * $load_pitch + 1.2}] 18.9

    # drains and sources of the pair
    rect metal2 [expr {$tail_x - 0.16}] 5.84 [expr {$ea_x + 9.32}] 6.16
    rect metal2 [expr {$ea_x - 7.03}] 11.84 [expr {$lds + 0.16}] 12.16
    rect metal2 [expr {$lds - 0.16}] 11.84 [expr {$lds + 0.16}] 13.24
    rect metal2 [expr {$drnr_x - 0.16}] 8.84 [expr {$rz_x + 0.16}] 9.16

    # CMC diode in the free corner left of the sense resistors: sources down to the tap,
    # drains and the gate bar joined in metal2, and CMC over to its pad in metal3
    device xm_cmc sky130_fd_pr__nfet_01v8 $cmc_x 8.165 w 8 l 1.6 nf 4 guard 0 topc 1 botc 0
    foreach stripe {0 1 2 3 4} {
        set x [expr {$cmc_x + ($stripe - 2) * 1.89}]
        if {$stripe % 2} {
            via1 $x 6.0
        } else {
            rect metal1 [expr {$x - 0.115}] 2.36 [expr {$x + 0.115}] 4.4
        }
    }
    rect metal1 [expr {$cmc_x - 3.615}] 12.16 [expr {$cmc_x + 5.0}] 12.39
    via1 [expr {$cmc_x + 4.75}] 12.275
    rect metal2 [expr {$cmc_x - 2.05}] 5.84 [expr {$cmc_x + 4.91}] 6.16
    rect metal2 [expr {$cmc_x + 4.59}] 5.84 [expr {$cmc_x + 4.91}] 12.435
    via2 [expr {$cmc_x + 4.75}] 9.0
    rect metal3 [expr {$cmc_x + 4.45}] 8.7 [expr {$mir_x - 2.9}] 9.3
    via2 [expr {$mir_x - 3.2}] 9.0

    # degenerated PMOS into the diode: sources on mirs, drains on CMC
    device xm_mir sky130_fd_pr__pfet_01v8_lvt $mir_x 10.235 w 8.275 l 1 nf 4 guard 0 topc 1 botc 0
    for {set stripe 0} {$stripe < 5} {incr stripe} {
        via1 [expr {$mir_x + ($stripe - 2) * 1.29}] [expr {$stripe % 2 ? 10.0 : 7.0}]
    }
    rect metal1 [expr {$mir_x - 2.415}] 14.48 [expr {$mir_x + 2.415}] 14.71
    rect nwell [expr {$mir_x - 3.0}] 5.7 [expr {$mir_x + 3.0}] 18.9
    set x [expr {$mir_x - 3.2}]
    pin CMC metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5
    via2 $x 1.0
    rect metal2 [expr {$x - 0.16}] 0.8 [expr {$x + 0.16}] 10.16
    rect metal2 [expr {$x - 0.16}] 9.84 [expr {$mir_x + 1.45}] 10.16

    # drnr up to the gates
    via1 [expr {$mir_x + 0.645}] 14.595
    rect metal2 [expr {$mir_x + 0.485}] 14.435 [expr {$drnr_x + 0.16}] 14.755
    rect metal2 [expr {$drnr_x - 0.16}] 8.84 [expr {$drnr_x + 0.16}] 14.755

    # degeneration resistor, VDD at the top
    device xr_mirs sky130_fd_pr__res_high_po_0p69 $rmirs_x 6.655 w 0.69 l 1.8 guard 0
    via1 $rmirs_x 5.2
    rect metal2 [expr {$mir_x - 2.74}] 6.84 [expr {$rmirs_x + 0.16}] 7.16
    rect metal2 [expr {$rmirs_x - 0.16}] 5.04 [expr {$rmirs_x + 0.16}] 7.16
    rect metal1 [expr {$rmirs_x - 0.295}] 9.0 [expr {$rmirs_x + 0.295}] 19.35

    # zero resistor, drnr at the bottom, lag out at the top
    device xr_z sky130_fd_pr__res_high_po_0p69 $rz_x 10.0 w 0.69 l 7.6 guard 0
    via1 $rz_x 5.2
    rect metal2 [expr {$rz_x - 0.16}] 5.04 [expr {$rz_x + 0.16}] 9.16
    via1 $rz_x 14.8
    rect metal2 [expr {$rz_x - 0.16}] 14.64 [expr {$rz_x + 0.16}] 17.685
    via2 $rz_x 17.5
    rect metal3 [expr {$rz_x - 0.2}] 17.3 [expr {$bus + 0.2}] 17.7
    via2 $bus 17.5

    # lag capacitor: eight rows of 12 fingers under, beside and above the MIM capacitors
    # Source and drain stripes run down into the tap strip below their row; the
    # gate bars run right to the lag bus.
    set rows 8
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$lag_y + $row * 11.6}]
        device xm_lag$row sky130_fd_pr__pfet_01v8_lvt 66.495 [expr {$y + 0.0975}] w 10 l 10 nf 12 guard 0 topc 1 botc 0
        for {set stripe 0} {$stripe <= 12} {incr stripe} {
            set x [expr {4.755 + $stripe * 10.29}]
            rect metal1 [expr {$x - 0.115}] [expr {$y - 5.7}] [expr {$x + 0.115}] [expr {$y - 4.9}]
        }
        rect metal1 2.31 [expr {$y + 5.205}] [expr {$bus + 0.16}] [expr {$y + 5.435}]
        via1 $bus [expr {$y + 5.32}]
    }

    # the last 4 fingers in the free corner of the amplifier band
    # This row is flipped, with its gate bar at the bottom and its stripes up
    # into the first tap strip, which is its only tap.
    set y [expr {$lag_y - 11.6}]
    device xm_lag$rows sky130_fd_pr__pfet_01v8_lvt [expr {$band_x + 20.58}] [expr {$y - 0.0975}] w 10 l 10 nf 4 guard 0 topc 0 botc 1
    for {set stripe 0} {$stripe <= 4} {incr stripe} {
        set x [expr {$band_x + $stripe * 10.29}]
        rect metal1 [expr {$x - 0.115}] [expr {$y + 4.9}] [expr {$x + 0.115}] [expr {$y + 6.0}]
    }
    rect metal1 [expr {$band_x + 0.165}] [expr {$y - 5.435}] [expr {$bus + 0.16}] [expr {$y - 5.205}]
    via1 $bus [expr {$y - 5.32}]
    rect nwell [expr {$band_x - 0.5}] [expr {$y - 5.5}] [expr {$bus - 0.42}] [expr {$lag_y - 5.9}]
    rect metal2 [expr {$bus - 0.16}] [expr {$y - 5.48}] [expr {$bus + 0.16}] [expr {$lag_y + $rows * 11.6 - 6.4}]

    # n-tap strips between the rows, joined at the left end
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$lag_y - 5.81 + $row * 11.6}]
        tap n 0.18 $y [expr {$bus - 0.6}] [expr {$y + 0.41}]
    }
    set top [expr {$lag_y + $rows * 11.6 - 5.39}]
    tap n 0.18 [expr {$lag_y - 5.81}] 0.59 $top
    rect nwell 0 [expr {$lag_y - 5.99}] [expr {$bus - 0.42}] [expr {$top + 0.18}]

    # supply pads
    foreach name {VDD VSS} x {99.0 103.2} top {19.41 2.71} tap_y {19.205 2.505} {
        pin $name metal3 [expr {$x - 1.2}] 0 [expr {$x + 1.2}] 1.5
        via2 [expr {$x - 0.5}] 1.0
        via2 [expr {$x + 0.5}] 1.0
        rect metal2 [expr {$x - 0.7}] 0.8 [expr {$x + 0.7}] $top
        via1 [expr {$x - 0.4}] $tap_y
        via1 [expr {$x + 0.4}] $tap_y
    }

    # substrate tap along the bottom
    tap p 0.6 2.3 [expr {$bus - 0.6}] 2.71

    # power-down: inverter and drnr pull-up right of xr_z, CMC pull-down beside the CMC drop
    set ena_x 71.4
    set nmos_row 3.6
    set pmos_row 4.8
    set gate_row 4.455
    set enb_y 2.05
    set pull_up 93.1
    set inverter 95.1
    set pull_down 37.6
    device xmo_drnr sky130_fd_pr__pfet_01v8 $pull_up [expr {$pmos_row + 0.825}] w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
    device xmi_p sky130_fd_pr__pfet_01v8 $inverter [expr {$pmos_row + 0.825}] w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
    device xmi_n sky130_fd_pr__nfet_01v8 $inverter $nmos_row w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    device xmo_cmc sky130_fd_pr__nfet_01v8 $pull_down $nmos_row w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0

    # ENA along the bottom edge to the gate row
    set x [expr {($pull_up + $inverter) / 2}]
    pin ENA metal3 [expr {$ena_x - 0.6}] 0 [expr {$ena_x + 0.6}] 1.5 signal input
    via2 $ena_x 1.0
    rect metal2 [expr {$ena_x - 0.16}] 0.84 [expr {$x + 0.16}] 1.16
    rect metal2 [expr {$x - 0.16}] 0.84 [expr {$x + 0.16}] $gate_row
    via1 $x $gate_row
    rect metal1 [expr {$pull_up - 0.145}] [expr {$gate_row - 0.145}] [expr {$inverter + 0.145}] [expr {$gate_row + 0.145}]
    rect metal1 [expr {$pull_up - 0.145}] $gate_row [expr {$pull_up + 0.145}] [expr {$pmos_row + 0.295}]
    rect metal1 [expr {$inverter - 0.145}] [expr {$nmos_row + 0.215}] [expr {$inverter + 0.145}] [expr {$pmos_row + 0.295}]

    # sources down to the substrate tap and up to the n-tap
    foreach x [list [expr {$inverter - 0.22}] [expr {$pull_down + 0.22}]] {
        rect metal1 [expr {$x - 0.115}] 2.6 [expr {$x + 0.115}] [expr {$nmos_row - 0.3}]
    }
    foreach x [list [expr {$pull_up + 0.22}] [expr {$inverter - 0.22}]] {
        rect metal1 [expr {$x - 0.115}] [expr {$pmos_row + 1.2}] [expr {$x + 0.115}] 6.7
    }

    # n-tap over to the VDD drop
    # The well runs up into the flipped lag row's well. Both are on VDD, and a gap
    # between them would be narrower than the well spacing.
    tap n [expr {$pull_up - 0.3}] 6.6 [expr {$inverter + 0.9}] 7.01
    rect metal1 [expr {$inverter + 0.8}] 6.66 98.76 6.95
    via1 98.6 6.805
    rect nwell [expr {$band_x - 0.5}] 4.2 [expr {$inverter + 1.1}] 7.8

    # drnr from the pull-up's drain straight to the bottom head of xr_z
    rect metal1 [expr {$rz_x + 0.2}] [expr {$pmos_row + 0.7}] [expr {$pull_up - 0.105}] [expr {$pmos_row + 1.0}]

    # enb from the inverter's drains along the bottom in metal3 to the CMC pull-down
    via1 [expr {$inverter + 0.22}] [expr {$nmos_row - 0.155}]
    via1 [expr {$inverter + 0.22}] [expr {$pmos_row + 0.92}]
    rect metal2 [expr {$inverter + 0.06}] [expr {$enb_y - 0.2}] [expr {$inverter + 0.38}] [expr {$pmos_row + 1.08}]
    via2 [expr {$inverter + 0.22}] $enb_y
    rect metal3 [expr {$pull_down + 0.515}] [expr {$enb_y - 0.2}] [expr {$inverter + 0.405}] [expr {$enb_y + 0.2}]
    via2 [expr {$pull_down + 0.7}] $enb_y
    rect metal2 [expr {$pull_down + 0.54}] [expr {$enb_y - 0.2}] [expr {$pull_down + 0.86}] [expr {$nmos_row + 0.49}]
    via1 [expr {$pull_down + 0.7}] [expr {$nmos_row + 0.33}]
    rect metal1 [expr {$pull_down - 0.145}] [expr {$nmos_row + 0.215}] [expr {$pull_down + 0.86}] [expr {$nmos_row + 0.445}]

    # CMC pull-down's drain to the CMC drop
    via1 [expr {$pull_down - 0.22}] [expr {$nmos_row - 0.155}]
    rect metal2 [expr {$mir_x - 3.2}] [expr {$nmos_row - 0.315}] [expr {$pull_down - 0.06}] [expr {$nmos_row + 0.005}]
}

main furdrv_cmfb
