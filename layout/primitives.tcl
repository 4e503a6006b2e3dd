# Drawing primitives shared by the cells' scripts, in um. A script sources this file,
# defines draw_CELL, and ends with `main CELL`.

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
proc via4 {x y} { square via4 $x $y 1.6 }

# via arrays filling a rectangle whose metals are drawn apart; pitch from the kit's spacing rules
proc vias {kind x1 y1 x2 y2} {
    array set rule {via1 {0.32 0.64 0.06} via2 {0.37 0.74 0.04} via3 {0.4 0.8 0.065} via4 {1.6 3.2 0.19}}
    lassign $rule($kind) size pitch margin
    set columns [expr {max(1, int(($x2 - $x1 - 2 * $margin - $size) / $pitch) + 1)}]
    set rows [expr {max(1, int(($y2 - $y1 - 2 * $margin - $size) / $pitch) + 1)}]
    set left [expr {($x1 + $x2 - ($columns - 1) * $pitch) / 2.0}]
    set bottom [expr {($y1 + $y2 - ($rows - 1) * $pitch) / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            $kind [expr {$left + $i * $pitch}] [expr {$bottom + $j * $pitch}]
        }
    }
    return [expr {$columns * $rows}]
}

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

# A port: metal, remembered in ::pins for the cell above, and labelled only in the
# cell that the run writes, so that a parent's ports alone name its nets.
proc pin {name layer x1 y1 x2 y2 {use signal} {class inout}} {
    rect $layer $x1 $y1 $x2 $y2
    dict lappend ::pins($::cell) $name [list $layer $x1 $y1 $x2 $y2]
    if {$::cell ne $::top} { return }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    port use $use
    port class $class
}

# the rectangles of a drawn cell's pin, moved by the offset at which it is placed
proc pin_at {cell name {dx 0} {dy 0}} {
    set shapes {}
    foreach shape [dict get $::pins($cell) $name] {
        lassign $shape layer x1 y1 x2 y2
        lappend shapes [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $shapes
}

# Draws a cell in its own Magic cell and returns its bounds in um; the cell being
# drawn before is made the edit cell again.
proc draw {cell} {
    set outer $::cell
    set ::cell $cell
    set ::pins($cell) {}
    load $cell -silent
    box 0 0 0 0
    draw_$cell
    select top cell
    set bounds {}
    foreach value [box values] { lappend bounds [expr {$value * 0.005}] }
    set ::bounds($cell) $bounds
    select clear
    set ::cell $outer
    if {$outer ne ""} {
        load $outer -silent
        box 0 0 0 0
    }
    return $bounds
}

# an instance of a drawn cell with its origin at x y; getcell puts the cell's lower-left corner
# at the box, so the box goes where that corner lands
proc place {cell x y} {
    lassign $::bounds($cell) left bottom
    box position [um [expr {$x + $left}]] [um [expr {$y + $bottom}]]
    getcell $cell
    select clear
}

proc use {script} {
    incr ::nested
    source [file join [file dirname [info script]] $script]
    incr ::nested -1
}

# Run as the script given to Magic: draw the cell (or $CELL, one of the cells the script
# knows), write its GDS and any other views that views_CELL writes. Sourced from another
# script: nothing.
proc main {cell} {
    if {$::nested} { return }
    set ::top $cell
    if {[info exists ::env(CELL)] && $::env(CELL) ne ""} { set ::top $::env(CELL) }
    if {[llength [info procs draw_$::top]] == 0} {
        puts stderr "no cell named $::top in this script"
        quit -noprompt
    }
    draw $::top
    load $::top -silent
    select top cell
    file mkdir build/gds
    gds write build/gds/$::top.gds
    if {[llength [info procs views_$::top]]} { views_$::top }
    quit -noprompt
}

if {![info exists ::nested]} {
    set ::nested 0
    set ::cell ""
    set ::top ""
}
