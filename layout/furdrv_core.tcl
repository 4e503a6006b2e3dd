# furdrv_core: OTA, CMFB and trim DAC, drawn with the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/furdrv_core.tcl
# CELL=furdrv_ota, furdrv_cmfb or furdrv_trim draws that subcell alone, with its own port labels.

# drawing primitives, in um
proc um {value} { return "${value}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts centred at x y, each with the enclosures that the kit's rules ask for
proc mcon {x y} {
    square viali $x $y 0.17
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
proc via1 {x y} { square via1 $x $y 0.32 }
proc via2 {x y} { square via2 $x $y 0.37 }
proc via3 {x y} { square via3 $x $y 0.4 }

# tap strip of type n or p, contacted up to metal1
proc tap {type x1 y1 x2 y2} {
    rect ${type}sd $x1 $y1 $x2 $y2
    foreach {layer inset} [list ${type}sc 0.12 li 0.04 mcon 0.12 metal1 0.06] {
        rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# one generated device, centred at x y; parameters as the generator takes them
proc device {name type x y args} {
    box position 0um 0um
    eval magic::gencell sky130::$type $name $args
    select cell $name
    set bounds [box values]
    set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) * 0.0025}]
    set centre_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) * 0.0025}]
    move [um [expr {$x - $centre_x}]] [um [expr {$y - $centre_y}]]
    select clear
}

# A port: metal, and a label only when the cell is drawn alone. In the core the
# subcells carry no labels, so that only the core's own ports name its nets.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    if {!$::labels} { return }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# subcells

