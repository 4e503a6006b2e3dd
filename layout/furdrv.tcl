# furdrv: the macro, with the core above the feedback network, the filter and the bias
source [file join [file dirname [info script]] primitives.tcl]

use furdrv_core.tcl
use furdrv_bias.tcl
use furdrv_fbnet.tcl
use furdrv_filter.tcl

# The feedback network and, under it, the filter are centred on the input pair's axis, so
# the summing nodes run straight up to the pair's gates and the outputs are mirror images.
# The bias hangs left of them. A channel of metal2 tracks, one a net, joins the cells below
# the core; nets listed together share a track, because their spans don't meet.
set ::channel {
    {VBT} {CMCY TRIM5} {VOCM VSS} {TRIM0 VON} {TRIM1 VOP} {TRIM2 VDD} {TRIM3 VCN} {TRIM4 VBP} {VBN} {VCP} {ENA}
}
set ::pitch 2.0
set ::edge_pins {VOCM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS ENA}

# Supply straps in metal4, 4 um wide: 27 mA at the kit's 6.8 mA/um against the core's
# 1.2 mA in track and its kick-back peaks, and room for a via3 array where they land.
set ::strap 4.0

# macro pins: name, use and class
set ::macro_pins {
    INP analog input  INN analog input  OUTP analog output  OUTN analog output
    VOCM analog input  IBIAS analog input  ENA signal input
    TRIM5 signal input  TRIM4 signal input  TRIM3 signal input
    TRIM2 signal input  TRIM1 signal input  TRIM0 signal input
    VDD power inout  VSS ground inout
}

proc macro_pin {net} {
    set entry [lsearch -exact $::macro_pins $net]
    return [lrange $::macro_pins [expr {$entry + 1}] [expr {$entry + 2}]]
}

# a placed cell's pin: its rectangle, and its centre in x
proc pin_box {cell name} {
    lassign [lindex [pin_at $cell $name $::at($cell,x) $::at($cell,y)] 0] layer x1 y1 x2 y2
    return [list $x1 $y1 $x2 $y2]
}
proc pin_x {cell name} {
    lassign [pin_box $cell $name] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# metal3 from a pin (or any box) to a metal2 run at y, with vias where they meet
proc riser {box y} {
    lassign $box x1 y1 x2 y2
    rect metal3 $x1 [expr {min($y1, $y - 0.5)}] $x2 [expr {max($y2, $y + 0.5)}]
    vias via2 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}

# a metal2 run at y from x1 to x2
proc run {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.5}] [expr {max($x1, $x2)}] [expr {$y + 0.5}]
}

# a strap's landing: metal2 at y, up through metal3 to the metal4 strap centred at x
proc landing {x y} {
    set half [expr {$::strap / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$y + 0.5}]
    rect metal3 [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$y + 0.5}]
    vias via2 [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$y + 0.5}]
    vias via3 [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$y + 0.5}]
}

