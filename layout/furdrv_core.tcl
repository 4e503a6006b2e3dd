# furdrv_core: OTA, CMFB and trim DAC side by side over one routing channel
source [file join [file dirname [info script]] primitives.tcl]

use furdrv_trim.tcl
use furdrv_ota.tcl
use furdrv_cmfb.tcl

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
        lassign [draw $cell] x1 y1 x2 y2
        set offset($cell) [expr {$left - $x1}]
        set left [expr {$left + $x2 - $x1 + $::cell_gap}]
    }
    foreach cell {furdrv_trim furdrv_ota furdrv_cmfb} {
        place $cell $offset($cell) 0
    }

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

main furdrv_core
