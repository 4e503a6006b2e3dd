# furdrv_ota: folded-cascode OTA with class-A output stages and their compensation
source [file join [file dirname [info script]] primitives.tcl]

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

    # n-tap ring on tail, and a p-tap guard ring outside the well
    set pair_top [expr {$pair_y + $row_pitch + $pair_w}]
    set ring [expr {$reach + 0.9}]
    tap n [expr {$mid - $ring}] [expr {$pair_y - 0.81}] [expr {$mid + $ring}] [expr {$pair_y - 0.4}]
    tap n [expr {$mid - $ring}] [expr {$pair_top + 0.4}] [expr {$mid + $ring}] [expr {$pair_top + 0.81}]
    foreach side {-1 1} {
        set x [expr {$mid + $ring * $side}]
        tap n [expr {min($x, $x - 0.41 * $side)}] [expr {$pair_y - 0.81}] [expr {max($x, $x - 0.41 * $side)}] [expr {$pair_top + 0.81}]
    }
    rect nwell [expr {$mid - $ring - 0.18}] [expr {$pair_y - 0.99}] [expr {$mid + $ring + 0.18}] [expr {$pair_top + 0.99}]
    set guard [expr {$ring + 0.6}]
    tap p [expr {$mid - $guard - 0.41}] [expr {$pair_y - 1.96}] [expr {$mid + $guard + 0.41}] [expr {$pair_y - 1.55}]
    tap p [expr {$mid - $guard - 0.41}] [expr {$n1 - 0.81}] [expr {$mid + $guard + 0.41}] [expr {$n1 - 0.4}]
    foreach side {-1 1} {
        set x [expr {$mid + $guard * $side}]
        tap p [expr {min($x, $x + 0.41 * $side)}] [expr {$pair_y - 1.96}] [expr {max($x, $x + 0.41 * $side)}] [expr {$n1 - 0.4}]
    }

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

    # unit rows in ABBA order, a li-only dummy at each end
    # Every unit has its source on the side away from the centre line. A row of odd
    # count is mirrored about its centre unit, so both halves have their centroid there.
    # The CMFB sinks' row swaps its folding tracks, so that each folding net runs once
    # beside the VSS strap of the rail below it.
    foreach {tag type w l pitch bottom units first sources drains tracks} [list \
            fix nfet_01v8 10 2.9 3.8 $n1 12 0 {VSS VSS} {FOLDP FOLDN} {FOLDP 1.5 FOLDN 3.5} \
            cm nfet_01v8 8 1.6 2.5 $n2 12 0 {VSS VSS} {FOLDP FOLDN} {FOLDN 1.5 FOLDP 3.5} \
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
            set slot [expr {$i - 1}]
            if {$units % 2 && $slot > $units / 2} { set slot [expr {$units - 1 - $slot}] }
            set kind [expr {(($slot + 1) / 2 + $first) % 2}]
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
    # Each cascode has a dummy finger at both ends, tied to VSS in li.
    rect metal2 [expr {$mid - 25.4}] [expr {$n2 + 1.25}] [expr {$mid + 25.4}] [expr {$n2 + 1.75}]
    rect metal2 [expr {$mid - 25.4}] [expr {$n2 + 3.25}] [expr {$mid + 25.4}] [expr {$n2 + 3.75}]
    foreach side {-1 1} fold {3.5 1.5} {
        set x [expr {$mid + 22.3 * $side}]
        device nc$side sky130_fd_pr__nfet_01v8 $x [expr {$n2 + 4.845}] w 9.375 l 1 nf 4 guard 0 topc 1 botc 0
        foreach end {-1 1} {
            set dummy [expr {$x + 3.85 * $end}]
            device nc${side}_dummy$end sky130_fd_pr__nfet_01v8 $dummy [expr {$n2 + 4.845}] w 9.375 l 1 nf 1 \
                guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
            rect li [expr {$dummy - 0.73}] [expr {$n2 - 0.77}] [expr {$dummy + 0.73}] [expr {$n2 + 9.735}]
        }
        for {set k 0} {$k <= 4} {incr k} {
            via1 [expr {$x + ($k - 2) * 1.29}] [expr {$n2 + ($k % 2 ? 8.5 : $fold)}]
        }
        rect metal2 [expr {$mid + 18.815 * $side}] [expr {$n2 + 8.25}] [expr {$x + 1.45 * $side}] [expr {$n2 + 8.75}]

        set x [expr {$mid + 28.2 * $side}]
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
        rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$d3 + 5.3}]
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

    # folding nodes, down to their pads
    foreach side {-1 1} offsets [list {7 23 1.5 3.5} {11.5 18.5 3.5 1.5}] {
        set x [expr {$mid + 6.65 * $side}]
        foreach y [list [expr {$pair_y + [lindex $offsets 0]}] [expr {$pair_y + [lindex $offsets 1]}] \
                [expr {$n1 + [lindex $offsets 2]}] [expr {$n2 + [lindex $offsets 3]}]] {
            via2 $x $y
        }
        rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$n2 + [lindex $offsets 3] + 0.3}]
    }

    # VCN from the cascodes' gate bar
    set y [expr {$n2 + 9.655}]
    via1 [expr {$mid + 10.42}] $y
    rect metal2 [expr {$mid + 10.26}] [expr {$y - 0.185}] [expr {$mid + 24.4}] [expr {$y + 0.185}]
    via2 [expr {$mid + 24.1}] $y
    rect metal3 [expr {$mid + 23.8}] 0 [expr {$mid + 24.4}] [expr {$y + 0.3}]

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

    # supplies: a metal4 strap each, VDD left of the axis and VSS mirrored to the right
    # Every rail that feeds a device row gets a metal2 strap with via1 all along it,
    # and a via2 and via3 stack where the metal4 strap crosses it. The strap on the
    # drivers' rail is widened over the sinks' sources, because it carries the kick-back.
    foreach net {VDD VSS} side {-1 1} rails [list \
            [list $tail_y 12.0 12.0 0.0 $d1 38.3 38.3 0.0 $d2 38.3 38.3 0.0 $d3 38.3 38.3 0.0] \
            [list $n1 29.8 30.15 0.0 $n2 29.8 30.15 0.575]] {
        set x1 [expr {$mid + 10.5 * $side - 2.0}]
        set x2 [expr {$mid + 10.5 * $side + 2.0}]
        foreach {rail reach metal1 wider} $rails {
            set y [expr {$rail - 0.605}]
            set top [expr {$y + 0.23 + $wider}]
            rect metal2 [expr {min($mid - $reach, $x1 + 0.15)}] [expr {$y - 0.23}] [expr {max($mid + $reach, $x2 - 0.15)}] $top
            rect metal1 [expr {$mid - $metal1}] [expr {$y - 0.16}] [expr {$mid + $metal1}] [expr {$y + 0.16}]
            vias via1 [expr {$mid - $reach}] [expr {$y - 0.23}] [expr {$mid + $reach}] [expr {$y + 0.23}]
            rect metal3 [expr {$x1 + 0.2}] [expr {$y - 0.3}] [expr {$x2 - 0.2}] [expr {$top + 0.25}]
            vias via2 [expr {$x1 + 0.2}] [expr {$y - 0.23}] [expr {$x2 - 0.2}] $top
            vias via3 [expr {$x1 + 0.2}] [expr {$y - 0.3}] [expr {$x2 - 0.2}] [expr {$top + 0.25}]
        }
        set use [expr {$net eq "VDD" ? "power" : "ground"}]
        pin $net metal4 $x1 0 $x2 [expr {$top + 0.5}] $use inout
    }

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

    # power-down inverter left of the tail, its PMOS in the tail's well
    set inv_x [expr {$mid - 14.84}]
    set p_y [expr {$tail_y - 0.605}]
    set n_y [expr {$p_y + 3.6}]
    set ena_y [expr {$p_y + 1.9}]
    set enb_y 4.5
    device mi_p sky130_fd_pr__pfet_01v8 $inv_x [expr {$p_y + 0.0975}] w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
    device mi_n sky130_fd_pr__nfet_01v8 $inv_x [expr {$n_y - 0.165}] w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
    rect nwell [expr {$inv_x - 0.545}] [expr {$p_y - 0.73}] [expr {$mid - 12.3}] [expr {$p_y + 0.92}]

    # sources to the tail's VDD tap and the guard ring, gates and drains joined
    rect metal1 [expr {$inv_x + 0.105}] [expr {$p_y - 0.115}] [expr {$mid - 12}] [expr {$p_y + 0.115}]
    rect metal1 [expr {$inv_x + 0.105}] $n_y [expr {$inv_x + 0.335}] [expr {$pair_y - 1.75}]
    rect metal1 [expr {$inv_x - 0.115}] [expr {$p_y + 0.625}] [expr {$inv_x + 0.115}] [expr {$n_y - 0.37}]
    foreach y [list $p_y $n_y] {
        rect metal1 [expr {$inv_x - 1.015}] [expr {$y - 0.115}] [expr {$inv_x - 0.105}] [expr {$y + 0.115}]
    }
    rect metal1 [expr {$inv_x - 1.015}] [expr {$enb_y - 0.16}] [expr {$inv_x - 0.785}] [expr {$n_y + 0.115}]
    via1 [expr {$inv_x - 0.9}] $enb_y

    # ENA from its pad to the inverter's gates
    set x [expr {$mid - 45.34}]
    pin ENA metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5 signal input
    rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$ena_y + 0.3}]
    via2 $x $ena_y
    rect metal2 [expr {$x - 0.2}] [expr {$ena_y - 0.2}] [expr {$inv_x + 0.16}] [expr {$ena_y + 0.2}]
    via1 $inv_x $ena_y

    # driver gate pulls outside the NMOS ring, on enb from a track under the pads
    # The pulls, their drains' metal2 and the enb risers are mirror images about the
    # axis, so that outp1 and outn1 gain the same capacitance.
    rect metal2 [expr {$mid - 33.5}] [expr {$enb_y - 0.2}] [expr {$mid + 33.5}] [expr {$enb_y + 0.2}]
    foreach side {-1 1} {
        set x [expr {$mid + 32.04 * $side}]
        set y [expr {$n2 + 5.275}]
        set riser [expr {$mid + 33.3 * $side}]
        device mo$side sky130_fd_pr__nfet_01v8 $x [expr {$y + 0.165}] w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
        set drain [expr {$x - 0.22 * $side}]
        via1 $drain $y
        rect metal2 $drain [expr {$y - 0.16}] [expr {$mid + 29.5 * $side}] [expr {$y + 0.16}]
        set source [expr {$x + 0.22 * $side}]
        rect metal1 [expr {$source - 0.115}] [expr {$y - 0.7}] [expr {$source + 0.115}] [expr {$y - 0.2}]
        rect metal1 [expr {$source + 0.115 * $side}] [expr {$y - 0.7}] [expr {$mid + 30 * $side}] [expr {$y - 0.47}]
        rect metal1 $x [expr {$y + 0.37}] $riser [expr {$y + 0.6}]
        via1 $riser [expr {$y + 0.485}]
        rect metal2 [expr {$riser - 0.185}] [expr {$y - 0.5}] [expr {$riser + 0.185}] [expr {$y + 0.485}]
        via2 $riser [expr {$y - 0.5}]
        rect metal3 [expr {$riser - 0.3}] [expr {$enb_y - 0.3}] [expr {$riser + 0.3}] [expr {$y - 0.2}]
        via2 $riser $enb_y
    }

    # signal pads, each under its own riser
    foreach {name x} {VBP -39 VOP -30.74 VCP -22.6 FOLDP -6.65 VIP -1.6 VIN 1.6 FOLDN 6.65 VCN 24.1 \
            VON 30.74 CMC 35 VBN 38} {
        set x [expr {$mid + $x}]
        pin $name metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.5
    }
}

main furdrv_ota
