# furdrv_filter: R_FLT of both sides beside the checkerboard C_FLT array
source [file join [file dirname [info script]] primitives.tcl]

# net of channel k (0 below the first active row) in the left or right half
# The halves carry opposite nets, so that the cell is its own mirror image with P and N swapped.
proc channel_net {k side} {
    set even [expr {$k % 2 == 0}]
    if {$side < 0} { return [expr {$even ? "N" : "P"}] }
    return [expr {$even ? "P" : "N"}]
}

proc draw_furdrv_filter {} {
    set axis 61.54
    set col_pitch 25.27
    set row_pitch 23.81
    set dummy_y 16.0
    set rows 4
    set inner 51.6
    set outer 55.0
    set res_x 59.1
    set res_length 5.33

    # Plates 1.2 apart keep a capm edge 1.34 from the neighbour's plate (capm.11). Stubs and tracks
    # are narrow, because every fF between OUTP and OUTN counts twice in each side's C_FLT.

    # unit geometry about its centre, unflipped: top plate, bottom plate strip, near edge of a track
    set pad {-11.64 -10.91 10.18 10.91}
    set strip {11.535 12.015 11.245}
    set stub 2.0
    set half_track 0.25
    set near [expr {$row_pitch / 2.0 - $half_track}]

    # C_FLT: a dummy row, then four active rows whose top plates alternate as a checkerboard
    # The left half is flipped, so that each half is the other's mirror image.
    for {set row -1} {$row < $rows} {incr row} {
        set y [expr {$dummy_y + ($row + 1) * $row_pitch}]
        for {set col 0} {$col < 4} {incr col} {
            set side [expr {$col < 2 ? -1 : 1}]
            set x [expr {$axis + ($col - 1.5) * $col_pitch}]
            device c_${row}_$col sky130_fd_pr__cap_mim_m3_1 $x $y w 22.21 l 22.21
            if {$side < 0} {
                select cell c_${row}_$col
                sideways
                select clear
            }
            lassign $pad x1 y1 x2 y2
            set pad_left [expr {$x + ($side > 0 ? $x1 : -$x2)}]
            set pad_right [expr {$x + ($side > 0 ? $x2 : -$x1)}]
            lassign $strip s1 s2 strip_end
            set strip_left [expr {$x + ($side > 0 ? $s1 : -$s2)}]
            set strip_right [expr {$x + ($side > 0 ? $s2 : -$s1)}]

            # dummies: both plates down to the VSS band
            if {$row < 0} {
                rect metal4 $pad_left [expr {$y - $near}] $pad_right [expr {$y - 10.91}]
                rect metal4 $strip_left [expr {$y - $near}] $strip_right [expr {$y - $strip_end}]
                continue
            }

            # top plate to the channel of its own net, bottom plate to the other
            set top_net [expr {($row + $col) % 2 ? "N" : "P"}]
            set up [expr {[channel_net [expr {$row + 1}] $side] eq $top_net}]
            set direction [expr {$up ? 1 : -1}]
            set edges [lsort -real [list [expr {$y + 10.91 * $direction}] [expr {$y + $near * $direction}]]]
            set middle [expr {($pad_left + $pad_right) / 2.0}]
            rect metal4 [expr {$middle - $stub / 2.0}] [lindex $edges 0] [expr {$middle + $stub / 2.0}] [lindex $edges 1]
            set edges [lsort -real [list [expr {$y - $strip_end * $direction}] [expr {$y - $near * $direction}]]]
            rect metal4 $strip_left [lindex $edges 0] $strip_right [lindex $edges 1]
        }
    }

    # channel tracks, each half to its own spine: P inside on the left, outside on the right
    set first_y [expr {$dummy_y + $row_pitch}]
    for {set k 0} {$k <= $rows} {incr k} {
        set y1 [expr {$first_y + ($k - 0.5) * $row_pitch - $half_track}]
        set y2 [expr {$y1 + 2 * $half_track}]
        foreach side {-1 1} {
            set net [channel_net $k $side]
            set spine [expr {($net eq "P") == ($side < 0) ? $inner : $outer}]
            set x1 [expr {$axis + 0.15 * $side}]
            set x2 [expr {$axis + ($spine + 0.6) * $side}]
            rect metal4 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
            set x [expr {$axis + $spine * $side}]
            vias via3 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2
            lappend reach($net,$side) $y1 $y2
        }
    }

    # cross-overs in metal5 over the array, where the top plates shield them from the substrate
    foreach net {P N} row {1 2} {
        set y [expr {$first_y + $row * $row_pitch}]
        set ends {}
        foreach side {-1 1} {
            set spine [expr {($net eq "P") == ($side < 0) ? $inner : $outer}]
            set x [expr {$axis + $spine * $side}]
            rect metal4 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            vias via3 [expr {$x - 0.6}] [expr {$y - 1.0}] [expr {$x + 0.6}] [expr {$y + 1.0}]
            via4 $x $y
            lappend ends $x
            lappend reach($net,$side) [expr {$y - 1.0}] [expr {$y + 1.0}]
        }
        rect metal5 [expr {[lindex $ends 0] - 1.0}] [expr {$y - 1.0}] [expr {[lindex $ends 1] + 1.0}] [expr {$y + 1.0}]
    }
    set top [expr {$first_y + ($rows - 0.5) * $row_pitch + $half_track + 1.5}]

    # spines in metal3; the outer ones run down to the output pins
    foreach net {P N} {
        foreach side {-1 1} {
            set outside [expr {($net eq "P") != ($side < 0)}]
            set x [expr {$axis + ($outside ? $outer : $inner) * $side}]
            set ys [lsort -real $reach($net,$side)]
            set y1 [expr {$outside ? 0 : [lindex $ys 0]}]
            rect metal3 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] [lindex $ys end]
        }
    }

    # VSS band under the dummy row, out to the resistors' rings
    set band_low 2.0
    set band_high [expr {$dummy_y - $near}]
    rect metal4 [expr {$axis - $res_x - 1.2}] $band_low [expr {$axis + $res_x + 1.2}] $band_high

    # R_FLT, OUT end at the bottom, mirrored about the axis
    # Each head contact sits 0.9975 beyond the body.
    set ring_bottom 2.3
    set res_y [expr {$ring_bottom + 0.8 + 2.56 + $res_length / 2.0}]
    set head [expr {$res_length / 2.0 + 0.9975}]
    foreach side {-1 1} name {n p} {
        set x [expr {$axis + $res_x * $side}]
        device xr_flt$name sky130_fd_pr__res_high_po_2p85 $x $res_y w 2.85 l $res_length guard 0

        # OUT end across to the outer spine
        set y [expr {$res_y - $head}]
        vias via1 [expr {$x - 1.2}] [expr {$y - 0.8}] [expr {$x + 1.2}] [expr {$y + 0.8}]
        rect metal2 [expr {$x - 1.2}] [expr {$y - 0.8}] [expr {$x + 1.2}] [expr {$y + 0.8}]
        set spine [expr {$axis + $outer * $side}]
        rect metal2 [expr {min($x, $spine) - 0.6}] [expr {$y - 0.4}] [expr {max($x, $spine) + 0.6}] [expr {$y + 0.4}]
        vias via2 [expr {$spine - 0.6}] [expr {$y - 0.4}] [expr {$spine + 0.6}] [expr {$y + 0.4}]

        # IN end up to its pin
        set y [expr {$res_y + $head}]
        vias via1 [expr {$x - 1.2}] [expr {$y - 0.8}] [expr {$x + 1.2}] [expr {$y + 0.8}]
        rect metal2 [expr {$x - 1.2}] [expr {$y - 0.8}] [expr {$x + 1.2}] [expr {$y + 0.8}]
        vias via2 [expr {$x - 0.6}] [expr {$y - 0.8}] [expr {$x + 0.6}] [expr {$y + 0.8}]
        rect metal3 [expr {$x - 0.6}] [expr {$y - 0.8}] [expr {$x + 0.6}] $top

        # substrate ring, its bottom strip up to the VSS band
        set low [expr {$res_y - $res_length / 2.0 - 2.56}]
        set high [expr {$res_y + $res_length / 2.0 + 2.56}]
        tap p [expr {$x - 2.315}] $ring_bottom [expr {$x + 2.315}] $low
        tap p [expr {$x - 2.315}] $high [expr {$x + 2.315}] [expr {$high + 0.41}]
        tap p [expr {$x - 2.315}] $ring_bottom [expr {$x - 1.905}] [expr {$high + 0.41}]
        tap p [expr {$x + 1.905}] $ring_bottom [expr {$x + 2.315}] [expr {$high + 0.41}]
        set y [expr {$ring_bottom + 0.4}]
        via1 $x $y
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
        via2 $x $y
        rect metal3 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
        via3 $x $y
    }

    # pins
    foreach name {VON VOP} side {-1 1} {
        set x [expr {$axis + $res_x * $side}]
        pin $name metal3 [expr {$x - 0.6}] [expr {$top - 1.5}] [expr {$x + 0.6}] $top analog input
    }
    foreach name {OUTN OUTP} side {-1 1} {
        set x [expr {$axis + $outer * $side}]
        pin $name metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5 analog output
    }
    pin VSS metal4 [expr {$axis - 1.5}] 0 [expr {$axis + 1.5}] $band_low ground inout
}

main furdrv_filter
