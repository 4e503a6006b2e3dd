# furdrv_trim: the 6-bit PMOS trim DAC with its dummy ring, drawn with the kit's device generators
source [file join [file dirname [info script]] primitives.tcl]

proc draw_furdrv_trim {} {
    set pitch 15.6
    set row_pitch 2.8
    set left 1.08
    set bottom 15.0
    set ring_left [expr {$left - 0.9}]
    set ring_right [expr {$left + 9 * $pitch + 16.34}]
    set ring_bottom [expr {$bottom - 1.605}]
    set ring_top [expr {$bottom + 9 * $row_pitch + 1.605}]
    # The NMOS gate contacts fall on enable_row and the PMOS ones on gate_row.
    set nmos_row 3.705
    set pmos_row 4.8
    set enable_row 4.245
    set gate_row 4.98
    set enable 88.0
    set vbt [expr {$left + 8 * $pitch + 8.0}]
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
    # Dummies get li-only contacts, so that the VBT and VCP bars can pass over them.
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

    # VBT and VCP bars
    for {set row 1} {$row < 9} {incr row} {
        set y [expr {$bottom + $row * $row_pitch}]
        rect metal1 [expr {$left + $pitch + 0.49}] [expr {$y - 0.685}] [expr {$left + 8 * $pitch + 13.05}] [expr {$y - 0.455}]
        rect metal1 [expr {$left + $pitch + 0.49}] [expr {$y + 0.455}] [expr {$left + 8 * $pitch + 14.95}] [expr {$y + 0.685}]
        via1 $vbt [expr {$y - 0.57}]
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

    # NAND gates and steering pair of each bit, below its trunk
    # Every PMOS box stands on pmos_row, so the gate bars line up at any width.
    # A gate has its ENA pair on the left and its input pair 1 um to the right. The inner
    # stripes carry VDD and the stack node, so the output is both outer PMOS stripes, joined
    # over the top, and the right NMOS stripe.
    foreach bit {5 4 3 2 1 0} width {4 2 1 0.5 0.42 0.42} {
        set x [expr {$left + (5 - $bit) * $pitch}]
        set trunk [expr {$x + 6.5}]
        set first [expr {$x + 1.35}]
        set second [expr {$x + 3.35}]
        set pos [expr {$x + 5.5}]
        set neg [expr {$x + 7.5}]
        foreach stage {1 2} at [list $first $second] {
            set input [expr {$at + 1.0}]
            set out [expr {$input + 0.22}]
            device mep${bit}_$stage sky130_fd_pr__pfet_01v8 $at [expr {$pmos_row + 0.825}] \
                w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1 viagate 0
            device mip${bit}_$stage sky130_fd_pr__pfet_01v8 $input [expr {$pmos_row + 0.825}] \
                w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1 viagate 0
            device men${bit}_$stage sky130_fd_pr__nfet_01v8 $at $nmos_row \
                w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
            device min${bit}_$stage sky130_fd_pr__nfet_01v8 $input $nmos_row \
                w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0

            # gates joined in li, with the ENA NMOS contact on the bus
            foreach gate [list $at $input] {
                rect li [expr {$gate - 0.085}] [expr {$enable_row - 0.085}] [expr {$gate + 0.085}] [expr {$gate_row + 0.085}]
            }
            mcon $input $gate_row

            # stack node, VDD and VSS
            rect li [expr {$at + 0.3}] [expr {$nmos_row - 0.595}] [expr {$at + 0.7}] [expr {$nmos_row + 0.285}]
            rect li [expr {$at + 0.3}] [expr {$pmos_row + 0.48}] [expr {$at + 0.7}] [expr {$pmos_row + 1.36}]
            rect li [expr {$at + 0.415}] [expr {$pmos_row + 1.36}] [expr {$at + 0.585}] 11.3
            rect metal1 [expr {$at - 0.335}] 2.7 [expr {$at - 0.105}] [expr {$nmos_row - 0.575}]

            # output
            foreach stripe [list [expr {$at - 0.22}] $out] {
                rect metal1 [expr {$stripe - 0.115}] [expr {$pmos_row + 1.34}] [expr {$stripe + 0.115}] [expr {$pmos_row + 1.8}]
            }
            rect metal1 [expr {$at - 0.335}] [expr {$pmos_row + 1.5}] [expr {$out + 0.115}] [expr {$pmos_row + 1.8}]
            via1 $out [expr {$nmos_row - 0.155}]
            via1 $out [expr {$pmos_row + 0.92}]
            rect metal2 [expr {$out - 0.16}] [expr {$nmos_row - 0.315}] [expr {$out + 0.16}] [expr {$pmos_row + 1.08}]
        }
        device msp$bit sky130_fd_pr__pfet_01v8_lvt $pos [expr {$pmos_row + ($width + 0.81) / 2}] \
            w $width l 0.35 nf 1 guard 0 topc 0 botc 1
        device msn$bit sky130_fd_pr__pfet_01v8_lvt $neg [expr {$pmos_row + ($width + 0.81) / 2}] \
            w $width l 0.35 nf 1 guard 0 topc 0 botc 1

        # bitb to the second gate and the FOLDP switch, in metal1 under the second output
        rect metal2 [expr {$first + 1.06}] [expr {$gate_row - 0.16}] [expr {$first + 1.71}] [expr {$gate_row + 0.16}]
        via1 [expr {$first + 1.55}] $gate_row
        rect metal1 [expr {$first + 1.39}] [expr {$gate_row - 0.16}] $pos [expr {$gate_row + 0.16}]

        # bit to the FOLDN switch
        rect metal2 [expr {$second + 1.06}] [expr {$gate_row - 0.16}] $neg [expr {$gate_row + 0.16}]
        via1 $neg $gate_row

        # cascode node from the trunk, drains to the FOLDP and FOLDN buses
        rect metal1 [expr {$pos + 0.205}] [expr {$pmos_row + 0.55}] [expr {$neg - 0.205}] [expr {$pmos_row + 0.87}]
        via1 $trunk [expr {$pmos_row + 0.71}]
        rect metal2 [expr {$trunk - 0.2}] [expr {$pmos_row + 0.55}] [expr {$trunk + 0.2}] $top_track
        rect metal1 [expr {$pos - 0.435}] [expr {$pmos_row + 0.5}] [expr {$pos - 0.205}] 9.9
        via1 [expr {$neg + 0.32}] [expr {$pmos_row + 0.71}]
        via1 [expr {$neg + 0.32}] 10.45
        rect metal2 [expr {$neg + 0.16}] [expr {$pmos_row + 0.55}] [expr {$neg + 0.48}] 10.61

        # TRIM pad to the first gate
        set pad [expr {$x + 1.0}]
        pin TRIM$bit metal3 [expr {$pad - 0.6}] 0 [expr {$pad + 0.6}] 1.5
        via2 $pad 1.0
        rect metal2 [expr {$pad - 0.2}] 0.8 [expr {$pad + 0.2}] [expr {$gate_row + 0.16}]
        via1 $pad $gate_row
        rect metal1 $pad [expr {$gate_row - 0.145}] [expr {$first + 1.0}] [expr {$gate_row + 0.145}]
    }

    # ENA pad and bus
    # Metal3 and metal4 must stay clear above the pads from x = 38 to 125 um, where the
    # CMFB's pads come down over this cell in metal4, so the bus runs in metal1 under the gates.
    pin ENA metal3 [expr {$enable - 0.6}] 0 [expr {$enable + 0.6}] 1.5 signal input
    via2 $enable 1.0
    rect metal2 [expr {$enable - 0.2}] 0.8 [expr {$enable + 0.2}] [expr {$enable_row + 0.16}]
    via1 $enable $enable_row
    rect metal1 [expr {$left + 1.2}] [expr {$enable_row - 0.115}] $enable [expr {$enable_row + 0.115}]

    # logic taps, well and buses
    tap p [expr {$left + 0.3}] 2.45 [expr {$vss + 1.5}] 2.86
    tap n [expr {$left + 0.3}] 11.095 [expr {$vdd + 1.5}] 11.505
    rect nwell [expr {$left + 0.12}] 4.35 [expr {$vdd + 1.68}] 11.7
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
    foreach name {VBT VCP FOLDP FOLDN} x [list $vbt $vcp $foldp $foldn] \
            end [list [expr {$bottom + 8 * $row_pitch - 0.41}] [expr {$bottom + 8 * $row_pitch + 0.73}] 9.75 10.45] {
        pin $name metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5
        via2 $x 1.0
        rect metal2 [expr {$x - 0.2}] 0.8 [expr {$x + 0.2}] $end
    }
    via1 $foldp 9.75
    via1 $foldn 10.45
}

main furdrv_trim