proc draw_furdrv_trim {} {
    set pitch 15.6
    set row_pitch 2.8
    set left 1.08
    set bottom 15.0
    set ring_left [expr {$left - 0.9}]
    set ring_right [expr {$left + 9 * $pitch + 16.34}]
    set ring_bottom [expr {$bottom - 1.605}]
    set ring_top [expr {$bottom + 9 * $row_pitch + 1.605}]
    set nmos_row 3.6
    set pmos_row 4.8
    set gate_row 4.455
    set vbp [expr {$left + 8 * $pitch + 8.0}]
    set vcp [expr {$left + 8 * $pitch + 10.0}]
    set foldp [expr {$left + 9 * $pitch + 5.0}]
    set foldn [expr {$left + 9 * $pitch + 8.0}]
    set vdd [expr {$left + 6 * $pitch + 1.5}]
    set vss [expr {$left + 7 * $pitch + 1.5}]
    set top_track [expr {$bottom + 8 * $row_pitch + 1.25}]

    # bits of the inner 8 x 8, bottom row first (d is the inner dummy)
    set map {
        {5 3 5 4 5 2 5 4}
        {4 5 2 5 3 5 4 5}
        {5 1 5 4 5 4 5 3}
        {4 5 3 5 0 5 4 5}
        {5 4 5 d 5 3 5 4}
        {3 5 4 5 4 5 1 5}
        {5 4 5 3 5 2 5 4}
        {4 5 2 5 4 5 3 5}
    }

    # unit array with its dummy ring
    # The source's diffusion sits 0.095 above the centre of its generated box and the
    # cascode's 0.095 below, so both diffusions are centred on the row's y.
    # Dummies get li-only contacts, so that the VBP and VCP bars can pass over them.
    for {set row 0} {$row < 10} {incr row} {
        set y [expr {$bottom + $row * $row_pitch}]
        for {set col 0} {$col < 10} {incr col} {
            set x [expr {$left + $col * $pitch}]
            set bit d
            set contacts {viagate 0 viasrc 0 viadrn 0}
            if {$row % 9 && $col % 9} { set bit [lindex $map $row-1 $col-1] }
            if {$bit ne "d"} { set contacts {} }
            device src_${row}_$col sky130_fd_pr__pfet_01v8 [expr {$x + 6.77}] [expr {$y - 0.095}] \
                w 0.5 l 12.6 nf 1 guard 0 topc 0 botc 1 {*}$contacts
            device cas_${row}_$col sky130_fd_pr__pfet_01v8 [expr {$x + 14.47}] [expr {$y + 0.095}] \
                w 0.5 l 1 nf 1 guard 0 topc 1 botc 0 {*}$contacts
            if {$bit eq "d"} {
                # gate, source and drain to the tap strip above
                rect li [expr {$x + 0.24}] [expr {$y - 0.655}] [expr {$x + 15.2}] [expr {$y + 1.4}]
                continue
            }
            rect li [expr {$x + 0.24}] [expr {$y + 0.27}] [expr {$x + 0.41}] [expr {$y + 1.4}]
            rect li [expr {$x + 13.13}] [expr {$y - 0.085}] [expr {$x + 13.91}] [expr {$y + 0.085}]

            # Bits 2, 1 and 0 share the fourth track, because a row holds at most one of them.
            set drain [expr {$x + 15.115}]
            set trunk [expr {$left + (5 - $bit) * $pitch + 6.5}]
            set track [expr {$y - 1.05 + 0.7 * min(5 - $bit, 3)}]
            via1 $drain $y
            rect metal2 [expr {$drain - 0.16}] [expr {min($y, $track)}] [expr {$drain + 0.16}] [expr {max($y, $track)}]
            via2 $drain $track
            via2 $trunk $track
            rect metal3 [expr {min($drain, $trunk) - 0.185}] [expr {$track - 0.2}] \
                [expr {max($drain, $trunk) + 0.185}] [expr {$track + 0.2}]
        }
    }

    # VBP and VCP bars
    for {set row 1} {$row < 9} {incr row} {
        set y [expr {$bottom + $row * $row_pitch}]
        rect metal1 [expr {$left + $pitch + 0.49}] [expr {$y - 0.685}] [expr {$left + 8 * $pitch + 13.05}] [expr {$y - 0.455}]
        rect metal1 [expr {$left + $pitch + 0.49}] [expr {$y + 0.455}] [expr {$left + 8 * $pitch + 14.95}] [expr {$y + 0.685}]
        via1 $vbp [expr {$y - 0.57}]
        via1 $vcp [expr {$y + 0.57}]
    }

    # tap strips between rows, and the ring
    for {set row -1} {$row < 10} {incr row} {
        set y [expr {$bottom + $row * $row_pitch + 1.4}]
        tap n $ring_left [expr {$y - 0.205}] $ring_right [expr {$y + 0.205}]
    }
    tap n $ring_left $ring_bottom [expr {$ring_left + 0.41}] $ring_top
    tap n [expr {$ring_right - 0.41}] $ring_bottom $ring_right $ring_top
    rect nwell [expr {$ring_left - 0.18}] [expr {$ring_bottom - 0.18}] [expr {$ring_right + 0.18}] [expr {$ring_top + 0.18}]

    # inverters and steering pair of each bit, below its trunk
    # Every PMOS box stands on pmos_row, so the gate bars line up at any width.
    foreach bit {5 4 3 2 1 0} width {4 2 1 0.5 0.42 0.42} {
        set x [expr {$left + (5 - $bit) * $pitch}]
        set trunk [expr {$x + 6.5}]
        set inv1 [expr {$x + 1.7}]
        set inv2 [expr {$x + 3.4}]
        set pos [expr {$x + 5.5}]
        set neg [expr {$x + 7.5}]
        foreach stage {1 2} at [list $inv1 $inv2] {
            device ip${bit}_$stage sky130_fd_pr__pfet_01v8 $at [expr {$pmos_row + 0.825}] \
                w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
            device in${bit}_$stage sky130_fd_pr__nfet_01v8 $at $nmos_row \
                w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
            rect metal1 [expr {$at - 0.145}] [expr {$nmos_row + 0.215}] [expr {$at + 0.145}] [expr {$pmos_row + 0.295}]
            rect metal1 [expr {$at - 0.86}] [expr {$gate_row - 0.145}] [expr {$at + 0.145}] [expr {$gate_row + 0.145}]
            via1 [expr {$at - 0.7}] $gate_row
            via1 [expr {$at + 0.22}] [expr {$nmos_row - 0.155}]
            via1 [expr {$at + 0.22}] [expr {$pmos_row + 0.92}]
            rect metal2 [expr {$at + 0.06}] [expr {$nmos_row - 0.315}] [expr {$at + 0.38}] [expr {$pmos_row + 1.08}]
            rect li [expr {$at - 0.305}] [expr {$pmos_row + 1.3}] [expr {$at - 0.135}] 11.3
            rect metal1 [expr {$at - 0.335}] 2.7 [expr {$at - 0.105}] [expr {$nmos_row - 0.3}]
        }
        device msp$bit sky130_fd_pr__pfet_01v8_lvt $pos [expr {$pmos_row + ($width + 0.81) / 2}] \
            w $width l 0.35 nf 1 guard 0 topc 0 botc 1
        device msn$bit sky130_fd_pr__pfet_01v8_lvt $neg [expr {$pmos_row + ($width + 0.81) / 2}] \
            w $width l 0.35 nf 1 guard 0 topc 0 botc 1

        # bitb to the second inverter, and under it in li to the FOLDP switch
        rect metal2 [expr {$inv1 + 0.06}] [expr {$gate_row - 0.16}] [expr {$inv2 - 0.54}] [expr {$gate_row + 0.16}]
        mcon [expr {$inv2 - 0.45}] $gate_row
        rect li [expr {$inv2 - 0.535}] [expr {$gate_row - 0.085}] [expr {$pos - 0.465}] [expr {$gate_row + 0.085}]
        mcon [expr {$pos - 0.55}] $gate_row
        rect metal1 [expr {$pos - 0.695}] $gate_row [expr {$pos - 0.405}] [expr {$pmos_row + 0.295}]
        rect metal1 [expr {$pos - 0.695}] [expr {$pmos_row + 0.065}] $pos [expr {$pmos_row + 0.295}]

        # bit to the FOLDN switch
        rect metal2 [expr {$inv2 + 0.06}] [expr {$gate_row - 0.16}] [expr {$neg - 0.44}] [expr {$gate_row + 0.16}]
        via1 [expr {$neg - 0.6}] $gate_row
        rect metal1 [expr {$neg - 0.745}] [expr {$gate_row - 0.145}] [expr {$neg - 0.455}] [expr {$pmos_row + 0.295}]
        rect metal1 [expr {$neg - 0.745}] [expr {$pmos_row + 0.065}] $neg [expr {$pmos_row + 0.295}]

        # cascode node from the trunk, drains to the FOLDP and FOLDN buses
        rect metal1 [expr {$pos + 0.205}] [expr {$pmos_row + 0.55}] [expr {$neg - 0.205}] [expr {$pmos_row + 0.87}]
        via1 $trunk [expr {$pmos_row + 0.71}]
        rect metal2 [expr {$trunk - 0.2}] [expr {$pmos_row + 0.55}] [expr {$trunk + 0.2}] $top_track
        rect metal1 [expr {$pos - 0.435}] [expr {$pmos_row + 0.5}] [expr {$pos - 0.205}] 9.9
        via1 [expr {$neg + 0.32}] [expr {$pmos_row + 0.71}]
        via1 [expr {$neg + 0.32}] 10.45
        rect metal2 [expr {$neg + 0.16}] [expr {$pmos_row + 0.55}] [expr {$neg + 0.48}] 10.61

        # TRIM pad
        set pad [expr {$inv1 - 0.7}]
        pin TRIM$bit metal3 [expr {$pad - 0.6}] 0 [expr {$pad + 0.6}] 1.5
        via2 $pad 1.0
        rect metal2 [expr {$pad - 0.2}] 0.8 [expr {$pad + 0.2}] [expr {$gate_row + 0.16}]
    }

    # logic taps, well and buses
    tap p [expr {$left + 0.3}] 2.45 [expr {$vss + 1.5}] 2.86
    tap n [expr {$left + 0.3}] 11.095 [expr {$vdd + 1.5}] 11.505
    rect nwell [expr {$left + 0.12}] 4.2 [expr {$vdd + 1.68}] 11.7
    rect metal1 [expr {$left + 5.0}] 9.6 [expr {$foldp + 0.2}] 9.9
    rect metal1 [expr {$left + 7.6}] 10.3 [expr {$foldn + 0.2}] 10.6

    # supply, bias and output pads
    foreach name {VDD VSS} x [list $vdd $vss] {
        pin $name metal3 [expr {$x - 1.2}] 0 [expr {$x + 1.2}] 1.5
        via2 [expr {$x - 0.5}] 1.0
        via2 [expr {$x + 0.5}] 1.0
    }
    rect metal2 [expr {$vdd - 0.7}] 0.8 [expr {$vdd + 0.7}] [expr {$ring_bottom + 0.41}]
    via1 $vdd 11.3
    via1 $vdd [expr {$ring_bottom + 0.205}]
    rect metal2 [expr {$vss - 0.7}] 0.8 [expr {$vss + 0.7}] 2.86
    via1 $vss 2.655
    foreach name {VBP VCP FOLDP FOLDN} x [list $vbp $vcp $foldp $foldn] \
            end [list [expr {$bottom + 8 * $row_pitch - 0.41}] [expr {$bottom + 8 * $row_pitch + 0.73}] 9.75 10.45] {
        pin $name metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5
        via2 $x 1.0
        rect metal2 [expr {$x - 0.2}] 0.8 [expr {$x + 0.2}] $end
    }
    via1 $foldp 9.75
    via1 $foldn 10.45
}

