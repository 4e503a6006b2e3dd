# furdrv_bias: the NMOS and PMOS references, drawn in the core's unit sizes
source [file join [file dirname [info script]] primitives.tcl]

proc draw_furdrv_bias {} {
    set left 2.0
    set pitch 3.0
    set nmos_gate 6.62
    set pmos_gate 9.0
    set top 22.0

    # One finger a unit, gates vertical as in the core: NMOS 5/1 with its gate
    # bar on top, PMOS 10/1 with its gate bar below, so the two rows' gate joins
    # face each other across the gap. Stripes sit 0.645 either side of a device.

    # NMOS row: slot, name, width, left and right stripe
    set nmos {
        0 dummy 5 {} {}
        1 mn_ref 5 VSS nref
        2 mn_pull 5 VSS VBP
        3 mn_feed 5 VSS nfeed
        4 mn_rcas 5 nref IBIAS
        5 mn_fcas 5 nfeed VCP
        6 mn_cgen 0.5 VCN VSS
        7 dummy 5 {} {}
    }
    foreach {slot name width left_net right_net} $nmos {
        set x [expr {$left + $slot * $pitch}]
        # diffusion top at 6.345 for either width; bar 0.37 or 2.62 above the centre
        set y [expr {$nmos_gate - ($width > 1 ? 2.62 : 0.37)}]
        set bottom [expr {$y - ($width > 1 ? 2.655 : 0.405)}]
        if {$name eq "dummy"} {
            device n_dummy$slot sky130_fd_pr__nfet_01v8 $x $y w $width l 1 nf 1 guard 0 topc 1 botc 0 \
                viagate 0 viasrc 0 viadrn 0
            rect li [expr {$x - 0.73}] 0.3 [expr {$x + 0.73}] [expr {$nmos_gate + 0.085}]
            continue
        }
        device $name sky130_fd_pr__nfet_01v8 $x $y w $width l 1 nf 1 guard 0 topc 1 botc 0
        foreach side {-1 1} net [list $left_net $right_net] {
            set stripe [expr {$x + 0.645 * $side}]
            if {$net eq "VSS"} {
                rect metal1 [expr {$stripe - 0.115}] 0.3 [expr {$stripe + 0.115}] $bottom
            }
        }
    }
    tap p [expr {$left - 1.5}] 0.2 [expr {$left + 7 * $pitch + 1.5}] 0.61

    # NMOS gate joins: IBIAS over the three units it mirrors, VCN over the cascodes and the diode
    rect metal1 [expr {$left + $pitch - 0.48}] [expr {$nmos_gate - 0.115}] [expr {$left + 3 * $pitch + 0.48}] [expr {$nmos_gate + 0.115}]
    rect metal1 [expr {$left + 4 * $pitch - 0.48}] [expr {$nmos_gate - 0.115}] [expr {$left + 6 * $pitch + 0.48}] [expr {$nmos_gate + 0.115}]
    set x [expr {$left + 6 * $pitch - 0.645}]
    rect metal1 [expr {$x - 0.115}] 6.0 [expr {$x + 0.115}] $nmos_gate

    # NMOS tracks: each cascode's source from its reference
    foreach {from to y} {1 4 2.5 3 5 3.5} {
        set x1 [expr {$left + $from * $pitch + 0.645}]
        set x2 [expr {$left + $to * $pitch - 0.645}]
        via1 $x1 $y
        via1 $x2 $y
        rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.2}] [expr {$x2 + 0.16}] [expr {$y + 0.2}]
    }

    # IBIAS: the reference cascode's drain down and across to the gate join
    set join [expr {$left + 3 * $pitch}]
    set drain [expr {$left + 4 * $pitch + 0.645}]
    via1 $join $nmos_gate
    via1 $drain 4.5
    rect metal2 [expr {$join - 0.16}] 4.34 [expr {$join + 0.16}] $nmos_gate
    rect metal2 [expr {$join - 0.16}] 4.34 [expr {$drain + 0.16}] 4.66

    # PMOS row: x, name, width, left and right stripe
    set pmos [list \
        [expr {$left + $pitch}] dummy 10 {} {} \
        [expr {$left + 2 * $pitch}] mp_ref 10 VDD pref \
        [expr {$left + 3.833 * $pitch}] mp_feed 10 VDD VCN \
        [expr {$left + 5 * $pitch}] mp_rcas 10 pref VBP \
        [expr {$left + 6 * $pitch}] mp_cgen 1.2 VCP VDD \
        [expr {$left + 7 * $pitch}] dummy 10 {} {}]
    set well_top 20.6
    foreach {x name width left_net right_net} $pmos {
        set y [expr {$pmos_gate + ($width > 2 ? 5.225 : 0.825)}]
        set diffusion_top [expr {$y + ($width > 2 ? 5.095 : 0.695)}]
        if {$name eq "dummy"} {
            device p_dummy[expr {int($x)}] sky130_fd_pr__pfet_01v8 $x $y w $width l 1 nf 1 guard 0 topc 0 botc 1 \
                viagate 0 viasrc 0 viadrn 0
            rect li [expr {$x - 0.73}] [expr {$pmos_gate - 0.085}] [expr {$x + 0.73}] 20.2
            continue
        }
        device $name sky130_fd_pr__pfet_01v8 $x $y w $width l 1 nf 1 guard 0 topc 0 botc 1
        foreach side {-1 1} net [list $left_net $right_net] {
            set stripe [expr {$x + 0.645 * $side}]
            if {$net eq "VDD"} {
                rect metal1 [expr {$stripe - 0.115}] $diffusion_top [expr {$stripe + 0.115}] 20.1
            }
        }
    }
    tap n [expr {$left + $pitch - 1.0}] 19.8 [expr {$left + 7 * $pitch + 1.0}] 20.21
    rect nwell [expr {$left + $pitch - 1.2}] 8.2 [expr {$left + 7 * $pitch + 1.2}] $well_top

    # PMOS gate joins: VBP over the reference and the feed, VCP over the cascode and its diode
    set ref_x [expr {$left + 2 * $pitch}]
    set feed_x [expr {$left + 3.833 * $pitch}]
    set rcas_x [expr {$left + 5 * $pitch}]
    set cgen_x [expr {$left + 6 * $pitch}]
    rect metal1 [expr {$ref_x - 0.48}] [expr {$pmos_gate - 0.115}] [expr {$feed_x + 0.48}] [expr {$pmos_gate + 0.115}]
    rect metal1 [expr {$rcas_x - 0.48}] [expr {$pmos_gate - 0.115}] [expr {$cgen_x + 0.48}] [expr {$pmos_gate + 0.115}]
    rect metal1 [expr {$cgen_x - 0.76}] $pmos_gate [expr {$cgen_x - 0.53}] 9.5

    # pref between the reference and its cascode
    via1 [expr {$ref_x + 0.645}] 16.5
    via1 [expr {$rcas_x - 0.645}] 16.5
    rect metal2 [expr {$ref_x + 0.485}] 16.3 [expr {$rcas_x - 0.485}] 16.7

    # risers to the top edge: VBP from the pull-up's drain, VCN from the feed's drain,
    # VCP from the NMOS feed's cascode
    set vbp [expr {$left + 2 * $pitch + 0.645}]
    set vcn [expr {$feed_x + 0.645}]
    set vcp [expr {$left + 5 * $pitch + 0.645}]
    foreach x [list $vbp $vcp] { via1 $x 5.0; via2 $x 5.0 }
    via1 $vbp $pmos_gate
    via2 $vbp $pmos_gate
    via1 $vcp $pmos_gate
    via2 $vcp $pmos_gate
    via1 $vcn $nmos_gate
    via2 $vcn $nmos_gate
    via1 $vcn 15.0
    via2 $vcn 15.0
    via1 [expr {$rcas_x + 0.645}] 12.0
    via2 $vbp 12.0
    rect metal2 [expr {$vbp - 0.16}] 11.84 [expr {$rcas_x + 0.805}] 12.16
    foreach {net x y} [list VBP $vbp 5.0 VCN $vcn -1.3 VCP $vcp 5.0] {
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] $top
        pin $net metal3 [expr {$x - 0.6}] [expr {$top - 1.2}] [expr {$x + 0.6}] $top analog output
    }

    # IBIAS up to the top edge, and down to its power-down lane
    set x [expr {$left + $pitch}]
    via1 $x $nmos_gate
    via2 $x $nmos_gate
    rect metal3 [expr {$x - 0.3}] -0.9 [expr {$x + 0.3}] $top
    pin IBIAS metal3 [expr {$x - 0.6}] [expr {$top - 1.2}] [expr {$x + 0.6}] $top analog input

    # Power-down strip right of the units: the inverter, then the IBIAS and VBP pulls, then
    # the VCN and VCP pulls. NMOS gates face up, PMOS gates down; ENA joins the inverter's
    # gates and the PMOS gates in metal1, enb runs in metal2.
    set columns {26.6 28.4 30.2}
    set n_row 2.3
    set p_row 18.6
    lassign $columns inverter first second
    device mi_n sky130_fd_pr__nfet_01v8 $inverter $n_row w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    device mo_ibias sky130_fd_pr__nfet_01v8 $first [expr {$n_row + 0.3}] w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
    device mo_vcn sky130_fd_pr__nfet_01v8 $second $n_row w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    foreach name {mi_p mo_vbp mo_vcp} x $columns {
        device $name sky130_fd_pr__pfet_01v8 $x $p_row w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
    }
    tap p 24.0 0.2 31.1 0.61
    tap n 23.5 19.8 31.1 20.21
    rect nwell 24.0 16.9 31.3 20.6

    # sources to the taps
    foreach x $columns {
        set stripe [expr {$x - 0.22}]
        rect metal1 [expr {$stripe - 0.115}] 0.3 [expr {$stripe + 0.115}] [expr {$n_row - 0.2}]
        rect metal1 [expr {$stripe - 0.115}] [expr {$p_row + 0.4}] [expr {$stripe + 0.115}] 20.1
    }

    # ENA: the pin, the PMOS gate bar and the inverter's gate join
    set ena 25.2
    set bar [expr {$p_row - 0.645}]
    rect metal1 25.0 [expr {$bar - 0.115}] [expr {$second + 0.145}] [expr {$bar + 0.115}]
    rect metal1 [expr {$inverter - 0.145}] [expr {$n_row + 0.215}] [expr {$inverter + 0.145}] $bar
    via1 $ena $bar
    via2 $ena $bar
    rect metal3 [expr {$ena - 0.3}] [expr {$bar - 0.3}] [expr {$ena + 0.3}] $top
    pin ENA metal3 [expr {$ena - 0.6}] [expr {$top - 1.2}] [expr {$ena + 0.6}] $top signal input

    # enb: the inverter's drains, across to the NMOS gates
    set drain [expr {$inverter + 0.22}]
    via1 $drain [expr {$n_row - 0.155}]
    via1 $drain [expr {$p_row + 0.1}]
    rect metal2 [expr {$drain - 0.16}] [expr {$n_row - 0.315}] [expr {$drain + 0.16}] [expr {$p_row + 0.26}]
    rect metal2 [expr {$drain - 0.16}] [expr {$n_row + 0.17}] [expr {$second - 0.54}] [expr {$n_row + 0.49}]
    foreach x [list $first $second] gate [list [expr {$n_row + 0.92}] [expr {$n_row + 0.33}]] {
        rect metal1 [expr {$x - 0.86}] [expr {$gate - 0.115}] [expr {$x + 0.145}] [expr {$gate + 0.115}]
        via1 [expr {$x - 0.7}] $gate
        rect metal2 [expr {$x - 0.86}] [expr {$n_row + 0.17}] [expr {$x - 0.54}] [expr {$gate + 0.16}]
    }

    # pulls' drains: IBIAS and VCN in lanes below the cell, VBP and VCP in lanes above the well tap
    foreach x [list $first $second $first $second] y [list [expr {$n_row - 0.18}] [expr {$n_row - 0.2}] [expr {$p_row + 0.3}] [expr {$p_row + 0.3}]] \
            lane {-0.6 -1.3 21.0 21.6} riser [list [expr {$left + $pitch}] $vcn $vbp $vcp] {
        set drain [expr {$x + 0.22}]
        via1 $drain $y
        rect metal2 [expr {$drain - 0.16}] [expr {min($y, $lane) - 0.16}] [expr {$drain + 0.16}] [expr {max($y, $lane) + 0.16}]
        rect metal2 [expr {$riser - 0.16}] [expr {$lane - 0.16}] [expr {$drain + 0.16}] [expr {$lane + 0.16}]
        via2 $riser $lane
    }

    # supplies: the substrate tap and the well tap, both up to the top edge
    set x 0.9
    via1 $x 0.405
    via2 $x 0.405
    rect metal3 [expr {$x - 0.6}] 0.105 [expr {$x + 0.6}] $top
    pin VSS metal3 [expr {$x - 0.6}] [expr {$top - 1.2}] [expr {$x + 0.6}] $top ground inout
    set x [expr {$left + 7 * $pitch + 0.5}]
    vias via1 [expr {$x - 0.6}] 19.8 [expr {$x + 0.6}] 20.21
    rect metal2 [expr {$x - 0.6}] 19.8 [expr {$x + 0.6}] 20.21
    via2 $x 20.005
    rect metal3 [expr {$x - 0.6}] 19.7 [expr {$x + 0.6}] $top
    pin VDD metal3 [expr {$x - 0.6}] [expr {$top - 1.2}] [expr {$x + 0.6}] $top power inout
}

main furdrv_bias