proc draw_furdrv {} {
    foreach cell {furdrv_core furdrv_bias furdrv_fbnet furdrv_filter} {
        lassign [draw $cell] x1 y1 x2 y2
        set box($cell) [list $x1 $y1 $x2 $y2]
        set width($cell) [expr {$x2 - $x1}]
        set height($cell) [expr {$y2 - $y1}]
    }

    # rows, from the bottom: the pins' band, the filter, the gap, the feedback network, the channel, the core
    set band 4.0
    set gap 8.0
    set column_top [expr {$band + $height(furdrv_filter) + $gap + $height(furdrv_fbnet)}]
    set channel_bottom [expr {$column_top + 1.0}]
    set channel_top [expr {$channel_bottom + [llength $::channel] * $::pitch + 8.0}]

    # the core 6 um in from the left edge, whose pins its tracks reach
    lassign $box(furdrv_core) x1 y1 x2 y2
    set ::at(furdrv_core,x) [expr {6.0 - $x1}]
    set ::at(furdrv_core,y) [expr {$channel_top - $y1}]
    set axis [expr {([pin_x furdrv_core VIP] + [pin_x furdrv_core VIN]) / 2.0}]

    foreach {cell top} [list furdrv_fbnet $column_top furdrv_filter [expr {$band + $height(furdrv_filter)}]] {
        lassign $box($cell) x1 y1 x2 y2
        set ::at($cell,x) [expr {$axis - ($x1 + $x2) / 2.0}]
        set ::at($cell,y) [expr {$top - $y2}]
    }
    set column_left [expr {$axis - max($width(furdrv_fbnet), $width(furdrv_filter)) / 2.0}]
    set column_right [expr {2 * $axis - $column_left}]
    # The straps stand 9 um beside the column, so that the VDD landing clears the core's VBT riser
    # and both sides' risers see the same strap, and the bias 2 um left of the VDD strap, where its
    # VOCM riser clears the core's TRIM2.
    set vdd_x [expr {$column_left - 9.0 - $::strap / 2.0}]
    set vss_x [expr {$column_right + 9.0 + $::strap / 2.0}]
    lassign $box(furdrv_bias) x1 y1 x2 y2
    set ::at(furdrv_bias,x) [expr {$column_left - 11.0 - $::strap - $x2}]
    set ::at(furdrv_bias,y) [expr {$column_top - $y2}]
    foreach cell {furdrv_core furdrv_bias furdrv_fbnet furdrv_filter} {
        place $cell $::at($cell,x) $::at($cell,y)
    }

    # summing nodes: straight up from the network to the pair's gates
    foreach net {VIP VIN} {
        lassign [pin_box furdrv_core $net] x1 y1 x2 y2
        lassign [pin_box furdrv_fbnet $net] x3 y3 x4 y4
        rect metal3 [expr {min($x1, $x3)}] $y3 [expr {max($x2, $x4)}] $y2
    }

    # the channel's tracks, the first nearest the core
    set ends(CMCY) {{furdrv_core CMCY} {furdrv_core CMCX}}
    foreach net {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5} { set ends($net) [list [list furdrv_core $net]] }
    set ends(VBN) {{furdrv_core VBN} {furdrv_bias IBIAS}}
    foreach net {VOCM VCN VBP VCP VBT ENA} { set ends($net) [list [list furdrv_core $net] [list furdrv_bias $net]] }
    set ends(VDD) {{furdrv_bias VDD}}
    set ends(VSS) {{furdrv_bias VSS}}
    foreach net {VON VOP} { set ends($net) [list [list furdrv_core $net] [list furdrv_fbnet $net]] }
    set reach(VDD) $vdd_x
    set reach(VSS) $vss_x
    set reach(VON) [expr {$column_left - 2.0}]
    set reach(VOP) [expr {$column_right + 2.0}]

    # Nets that share a track must not meet along it, and no two nets' risers may meet.
    set risers {}
    set y [expr {$channel_top - 4.0 - $::pitch / 2.0}]
    foreach group $::channel {
        set taken {}
        foreach net $group {
            set xs {}
            foreach end $ends($net) {
                set pin [pin_box {*}$end]
                lassign $pin x1 y1 x2 y2
                set reach_y1 [expr {min($y1, $y - 0.5) - 0.3}]
                set reach_y2 [expr {max($y2, $y + 0.5) + 0.3}]
                foreach other $risers {
                    lassign $other other_net ox1 oy1 ox2 oy2
                    if {$other_net ne $net && $x1 - 0.3 < $ox2 && $ox1 < $x2 + 0.3 && $reach_y1 < $oy2 && $oy1 < $reach_y2} {
                        error "the risers of $other_net and $net meet"
                    }
                }
                lappend risers [list $net $x1 [expr {min($y1, $y - 0.5)}] $x2 [expr {max($y2, $y + 0.5)}]]
                riser $pin $y
                lappend xs $x1 $x2
            }
            if {[info exists reach($net)]} { lappend xs $reach($net) }
            if {$net in $::edge_pins || $net eq "VBN"} { lappend xs 0 }
            set xs [lsort -real $xs]
            set left [expr {[lindex $xs 0] - 1.0}]
            set right [expr {[lindex $xs end] + 1.0}]
            foreach span $taken {
                lassign $span other other_left other_right
                if {$left < $other_right && $other_left < $right} {
                    error "nets $other and $net share a track but their spans meet"
                }
            }
            lappend taken [list $net $left $right]
            run [lindex $xs 0] [lindex $xs end] $y
            set track($net) $y
        }
        set y [expr {$y - $::pitch}]
    }

    # pins on the left edge at their tracks' ends
    foreach net $::edge_pins {
        set y $track([expr {$net eq "IBIAS" ? "VBN" : $net}])
        riser [list 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]] $y
        pin $net metal3 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}] {*}[macro_pin $net]
    }

    # gap levels between the network and the filter, from the bottom: inputs, outputs, ground
    set filter_top [expr {$band + $height(furdrv_filter)}]
    set level_in [expr {$filter_top + 1.5}]
    set level_out [expr {$filter_top + 3.7}]
    set level_ground [expr {$filter_top + 5.9}]

    # outputs: beside the network down to the gap, and across to the filter
    foreach net {VON VOP} side {-1 1} {
        set x [expr {$axis + $side * ($axis - $column_left + 2.0)}]
        rect metal3 [expr {$x - 0.6}] [expr {$level_out - 0.5}] [expr {$x + 0.6}] [expr {$track($net) + 0.5}]
        vias via2 [expr {$x - 0.6}] [expr {$track($net) - 0.5}] [expr {$x + 0.6}] [expr {$track($net) + 0.5}]
        vias via2 [expr {$x - 0.6}] [expr {$level_out - 0.5}] [expr {$x + 0.6}] [expr {$level_out + 0.5}]
        set pin [pin_box furdrv_filter $net]
        riser $pin $level_out
        run $x [expr {$side < 0 ? [lindex $pin 2] : [lindex $pin 0]}] $level_out
    }

    # inputs: out from under the network, then past the filter to the bottom edge
    foreach net {INN INP} side {-1 1} {
        set x [expr {$axis + $side * ($axis - $column_left + 2.0)}]
        set pin [pin_box furdrv_fbnet $net]
        riser $pin $level_in
        run $x [expr {$side < 0 ? [lindex $pin 2] : [lindex $pin 0]}] $level_in
        rect metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] [expr {$level_in + 0.5}]
        vias via2 [expr {$x - 0.6}] [expr {$level_in - 0.5}] [expr {$x + 0.6}] [expr {$level_in + 0.5}]
        pin $net metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.2 {*}[macro_pin $net]
    }

    # filter outputs straight down
    foreach net {OUTN OUTP} {
        lassign [pin_box furdrv_filter $net] x1 y1 x2 y2
        rect metal3 $x1 0 $x2 $y1
        pin $net metal3 $x1 0 $x2 1.2 {*}[macro_pin $net]
    }

    # supplies: the core's straps jog out in the channel and run down beside the column
    set half [expr {$::strap / 2.0}]
    foreach net {VDD VSS} x [list $vdd_x $vss_x] {
        lassign [pin_box furdrv_core $net] x1 y1 x2 y2
        set jog [expr {$channel_top - 2.0}]
        rect metal4 $x1 [expr {$jog - $half}] $x2 $y2
        rect metal4 [expr {min($x1, $x - $half)}] [expr {$jog - $half}] [expr {max($x2, $x + $half)}] [expr {$jog + $half}]
        rect metal4 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$jog + $half}]
        landing $x $track($net)
        pin $net metal4 [expr {$x - $half}] 0 [expr {$x + $half}] 2.0 {*}[macro_pin $net]
    }

    # ground: the network's across the gap, the filter's along the bottom
    set pin [pin_box furdrv_fbnet VSS]
    riser $pin $level_ground
    run [lindex $pin 0] $vss_x $level_ground
    landing $vss_x $level_ground
    lassign [pin_box furdrv_filter VSS] x1 y1 x2 y2
    rect metal4 $x1 0 [expr {$vss_x + $half}] $y2
}

proc views_furdrv {} {
    file mkdir build/lef
    lef write build/lef/furdrv.lef -hide
}

main furdrv