proc draw_furdrv_ota {} {
    set mid 50.34
    set tail_y 8.0
    set pair_y 21.0
    set pair_w 14
    set pair_l 0.85
    set pair_nf 74
    set n1 53.21
    set n2 64.77
    set d1 76.7
    set d2 88.26
    set d3 99.82
    set cap_y 122.2

    # tail, sources down to its own VDD tap
    device tail sky130_fd_pr__pfet_01v8 $mid [expr {$tail_y + 5.095}] w 10 l 1 nf 18 guard 0 topc 1 botc 0
    for {set k 0} {$k <= 18} {incr k} {
        set x [expr {$mid + ($k - 9) * 1.29}]
        if {$k % 2} {
            via1 $x [expr {$tail_y + 5}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {$tail_y - 0.75}] [expr {$x + 0.115}] $tail_y
        }
    }
    rect metal2 [expr {$mid - 11.9}] [expr {$tail_y + 4.6}] [expr {$mid + 11.9}] [expr {$tail_y + 5.4}]
    rect metal1 [expr {$mid - 11.445}] [expr {$tail_y + 10.205}] [expr {$mid + 11.445}] [expr {$tail_y + 10.435}]
    tap n [expr {$mid - 12.2}] [expr {$tail_y - 0.81}] [expr {$mid + 12.2}] [expr {$tail_y - 0.4}]
    rect metal1 [expr {$mid + 12.1}] [expr {$tail_y - 0.75}] [expr {$mid + 14.8}] [expr {$tail_y - 0.46}]
    rect nwell [expr {$mid - 12.38}] [expr {$tail_y - 0.99}] [expr {$mid + 12.38}] [expr {$tail_y + 10.5}]

    # input pair as a cross-quad, A B over B A, with a dummy finger at each row end
    # The lower row has its gates on top and the upper row below, so both rows'
    # gate bars meet between the rows. Half the finger count must be odd, so
    # that the centre stripe is a source and both halves get the same fingers.
    set pitch [expr {$pair_l + 0.29}]
    set half_nf [expr {$pair_nf / 2}]
    set reach [expr {$half_nf * $pitch}]
    set row_pitch [expr {$pair_w + 2}]
    foreach row {0 1} nets {{FOLDN FOLDP} {FOLDP FOLDN}} tracks {{tail 2.5 FOLDP 7 FOLDN 11.5} {FOLDN 2.5 FOLDP 7 tail 11.5}} {
        set bottom [expr {$pair_y + $row_pitch * $row}]
        set rail [expr {$row ? $bottom + $pair_w + 0.75 : $bottom - 0.75}]
        set edge [expr {$row ? $bottom + $pair_w : $bottom}]
        set gate [expr {$row ? $bottom - 0.32 : $bottom + $pair_w + 0.32}]
        device pair$row sky130_fd_pr__pfet_01v8_lvt $mid [expr {$bottom + $pair_w / 2.0 + ($row ? -0.095 : 0.095)}] \
            w $pair_w l $pair_l nf $pair_nf guard 0 topc [expr {!$row}] botc $row
        for {set k 0} {$k <= $pair_nf} {incr k} {
            set x [expr {$mid + ($k - $half_nf) * $pitch}]
            set net [lindex $nets [expr {$k > $half_nf}]]
            if {$k % 2 || $k % $pair_nf == 0} {
                set net tail
                rect metal1 [expr {$x - 0.115}] [expr {min($rail, $edge)}] [expr {$x + 0.115}] [expr {max($rail, $edge)}]
            }
            via1 $x [expr {$bottom + [dict get $tracks $net]}]
        }
        dict for {net offset} $tracks {
            rect metal2 [expr {$mid - $reach - 0.41}] [expr {$bottom + $offset - 0.4}] [expr {$mid + $reach + 0.41}] [expr {$bottom + $offset + 0.4}]
        }
        # The dummy finger's gate is tied to the outer source stripe.
        foreach side {-1 1} {
            rect metal1 [expr {$mid + 0.165 * $side}] [expr {$gate - 0.115}] [expr {$mid + ($reach - $pitch - 0.165) * $side}] [expr {$gate + 0.115}]
            rect metal1 [expr {$mid + ($reach - 0.39) * $side}] [expr {min($edge, $gate) - 0.115}] [expr {$mid + ($reach + 0.115) * $side}] [expr {max($edge, $gate) + 0.115}]
        }
    }
    set pair_top [expr {$pair_y + $row_pitch + $pair_w}]
    tap n [expr {$mid - $reach - 0.51}] [expr {$pair_y - 0.81}] [expr {$mid + $reach + 0.51}] [expr {$pair_y - 0.4}]
    tap n [expr {$mid - $reach - 0.51}] [expr {$pair_top + 0.4}] [expr {$mid + $reach + 0.51}] [expr {$pair_top + 0.81}]
    rect nwell [expr {$mid - $reach - 0.69}] [expr {$pair_y - 0.99}] [expr {$mid + $reach + 0.69}] [expr {$pair_top + 0.99}]

    # gate crossing, VIP in metal2 and VIN in metal3
    set low [expr {$pair_y + $pair_w + 0.32}]
    set high [expr {$pair_y + $row_pitch - 0.32}]
    via1 [expr {$mid - 1.6}] $high
    via1 [expr {$mid + 0.6}] $low
    rect metal2 [expr {$mid - 1.8}] [expr {$low - 0.8}] [expr {$mid - 1.4}] [expr {$high + 0.2}]
    rect metal2 [expr {$mid - 1.8}] [expr {$low - 0.2}] [expr {$mid + 0.8}] [expr {$low + 0.2}]
    via2 [expr {$mid - 1.6}] [expr {$low - 0.6}]
    rect metal3 [expr {$mid - 1.9}] 0 [expr {$mid - 1.3}] [expr {$low - 0.3}]
    via1 [expr {$mid + 1.6}] $high
    rect metal2 [expr {$mid + 1.4}] [expr {$high - 0.2}] [expr {$mid + 1.8}] [expr {$high + 0.8}]
    via2 [expr {$mid + 1.6}] [expr {$high + 0.6}]
    via1 [expr {$mid - 2.6}] $low
    rect metal2 [expr {$mid - 2.8}] [expr {$low - 0.2}] [expr {$mid - 2.4}] [expr {$high + 0.8}]
    via2 [expr {$mid - 2.6}] [expr {$high + 0.6}]
    rect metal3 [expr {$mid - 2.9}] [expr {$high + 0.3}] [expr {$mid + 1.9}] [expr {$high + 0.9}]
    rect metal3 [expr {$mid + 1.3}] 0 [expr {$mid + 1.9}] [expr {$high + 0.9}]

    # tail risers to the pair
    foreach side {-1 1} {
        set x [expr {$mid + 4 * $side}]
        rect metal3 [expr {$x - 0.3}] [expr {$tail_y + 4.7}] [expr {$x + 0.3}] [expr {$pair_y + $row_pitch + 11.8}]
        foreach y [list [expr {$tail_y + 5}] [expr {$pair_y + 2.5}] [expr {$pair_y + $row_pitch + 11.5}]] { via2 $x $y }
    }

    # NMOS tap rows and ring
    foreach y [list [expr {$n1 - 0.81}] [expr {$n2 - 0.81}] [expr {$n2 + 10.13}]] {
        tap p [expr {$mid - 30.21}] $y [expr {$mid + 30.21}] [expr {$y + 0.41}]
    }
    foreach x {-30.21 29.8} {
        tap p [expr {$mid + $x}] [expr {$n1 - 0.81}] [expr {$mid + $x + 0.41}] [expr {$n2 + 10.54}]
    }

    # PMOS taps and well
    foreach y [list $d1 $d2 $d3 [expr {$d3 + 21.56}]] {
        tap n [expr {$mid - 40.01}] [expr {$y - 0.81}] [expr {$mid + 40.01}] [expr {$y - 0.4}]
    }
    foreach x {-40.01 39.6} {
        tap n [expr {$mid + $x}] [expr {$d1 - 0.81}] [expr {$mid + $x + 0.41}] [expr {$d3 + 21.16}]
    }
    rect nwell [expr {$mid - 40.19}] [expr {$d1 - 0.99}] [expr {$mid + 40.19}] [expr {$d3 + 21.34}]

    # interdigitated unit rows, P and N alternating, a li-only dummy at each end
    # Every unit has its source on the side away from the centre line.
    foreach {tag type w l pitch bottom units first sources drains tracks} [list \
            fix nfet_01v8 10 2.9 3.8 $n1 12 0 {VSS VSS} {FOLDP FOLDN} {FOLDP 1.5 FOLDN 3.5} \
            cm nfet_01v8 8 1.6 2.5 $n2 12 0 {VSS VSS} {FOLDP FOLDN} {FOLDP 1.5 FOLDN 3.5} \
            pca pfet_01v8 10 1 1.9 $d1 21 0 {ploadp ploadn} {outp1 outn1} {ploadp 1.5 ploadn 3.5 outp1 6 outn1 8} \
            pcb pfet_01v8 10 1 1.9 $d2 21 1 {ploadp ploadn} {outp1 outn1} {ploadp 1.5 ploadn 3.5 outp1 6 outn1 8} \
            pld pfet_01v8 20 2 2.9 $d3 14 0 {VDD VDD} {ploadp ploadn} {ploadp 3 ploadn 6}] {
        set nmos [string match n* $type]
        set half [expr {($l + 0.29) / 2}]
        set top [expr {$bottom + $w}]
        set centre [expr {$bottom + $w / 2.0 + ($nmos ? 0.155 : 0.095)}]
        set gate [expr {$top + ($nmos ? 0.275 : 0.32)}]
        set span [expr {($units + 1) / 2.0 * $pitch}]
        for {set i 0} {$i <= $units + 1} {incr i} {
            set x [expr {$mid - $span + $i * $pitch}]
            if {$i == 0 || $i == $units + 1} {
                device ${tag}_$i sky130_fd_pr__$type $x $centre w $w l $l nf 1 guard 0 topc 1 botc 0 \
                    viagate 0 viasrc 0 viadrn 0
                rect li [expr {$x - $half - 0.085}] [expr {$bottom - 0.77}] [expr {$x + $half + 0.085}] \
                    [expr {$gate + 0.085}]
                continue
            }
            device ${tag}_$i sky130_fd_pr__$type $x $centre w $w l $l nf 1 guard 0 topc 1 botc 0
            set side [expr {$x > $mid + 0.01 ? 1 : -1}]
            set source [expr {$x + $half * $side}]
            set drain [expr {$x - $half * $side}]
            set kind [expr {($i - 1 + $first) % 2}]
            set net [lindex $sources $kind]
            if {$net in {VDD VSS}} {
                rect metal1 [expr {$source - 0.115}] [expr {$bottom - 0.75}] [expr {$source + 0.115}] $bottom
            } else {
                via1 $source [expr {$bottom + [dict get $tracks $net]}]
            }
            via1 $drain [expr {$bottom + [dict get $tracks [lindex $drains $kind]]}]
        }
        set end [expr {$span - $pitch + $l / 2 - 0.02}]
        rect metal1 [expr {$mid - $end}] [expr {$gate - 0.115}] [expr {$mid + $end}] [expr {$gate + 0.115}]
        set end [expr {$span + 0.3}]
        dict for {net offset} $tracks {
            rect metal2 [expr {$mid - $end}] [expr {$bottom + $offset - 0.25}] [expr {$mid + $end}] [expr {$bottom + $offset + 0.25}]
        }
    }

    # NMOS cascodes and output drivers, mirrored, outside the outp1 and outn1 risers
    rect metal2 [expr {$mid - 25.4}] [expr {$n2 + 1.25}] [expr {$mid + 25.4}] [expr {$n2 + 1.75}]
    rect metal2 [expr {$mid - 25.4}] [expr {$n2 + 3.25}] [expr {$mid + 25.4}] [expr {$n2 + 3.75}]
    foreach side {-1 1} fold {1.5 3.5} {
        set x [expr {$mid + 22.6 * $side}]
        device nc$side sky130_fd_pr__nfet_01v8 $x [expr {$n2 + 4.845}] w 9.375 l 1 nf 4 guard 0 topc 1 botc 0
        for {set k 0} {$k <= 4} {incr k} {
            via1 [expr {$x + ($k - 2) * 1.29}] [expr {$n2 + ($k % 2 ? 8.5 : $fold)}]
        }
        rect metal2 [expr {$mid + 18.815 * $side}] [expr {$n2 + 8.25}] [expr {$x + 1.45 * $side}] [expr {$n2 + 8.75}]

        set x [expr {$mid + 27.4 * $side}]
        device drv$side sky130_fd_pr__nfet_01v8 $x [expr {$n2 + 2.655}] w 5 l 0.5 nf 2 guard 0 topc 1 botc 0
        foreach k {-1 1} {
            rect metal1 [expr {$x + 0.79 * $k - 0.115}] [expr {$n2 - 0.75}] [expr {$x + 0.79 * $k + 0.115}] $n2
        }
        via1 $x [expr {$n2 + 2.5}]
        rect metal2 $x [expr {$n2 + 2.25}] [expr {$mid + 30.74 * $side}] [expr {$n2 + 2.75}]
        via2 [expr {$mid + 30.74 * $side}] [expr {$n2 + 2.5}]

        # driver gate out past the driver, then in metal2 over the cascode to the riser
        set y [expr {$n2 + 5.275}]
        rect metal1 [expr {$x - 0.625 * $side}] [expr {$y - 0.115}] [expr {$x + 1.5 * $side}] [expr {$y + 0.115}]
        via1 [expr {$x + 1.3 * $side}] $y
        rect metal2 [expr {$mid + 18.815 * $side}] [expr {$y - 0.16}] [expr {$x + 1.46 * $side}] [expr {$y + 0.16}]
        via2 [expr {$mid + 19 * $side}] $y
    }
    rect metal1 [expr {$mid - 25.015}] [expr {$n2 + 9.54}] [expr {$mid + 25.015}] [expr {$n2 + 9.77}]

    # PMOS output loads, three rows of 11 fingers a side
    foreach side {-1 1} {
        set x [expr {$mid + 30.74 * $side}]
        foreach y [list $d1 $d2 $d3] row {1 2 3} {
            device out${row}_$side sky130_fd_pr__pfet_01v8 $x [expr {$y + 5.095}] w 10 l 1 nf 11 guard 0 topc 1 botc 0
            for {set k 0} {$k <= 11} {incr k} {
                set stripe [expr {$x + ($k - 5.5) * 1.29}]
                if {($k + ($side > 0)) % 2} {
                    via1 $stripe [expr {$y + 5}]
                } else {
                    rect metal1 [expr {$stripe - 0.115}] [expr {$y - 0.75}] [expr {$stripe + 0.115}] $y
                }
            }
            rect metal2 [expr {$x - 7.4}] [expr {$y + 4.75}] [expr {$x + 7.4}] [expr {$y + 5.25}]
            via2 $x [expr {$y + 5}]
            rect metal1 [expr {$mid + 23.81 * $side}] [expr {$y + 10.205}] [expr {$mid + 39.16 * $side}] [expr {$y + 10.435}]
            via1 [expr {$mid + 39 * $side}] [expr {$y + 10.32}]
        }
        rect metal2 [expr {$mid + 38.8 * $side}] [expr {$d1 + 9.52}] [expr {$mid + 39.2 * $side}] [expr {$d3 + 20.52}]
        via1 [expr {$mid + 39 * $side}] [expr {$d3 + 20.32}]
        rect metal3 [expr {$x - 0.3}] [expr {$side > 0 ? 0 : 5.2}] [expr {$x + 0.3}] [expr {$d3 + 5.3}]
    }
    rect metal1 [expr {$mid - 39.16}] [expr {$d3 + 20.205}] [expr {$mid + 39.16}] [expr {$d3 + 20.435}]

    # vertical nets of the PMOS rows
    foreach side {-1 1} drain {6 8} load {{1.5 1.5 3} {3.5 3.5 6}} {
        set x [expr {$mid + 13.3 * $side}]
        foreach y [list $d1 $d2 $d3] offset $load { via2 $x [expr {$y + $offset}] }
        rect metal3 [expr {$x - 0.3}] [expr {$d1 + [lindex $load 0] - 0.3}] [expr {$x + 0.3}] [expr {$d3 + [lindex $load 2] + 0.3}]

        set x [expr {$mid + 19 * $side}]
        foreach y [list [expr {$n2 + 8.5}] [expr {$d1 + $drain}] [expr {$d2 + $drain}]] { via2 $x $y }
        # The riser stops 1.25 below the capacitors, because capm.11 wants 1.34 from
        # the cap layer to unrelated metal3, and goes on to the top plate in metal4.
        rect metal3 [expr {$x - 0.3}] [expr {$n2 + 4.975}] [expr {$x + 0.3}] [expr {$cap_y - 1.25}]
        via3 $x [expr {$cap_y - 1.5}]
        rect metal4 [expr {$x - 0.3}] [expr {$cap_y - 1.7}] [expr {$x + 0.3}] [expr {$cap_y + 1.2}]
    }

    # VCP from both cascode rows
    foreach y [list $d1 $d2] {
        rect metal1 [expr {$mid - 20.2}] [expr {$y + 10.205}] [expr {$mid - 19}] [expr {$y + 10.435}]
        via1 [expr {$mid - 20}] [expr {$y + 10.32}]
        rect metal2 [expr {$mid - 22.785}] [expr {$y + 10.135}] [expr {$mid - 19.84}] [expr {$y + 10.505}]
        via2 [expr {$mid - 22.6}] [expr {$y + 10.32}]
    }
    rect metal3 [expr {$mid - 22.9}] 0 [expr {$mid - 22.3}] [expr {$d2 + 10.62}]

    # VBP down the left side, and across to the tail
    via2 [expr {$mid - 39}] [expr {$d1 + 9.72}]
    rect metal3 [expr {$mid - 39.3}] 0 [expr {$mid - 38.7}] [expr {$d1 + 10.02}]
    via2 [expr {$mid - 39}] [expr {$tail_y + 10.32}]
    rect metal2 [expr {$mid - 39.2}] [expr {$tail_y + 10.12}] [expr {$mid - 10.84}] [expr {$tail_y + 10.52}]
    via1 [expr {$mid - 11}] [expr {$tail_y + 10.32}]

    # folding nodes, down to the channel
    foreach side {-1 1} channel {3.5 4.5} offsets [list {7 23 1.5 1.5} {11.5 18.5 3.5 3.5}] {
        set x [expr {$mid + 6.65 * $side}]
        foreach y [list $channel [expr {$pair_y + [lindex $offsets 0]}] [expr {$pair_y + [lindex $offsets 1]}] \
                [expr {$n1 + [lindex $offsets 2]}] [expr {$n2 + [lindex $offsets 3]}]] {
            via2 $x $y
        }
        rect metal3 [expr {$x - 0.3}] [expr {$channel - 0.3}] [expr {$x + 0.3}] [expr {$n2 + [lindex $offsets 3] + 0.3}]
    }

    # gate buses of the NMOS rows
    set y [expr {$n2 + 9.655}]
    via1 [expr {$mid + 10.42}] $y
    rect metal2 [expr {$mid + 9.635}] [expr {$y - 0.185}] [expr {$mid + 10.58}] [expr {$y + 0.185}]
    via2 [expr {$mid + 9.82}] $y
    rect metal3 [expr {$mid + 9.52}] 0 [expr {$mid + 10.12}] [expr {$y + 0.3}]

    # CMC and VBN buses
    # CMC leaves the sinks' gate bar past the end dummy, because the VCN bar runs just above it.
    set y [expr {$n2 + 8.275}]
    rect metal1 [expr {$mid + 14.4}] [expr {$y - 0.115}] [expr {$mid + 18.0}] [expr {$y + 0.115}]
    via1 [expr {$mid + 17.8}] $y
    rect metal2 [expr {$mid + 17.64}] [expr {$n2 + 6.8}] [expr {$mid + 17.96}] [expr {$y + 0.16}]
    foreach net {CMC VBN} y [list [expr {$n2 + 7.0}] [expr {$n1 + 10.275}]] from {17.8 10.15} to {35 38} {
        if {$net eq "VBN"} { via1 [expr {$mid + $from}] $y }
        rect metal2 [expr {$mid + $from - 0.16}] [expr {$y - 0.2}] [expr {$mid + $to + 0.185}] [expr {$y + 0.2}]
        via2 [expr {$mid + $to}] $y
        rect metal3 [expr {$mid + $to - 0.3}] 0 [expr {$mid + $to + 0.3}] [expr {$y + 0.3}]
    }

    # supplies
    foreach x {13.4 18.695} y [list [expr {$d1 - 0.605}] [expr {$n1 - 0.605}]] {
        via1 [expr {$mid + $x}] $y
        rect metal2 [expr {$mid + $x - 0.16}] [expr {$y - 0.185}] [expr {$mid + $x + 1.385}] [expr {$y + 0.185}]
        via2 [expr {$mid + $x + 1.2}] $y
    }
    via1 [expr {$mid + 13.4}] [expr {$tail_y - 0.605}]
    rect metal2 [expr {$mid + 13.24}] [expr {$tail_y - 0.79}] [expr {$mid + 14.785}] [expr {$tail_y - 0.42}]
    via2 [expr {$mid + 14.6}] [expr {$tail_y - 0.605}]
    rect metal3 [expr {$mid + 12.8}] 0 [expr {$mid + 15.2}] [expr {$d1 - 0.3}]
    rect metal3 [expr {$mid + 17.8}] 0 [expr {$mid + 20.2}] [expr {$n1 - 0.3}]

    # nulling resistors at the outer edges, and the capacitors above, mirrored
    # The inner capacitor of each side is flipped on the right, the outer one on the left,
    # so that both sides have their bottom plate contacts in the same places.
    foreach side {-1 1} name {p n} {
        set x [expr {$mid + 45.5 * $side}]
        # Each head contact sits 0.9975 beyond the body, so the VOP end stays at d1 + 5.
        set top [expr {$d1 + 5 + 8 + 2 * 0.9975}]
        device rz$name sky130_fd_pr__res_high_po_2p85 $x [expr {$d1 + 5 + 4 + 0.9975}] w 2.85 l 8
        via1 $x [expr {$d1 + 5}]
        rect metal2 [expr {$x - 0.16 * $side}] [expr {$d1 + 4.75}] [expr {$mid + 38.14 * $side}] [expr {$d1 + 5.25}]
        via1 [expr {$x - 0.4 * $side}] $top
        rect metal2 [expr {$x - 0.56}] [expr {$top - 0.185}] [expr {$x + 0.56}] [expr {$top + 0.185}]
        via2 [expr {$x + 0.4 * $side}] $top
        rect metal3 [expr {$x + 0.4 * $side - 0.3}] [expr {$top - 0.3}] [expr {$x + 0.4 * $side + 0.3}] [expr {$cap_y + 0.5}]

        foreach column {0 1} {
            set x [expr {$mid + (13.035 + 25.27 * $column) * $side}]
            foreach row {0 1} {
                device c${name}$column$row sky130_fd_pr__cap_mim_m3_1 $x [expr {$cap_y + 11.305 + 23.81 * $row}] w 22.21 l 22.21
                if {($side > 0) != $column} {
                    select cell c${name}$column$row
                    sideways
                    select clear
                }
            }
            rect metal4 [expr {$x - 1}] [expr {$cap_y + 21.8}] [expr {$x + 1}] [expr {$cap_y + 24.6}]
        }
        rect metal3 [expr {$mid + 1.0 * $side}] $cap_y [expr {$mid + 50.34 * $side}] [expr {$cap_y + 46.42}]
        foreach row {0 1} {
            set y [expr {$cap_y + 11.305 + 23.81 * $row}]
            rect metal4 [expr {$mid + 24.3 * $side}] [expr {$y - 2}] [expr {$mid + 27 * $side}] [expr {$y + 2}]
        }
    }

    # pads, and the channel for those away from their nets
    foreach {name x width} [list FOLDP -47.5 1.2 FOLDN -44.5 1.2 VBP -39 1.2 VCP -22.6 1.2 VIP -1.6 1.2 VIN 1.6 1.2 \
            VCN 9.82 1.2 VDD 14 2.4 VSS 19 2.4 VOP 25 1.2 VON 30.74 1.2 CMC 35 1.2 VBN 38 1.2] {
        set x [expr {$mid + $x}]
        pin $name metal3 [expr {$x - $width / 2}] 0 [expr {$x + $width / 2}] 1.5
    }
    foreach {pad trunk y} {-47.5 -6.65 3.5 -44.5 6.65 4.5 25 -30.74 5.5} {
        via2 [expr {$mid + $pad}] $y
        via2 [expr {$mid + $trunk}] $y
        rect metal2 [expr {$mid + min($pad, $trunk) - 0.2}] [expr {$y - 0.25}] [expr {$mid + max($pad, $trunk) + 0.2}] [expr {$y + 0.25}]
        rect metal3 [expr {$mid + $pad - 0.6}] 0 [expr {$mid + $pad + 0.6}] [expr {$y + 0.3}]
    }
}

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
    set load_x 78.5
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

    # mirror loads, gates at the bottom, sources up to the lag band's tap
    set load_l 1.5
    set stripe [expr {$load_l / 2 + 0.145}]
    foreach slot {0 1 2 3} role {dummy lds ldr dummy} {
        set x [expr {$load_x + 3 * $slot}]
        if {$role eq "dummy"} {
            device load_dummy$slot sky130_fd_pr__pfet_01v8_lvt $x 15.8025 w 5 l $load_l nf 1 guard 0 topc 0 botc 1 \
                viagate 0 viasrc 0 viadrn 0
            rect li [expr {$x - $stripe - 0.085}] 12.9 [expr {$x + $stripe + 0.085}] 19.2
            continue
        }
        device xm_$role sky130_fd_pr__pfet_01v8_lvt $x 15.8025 w 5 l $load_l nf 1 guard 0 topc 0 botc 1
        rect metal1 [expr {$x - $stripe - 0.115}] 18.4 [expr {$x - $stripe + 0.115}] 19.35
    }
    set lds [expr {$load_x + 3}]
    set ldr [expr {$load_x + 6}]
    rect metal1 [expr {$lds - $load_l / 2 + 0.02}] 12.965 [expr {$ldr + $load_l / 2 - 0.02}] 13.195
    rect metal1 [expr {$lds + $stripe - 0.115}] 12.965 [expr {$lds + $stripe + 0.115}] 13.4
    via1 $lds 13.08
    via1 [expr {$ldr + $stripe}] 14.0
    rect nwell [expr {$load_x - 1.7}] 12.4 [expr {$load_x + 10.7}] 18.9

    # drains and sources of the pair
    rect metal2 [expr {$tail_x - 0.16}] 5.84 [expr {$ea_x + 9.32}] 6.16
    rect metal2 [expr {$ea_x - 7.03}] 11.84 [expr {$lds + 0.16}] 12.16
    rect metal2 [expr {$lds - 0.16}] 11.84 [expr {$lds + 0.16}] 13.24
    rect metal2 [expr {$drnr_x - 0.16}] 8.84 [expr {$rz_x + 0.16}] 9.16
    rect metal2 [expr {$ldr + $stripe - 0.16}] 8.84 [expr {$ldr + $stripe + 0.16}] 14.16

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

    # lag capacitor: eight rows of 30 fingers under, beside and above the MIM capacitors
    # Source and drain stripes run down into the tap strip below their row; the
    # gate bars run right to the lag bus.
    set rows 8
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$lag_y + $row * 11.6}]
        device xm_lag$row sky130_fd_pr__pfet_01v8_lvt 66.495 [expr {$y + 0.0975}] w 10 l 4 nf 30 guard 0 topc 1 botc 0
        for {set stripe 0} {$stripe <= 30} {incr stripe} {
            set x [expr {2.145 + $stripe * 4.29}]
            rect metal1 [expr {$x - 0.115}] [expr {$y - 5.7}] [expr {$x + 0.115}] [expr {$y - 4.9}]
        }
        rect metal1 2.31 [expr {$y + 5.205}] [expr {$bus + 0.16}] [expr {$y + 5.435}]
        via1 $bus [expr {$y + 5.32}]
    }

    # the last 10 fingers in the free corner of the amplifier band
    # This row is flipped, with its gate bar at the bottom and its stripes up
    # into the first tap strip, which is its only tap.
    set y [expr {$lag_y - 11.6}]
    device xm_lag$rows sky130_fd_pr__pfet_01v8_lvt [expr {$band_x + 21.45}] [expr {$y - 0.0975}] w 10 l 4 nf 10 guard 0 topc 0 botc 1
    for {set stripe 0} {$stripe <= 10} {incr stripe} {
        set x [expr {$band_x + $stripe * 4.29}]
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
}

