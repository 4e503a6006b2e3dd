# furdrv: the macro, with the core above a row of the bias, the feedback network and the filter
source [file join [file dirname [info script]] primitives.tcl]

use furdrv_core.tcl
use furdrv_bias.tcl
use furdrv_fbnet.tcl
use furdrv_filter.tcl

# The leaves face the core across a channel of metal2 tracks, one a net, with metal3
# risers from the pins. Nets listed together share a track, because their spans don't
# meet. Nets that end on the left edge carry their track there to a metal3 pin.
set ::channel {
    {CMCY}
    {VOCM}
    {TRIM0} {TRIM1} {TRIM2} {TRIM3} {TRIM4} {TRIM5}
    {VBN}
    {VCN} {VBP} {VCP}
    {VDD}
    {VOP VON}
    {VIP VIN}
}
set ::track_pitch 2.0
set ::left_edge_pins {VOCM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS}

# macro pins: name, direction and use
set ::macro_pins {
    INP input analog  INN input analog  OUTP output analog  OUTN output analog
    VOCM input analog  IBIAS input analog
    TRIM5 input signal  TRIM4 input signal  TRIM3 input signal
    TRIM2 input signal  TRIM1 input signal  TRIM0 input signal
}

# the centre x of a placed cell's pin
proc pin_x {cell name} {
    lassign [lindex [pin_at $cell $name $::at($cell,x) $::at($cell,y)] 0] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc pin_box {cell name} {
    return [lrange [lindex [pin_at $cell $name $::at($cell,x) $::at($cell,y)] 0] 1 end]
}

# a metal3 riser from a pin to a track, with a via array where they meet
proc riser {box track_y track_half} {
    lassign $box x1 y1 x2 y2
    rect metal3 $x1 [expr {min($y1, $track_y - $track_half)}] $x2 [expr {max($y2, $track_y + $track_half)}]
    vias via2 $x1 [expr {$track_y - $track_half}] $x2 [expr {$track_y + $track_half}]
}

proc draw_furdrv {} {
    foreach cell {furdrv_core furdrv_bias furdrv_fbnet furdrv_filter} {
        set bounds($cell) [draw $cell]
    }
    foreach cell {furdrv_bias furdrv_fbnet furdrv_filter} {
        lassign $bounds($cell) x1 y1 x2 y2
        set width($cell) [expr {$x2 - $x1}]
        set height($cell) [expr {$y2 - $y1}]
    }

    # rows: the pins' band at the bottom, the leaves, the channel, the core
    set pin_band 6.0
    set leaf_bottom $pin_band
    set leaf_top [expr {$leaf_bottom + max($height(furdrv_bias), $height(furdrv_fbnet), $height(furdrv_filter))}]

    # leaves hang from the channel, so their risers are short
    set tracks [llength $::channel]
    set channel_bottom [expr {$leaf_top + 2.0}]
    set channel_top [expr {$channel_bottom + $tracks * $::track_pitch + 2.0}]

    # the core, its lower-left corner on the channel's top and 4 um in from the left edge
    lassign $bounds(furdrv_core) x1 y1 x2 y2
    set ::at(furdrv_core,x) [expr {4.0 - $x1}]
    set ::at(furdrv_core,y) [expr {$channel_top - $y1}]

    # The feedback network's axis sits under the pair's gates, so both summing nodes
    # run straight up; the bias sits left of it, the filter right.
    set axis [expr {([pin_x furdrv_core VIP] + [pin_x furdrv_core VIN]) / 2.0}]
    lassign $bounds(furdrv_fbnet) x1 y1 x2 y2
    set ::at(furdrv_fbnet,x) [expr {$axis - ($x1 + $x2) / 2.0}]
    set ::at(furdrv_fbnet,y) [expr {$leaf_top - $y2}]
    lassign $bounds(furdrv_bias) x1 y1 x2 y2
    set ::at(furdrv_bias,x) [expr {$::at(furdrv_fbnet,x) + [lindex $bounds(furdrv_fbnet) 0] - 6.0 - $x2}]
    set ::at(furdrv_bias,y) [expr {$leaf_top - $y2}]
    lassign $bounds(furdrv_filter) x1 y1 x2 y2
    set ::at(furdrv_filter,x) [expr {$::at(furdrv_fbnet,x) + [lindex $bounds(furdrv_fbnet) 2] + 6.0 - $x1}]
    set ::at(furdrv_filter,y) [expr {$leaf_top - $y2}]
    foreach cell {furdrv_core furdrv_bias furdrv_fbnet furdrv_filter} {
        place $cell $::at($cell,x) $::at($cell,y)
    }

    # pins of each net: those on the core face down, those on the leaves face up
    set ends(CMCY) {{furdrv_core CMCY} {furdrv_core CMCX}}
    foreach net {VOCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5} { set ends($net) [list [list furdrv_core $net]] }
    set ends(VBN) {{furdrv_core VBN} {furdrv_bias IBIAS}}
    foreach net {VCN VBP VCP} { set ends($net) [list [list furdrv_core $net] [list furdrv_bias $net]] }
    set ends(VDD) {{furdrv_bias VDD}}
    foreach net {VOP VON} { set ends($net) [list [list furdrv_core $net] [list furdrv_fbnet $net] [list furdrv_filter $net]] }
    foreach net {VIP VIN} { set ends($net) [list [list furdrv_core $net] [list furdrv_fbnet $net]] }

    # tracks, the first nearest the core
    set y [expr {$channel_top - 2.0 - $::track_pitch / 2.0}]
    foreach group $::channel {
        foreach net $group {
            set xs {}
            foreach end $ends($net) {
                lassign [pin_box {*}$end] x1 y1 x2 y2
                riser [list $x1 $y1 $x2 $y2] $y 0.5
                lappend xs $x1 $x2
            }
            if {$net in $::left_edge_pins || $net eq "VBN"} { lappend xs 0 }
            set xs [lsort -real $xs]
            rect metal2 [lindex $xs 0] [expr {$y - 0.5}] [lindex $xs end] [expr {$y + 0.5}]
            set track($net) $y
        }
        set y [expr {$y - $::track_pitch}]
    }

    # left-edge pins at the tracks' ends
    foreach net $::left_edge_pins {
        set source [expr {$net eq "IBIAS" ? "VBN" : $net}]
        set y $track($source)
        vias via2 0 [expr {$y - 0.5}] 1.2 [expr {$y + 0.5}]
        pin $net metal3 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}] {*}[macro_pin $net]
    }

    # bottom-edge pins straight down from the leaves
    foreach {cell net} {furdrv_fbnet INP furdrv_fbnet INN furdrv_filter OUTP furdrv_filter OUTN} {
        lassign [pin_box $cell $net] x1 y1 x2 y2
        rect metal3 $x1 0 $x2 $y1
        pin $net metal3 $x1 0 $x2 1.2 {*}[macro_pin $net]
    }

    supplies
}

proc macro_pin {net} {
    set entry [lsearch -exact $::macro_pins $net]
    return [list [lindex $::macro_pins [expr {$entry + 2}]] [lindex $::macro_pins [expr {$entry + 1}]]]
}

# supply straps: placeholder until the core's supply pins are final
proc supplies {} {
}

proc views_furdrv {} {
    file mkdir build/lef
    lef write build/lef/furdrv.lef -hide
}

main furdrv
