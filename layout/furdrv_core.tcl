# furdrv_core: the CMFB stacked over the trim DAC, the OTA beside them, one routing channel below
source [file join [file dirname [info script]] primitives.tcl]

use furdrv_trim.tcl
use furdrv_ota.tcl
use furdrv_cmfb.tcl

# Channel tracks in metal2, top first: net and the track's y range. The pairs run on
# adjacent tracks with a supply track on either side, so both halves see the same neighbours.
set ::tracks {
    VDD -2.0 -1.0
    VOP -3.5 -2.5
    VON -5.0 -4.0
    VSS -6.5 -5.5
    FOLDP -8.0 -7.0
    FOLDN -9.5 -8.5
    VDD -11.0 -10.0
    VBP -12.5 -11.5
    VCP -14.0 -13.0
    VBN -15.5 -14.5
    ENA -17.0 -16.0
}
set ::ports {VDD VSS VIP VIN VOP VON VOCM VBN VCN VBP VCP VBT ENA TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMCY CMCX}
set ::channel_bottom -18.5
set ::cell_gap 4.0

# Each subcell's pads: the pin's name in the cell and its net in the core. The first
# pad listed of a port's net carries the port.
set ::pads(furdrv_ota) {
    VBP VBP VOP VOP VCP VCP FOLDP FOLDP VIP VIP VIN VIN FOLDN FOLDN VCN VCN VON VON CMC CMCX VBN VBN ENA ENA
}
set ::pads(furdrv_trim) {
    TRIM5 TRIM5 TRIM4 TRIM4 TRIM3 TRIM3 TRIM2 TRIM2 TRIM1 TRIM1 TRIM0 TRIM0
    VDD VDD VSS VSS VBT VBT VCP VCP FOLDP FOLDP FOLDN FOLDN ENA ENA
}
set ::pads(furdrv_cmfb) {
    VOP VOP VON VON CMC CMCY VBN VBN VOCM VOCM VDD VDD VSS VSS ENA ENA
}

proc draw_furdrv_core {} {
    # trim DAC at the origin, the CMFB over it flush right, the OTA beside both
    lassign [draw furdrv_trim] x1 y1 x2 y2
    set dx(furdrv_trim) [expr {-$x1}]
    set dy(furdrv_trim) [expr {-$y1}]
    set right [expr {$x2 - $x1}]
    set top [expr {$y2 - $y1}]
    lassign [draw furdrv_cmfb] x1 y1 x2 y2
    set dx(furdrv_cmfb) [expr {$right - $x2}]
    set dy(furdrv_cmfb) [expr {$top + $::cell_gap - $y1}]
    lassign [draw furdrv_ota] x1 y1 x2 y2
    set dx(furdrv_ota) [expr {$right + $::cell_gap - $x1}]
    set dy(furdrv_ota) [expr {-$y1}]
    foreach cell {furdrv_trim furdrv_cmfb furdrv_ota} {
        place $cell $dx($cell) $dy($cell)
    }

    # pads in core coordinates
    set drops {}
    foreach cell {furdrv_ota furdrv_trim furdrv_cmfb} {
        foreach {name net} $::pads($cell) {
            lassign [lindex [pin_at $cell $name $dx($cell) $dy($cell)] 0] layer x1 y1 x2 y2
            lappend drops [list $cell $net $x1 $x2 $y1]
        }
    }

    # Track spans: each net's pads, with both halves of a pair given the same span. Every
    # track that passes under one of the OTA's output pads runs on under the other, so the
    # two output drops cross the same tracks.
    foreach drop $drops {
        lassign $drop cell net x1 x2
        if {![info exists span($net)]} { set span($net) [list $x1 $x2] }
        lassign $span($net) left right
        set span($net) [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
        if {$cell eq "furdrv_ota"} { set ota($net) [list $x1 $x2] }
    }
    foreach strap {VDD VSS} {
        lassign [lindex [pin_at furdrv_ota $strap $dx(furdrv_ota) $dy(furdrv_ota)] 0] layer x1 y1 x2 y2
        set supply($strap) [list $x1 $x2 $y2]
        lassign $span($strap) left right
        set span($strap) [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
    }
    foreach {positive negative} {VOP VON FOLDP FOLDN} {
        lassign $span($positive) a b
        lassign $span($negative) c d
        set span($positive) [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
        set span($negative) $span($positive)
    }
    set outer_left [lindex $ota(VOP) 0]
    set outer_right [lindex $ota(VON) 1]
    set shield_left [lindex $span(FOLDP) 0]
    foreach {net y1 y2} $::tracks {
        lassign $span($net) left right
        if {$net eq "VDD" && $y1 < -9} { set left $shield_left }
        if {$right > $outer_left && $left < $outer_right} { set right [expr {max($right, $outer_right)}] }
        rect metal2 $left $y1 $right $y2
        lappend track($net) [list $y1 $y2]
    }

    # supply straps: the OTA's metal4 down to the bottom edge, with stacks onto their tracks
    foreach net {VDD VSS} use {power ground} {
        lassign $supply($net) x1 x2 top
        foreach level $track($net) {
            lassign $level y1 y2
            rect metal3 [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] $y2
            vias via2 [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] $y2
            vias via3 [expr {$x1 + 0.2}] $y1 [expr {$x2 - 0.2}] $y2
        }
        pin $net metal4 $x1 $::channel_bottom $x2 $top $use inout
    }

    # drops: to the net's uppermost track, or to the bottom edge where the pad carries the port
    # The CMFB's pads come down over the trim DAC in metal4 and turn to metal3 below it.
    set ported {}
    foreach drop $drops {
        lassign $drop cell net x1 x2 pad_y
        set port [expr {$net in $::ports && $net ni $ported && $net ni {VDD VSS}}]
        if {$port} { lappend ported $net }
        set top 0.5
        if {$cell eq "furdrv_cmfb"} {
            set top -0.1
            set middle [expr {($x1 + $x2) / 2.0}]
            rect metal4 $x1 -0.9 $x2 [expr {$pad_y + 1.5}]
            foreach y [list -0.5 [expr {$pad_y + 0.75}]] {
                vias via3 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
            }
            rect metal3 $x1 -0.9 $x2 -0.1
        }
        if {$port} {
            rect metal3 $x1 $::channel_bottom $x2 $top
            pin $net metal3 $x1 $::channel_bottom $x2 [expr {$::channel_bottom + 1.0}]
        } else {
            lassign [lindex $track($net) 0] y1 y2
            rect metal3 $x1 $y1 $x2 $top
        }
        if {[info exists track($net)]} {
            lassign [lindex $track($net) 0] y1 y2
            vias via2 $x1 $y1 $x2 $y2
        }
    }
}

main furdrv_core