# core

# Port pads of each subcell on its bottom edge: net in the core, and the pad's x range.
set ::pads(furdrv_trim) {
    TRIM5 1.48 2.68  TRIM4 17.08 18.28  TRIM3 32.68 33.88  TRIM2 48.28 49.48  TRIM1 63.88 65.08
    TRIM0 79.48 80.68  VDD 94.98 97.38  VSS 110.58 112.98  VBP 133.28 134.48  VCP 135.28 136.48
    FOLDP 145.88 147.08  FOLDN 148.88 150.08
}
set ::pads(furdrv_ota) {
    FOLDP 2.24 3.44  FOLDN 5.24 6.44  VBP 10.74 11.94  VCP 27.14 28.34  VIP 48.14 49.34  VIN 51.34 52.54
    VCN 59.56 60.76  VDD 63.14 65.54  VSS 68.14 70.54  VOP 74.74 75.94  VON 80.48 81.68  CMCX 84.74 85.94
    VBN 87.74 88.94
}
set ::pads(furdrv_cmfb) {
    VOP 19.395 20.595  VON 30.545 31.745  CMCY 35.700 36.900  VBN 47.255 48.455  VOCM 61.475 62.675
    VDD 97.800 100.200  VSS 102.000 104.400
}

# Channel below the subcells: one metal2 track a net, metal3 drops from the pads. Nets whose
# spans do not overlap share a track. The core's ports are the drops, carried to the bottom edge.
set ::tracks {
    FOLDP -2.5 -1.5  VOP -2.5 -1.5
    FOLDN -4.5 -3.5  VON -4.5 -3.5
    VBP -6.5 -5.5  VBN -6.5 -5.5
    VCP -8.5 -7.5
    VDD -12.5 -9.5
    VSS -16.5 -13.5
}
set ::ports {VDD VSS VIP VIN VOP VON VOCM VBN VCN VBP VCP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMCY CMCX}
set ::channel_bottom -19.0
set ::cell_gap 4.0

