# furdrv_fbnet: R_IN and R_F of both sides in one common-centroid array, C_F beside it
source [file join [file dirname [info script]] primitives.tcl]

# p-tap strip contacted to li only, so that metal1 can cross it
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

proc draw_furdrv_fbnet {} {
    set axis 73.76
    set array_y 28.965
    set pitch 6.21
    set head_top [expr {$array_y + 23.415}]
    set head_bottom [expr {$array_y - 23.415}]
    # the ring keeps 0.5 um from the array's resistor implant, which ends 31.01 um either side
    # of the axis and 23.675 um above and below the array's centre
    set ring 31.51
    set plate 34.9
    set height 59.53

    # Ten units in one generated array, 0 and 9 being dummies. Order D B C A A C B D
    # between them, with A, B = R_IN, R_F of the INP side and C, D = those of the
    # INN side. Every unit has its outer net at the top head and its mid node at the
    # bottom head, so the summing nodes stay in the top wiring.
    device xr_array sky130_fd_pr__res_high_po_5p73 $axis $array_y w 5.73 l 42.79 nx 10 guard 0
    set top_net {VSS VIP VOP VIP INP VIN INN VIN VON VSS}

    # top tracks, one level a net, in metal2 but for the summing nodes' shared level in metal3
    set level {INP 54.33 INN 55.33 VOP 56.33 VON 57.33 VIN 58.33 VIP 58.33}
    set reach {INP 33.0 INN -33.0 VOP 34.25 VON -34.25}
    for {set unit 1} {$unit <= 8} {incr unit} {
        set x [expr {$axis + ($unit - 4.5) * $pitch}]
        set net [lindex $top_net $unit]
        set y [dict get $level $net]
        rect metal1 [expr {$x - 0.15}] [expr {$head_top - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.16}]
        via1 $x $y
        if {$net eq "VIN" || $net eq "VIP"} {
            via2 $x $y
            continue
        }
        set end [expr {$axis + [dict get $reach $net]}]
        rect metal2 [expr {min($x, $end) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $end) + 0.2}] [expr {$y + 0.2}]
    }

    # mid nodes, A head to head, C, B and D on nested metal2 tracks below
    set x4 [expr {$axis - 0.5 * $pitch}]
    rect metal1 $x4 $head_bottom [expr {$x4 + $pitch}] [expr {$head_bottom + 0.75}]
    foreach inner {3 2 1} y {3.6 2.6 1.6} {
        foreach unit [list $inner [expr {9 - $inner}]] {
            set x [expr {$axis + ($unit - 4.5) * $pitch}]
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$head_bottom + 0.5}]
            via1 $x $y
        }
        set half [expr {(4.5 - $inner) * $pitch + 0.2}]
        rect metal2 [expr {$axis - $half}] [expr {$y - 0.2}] [expr {$axis + $half}] [expr {$y + 0.2}]
    }

    # substrate ring, full taps at the sides and li strips under the stubs
    foreach side {-1 1} {
        set x1 [expr {$axis + $side * $ring}]
        set x2 [expr {$axis + $side * ($ring + 0.5)}]
        tap p [expr {min($x1, $x2)}] [expr {$array_y - 24.585}] [expr {max($x1, $x2)}] [expr {$array_y + 24.585}]
    }
    foreach y1 [list [expr {$array_y + 24.175}] [expr {$array_y - 24.585}]] {
        tie [expr {$axis - $ring - 0.5}] $y1 [expr {$axis + $ring + 0.5}] [expr {$y1 + 0.41}]
    }

    # dummies, both heads onto the side taps
    foreach side {-1 1} {
        set inner [expr {$axis + $side * 27.4}]
        set outer [expr {$axis + $side * ($ring + 0.3)}]
        foreach y [list [expr {$head_top - 1.0}] [expr {$head_bottom + 1.0}]] {
            rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.8}] [expr {max($inner, $outer)}] [expr {$y + 0.8}]
        }
    }

    # C_F mirrored, the INN side's on the left, bottom plates outside
    # The generator refuses sides above 30 um, so its limits are raised for the 37 um
    # capacitors. Both DRC decks accept them.
    set half_width 19.43
    foreach side {-1 1} name {n p} {
        device xc_f$name sky130_fd_pr__cap_mim_m3_1 [expr {$axis + $side * ($plate + $half_width)}] [expr {$height - 18.7}] \
            w 37 l 37 wmax 40 lmax 40
        if {$side < 0} {
            select cell xc_f$name
            sideways
            select clear
        }
    }

    # summing nodes from the pins out to the top plates
    foreach side {-1 1} net {VIP VIN} {
        set inner [expr {$axis + $side * 0.4}]
        set outer [expr {$axis + $side * 33.2}]
        rect metal3 [expr {min($inner, $outer)}] 58.03 [expr {max($inner, $outer)}] 58.63
        via3 [expr {$axis + $side * 33.0}] 58.33
        set strap [expr {$axis + $side * 35.6}]
        rect metal4 [expr {min($outer, $strap) - 0.2}] 58.03 [expr {max($outer, $strap) + 0.2}] 58.63
        set x1 [expr {$axis + $side * 0.4}]
        set x2 [expr {$axis + $side * 1.6}]
        pin $net metal3 [expr {min($x1, $x2)}] 58.03 [expr {max($x1, $x2)}] $height analog inout
    }

    # outputs, the tracks onto tabs of the bottom plates and the pins on the outer edges
    foreach side {-1 1} net {VON VOP} y {57.33 56.33} {
        set x [expr {$axis + $side * 34.25}]
        set edge [expr {$axis + $side * $plate}]
        set tab [expr {$axis + $side * 33.9}]
        rect metal3 [expr {min($edge, $tab)}] [expr {$y - 0.3}] [expr {max($edge, $tab)}] [expr {$y + 0.3}]
        via2 $x $y
        set x1 [expr {$axis + $side * ($axis - 0.25)}]
        set x2 [expr {$axis + $side * ($axis - 1.45)}]
        pin $net metal3 [expr {min($x1, $x2)}] [expr {$height - 1.5}] [expr {max($x1, $x2)}] $height analog inout
    }

    # inputs down outside the ring
    foreach side {-1 1} net {INN INP} top {55.53 54.53} {
        set x [expr {$axis + $side * 32.8}]
        rect metal2 [expr {$x - 0.2}] 0.55 [expr {$x + 0.2}] $top
        via2 $x 0.75
        pin $net metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5 analog input
    }

    # VSS from the bottom strip
    set y [expr {$array_y - 24.38}]
    rect metal1 [expr {$axis - 1.0}] [expr {$y - 0.185}] [expr {$axis + 1.0}] [expr {$y + 0.185}]
    foreach dx {-0.7 0 0.7} {
        mcon [expr {$axis + $dx}] $y
        via1 [expr {$axis + $dx}] $y
        via2 [expr {$axis + $dx}] $y
    }
    rect metal3 [expr {$axis - 1.2}] 0 [expr {$axis + 1.2}] [expr {$y + 0.185}]
    pin VSS metal3 [expr {$axis - 1.2}] 0 [expr {$axis + 1.2}] 1.5 ground inout
}

main furdrv_fbnet