proc draw_furdrv_core {} {
    # subcells, each in its own cell
    set left 0.0
    foreach cell {furdrv_trim furdrv_ota furdrv_cmfb} {
        load $cell -silent
        box 0 0 0 0
        draw_$cell
        select top cell
        set bounds [box values]
        set offset($cell) [expr {$left - [lindex $bounds 0] * 0.005}]
        set left [expr {$left + ([lindex $bounds 2] - [lindex $bounds 0]) * 0.005 + $::cell_gap}]
    }

    load furdrv_core -silent
    box 0 0 0 0
    foreach cell {furdrv_trim furdrv_ota furdrv_cmfb} {
        box position [um $offset($cell)] 0um
        getcell $cell
    }
    select clear

    # spans of the nets that have a track
    foreach cell {furdrv_trim furdrv_ota furdrv_cmfb} {
        foreach {net x1 x2} $::pads($cell) {
            set x1 [expr {$x1 + $offset($cell)}]
            set x2 [expr {$x2 + $offset($cell)}]
            lappend drops($net) [list $x1 $x2]
        }
    }
    foreach {net y1 y2} $::tracks {
        set xs {}
        foreach drop $drops($net) { lappend xs {*}$drop }
        set xs [lsort -real $xs]
        rect metal2 [lindex $xs 0] $y1 [lindex $xs end] $y2
        set track($net) [list $y1 $y2]
    }

    # drops: to the track, or to the bottom edge where the net is a port
    set ::labels 1
    foreach net [array names drops] {
        set port [expr {[lsearch -exact $::ports $net] >= 0}]
        set first 1
        foreach drop $drops($net) {
            lassign $drop x1 x2
            set bottom [expr {[info exists track($net)] ? [lindex $track($net) 0] : $::channel_bottom}]
            if {$port && $first} { set bottom $::channel_bottom }
            rect metal3 $x1 $bottom $x2 0.5
            if {[info exists track($net)]} {
                lassign $track($net) y1 y2
                set middle [expr {($x1 + $x2) / 2.0}]
                for {set y [expr {$y1 + 0.5}]} {$y < $y2} {set y [expr {$y + 1.0}]} {
                    via2 [expr {$middle - 0.3}] $y
                    via2 [expr {$middle + 0.3}] $y
                }
            }
            if {$port && $first} {
                pin $net metal3 $x1 $::channel_bottom $x2 [expr {$::channel_bottom + 1.0}]
            }
            set first 0
        }
    }
}

set top furdrv_core
if {[info exists ::env(CELL)] && $::env(CELL) ne ""} { set top $::env(CELL) }
set ::labels [expr {$top ne "furdrv_core"}]

if {[llength [info procs draw_$top]] == 0} {
    puts stderr "no cell named $top in this script"
    quit -noprompt
}
load $top -silent
box 0 0 0 0
draw_$top
select top cell
file mkdir build/gds
gds write build/gds/$top.gds
quit -noprompt
