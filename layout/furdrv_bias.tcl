# furdrv_bias: the NMOS and PMOS references, drawn in the core's unit sizes, and the trim reference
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

    trim_reference $top
    vbp_capacitor $vbp $pmos_gate
}

# VBP's gate capacitor, in the corner above the replica pair
# Its gate bar sits on the units' PMOS gate line so that VBP runs straight across in metal2.
# VDD comes in along the divider's foot from the tail's well tap.
proc vbp_capacitor {vbp gate} {
    set length 15.75
    set x -61.2
    set y [expr {$gate - 6.44}]
    set stripes [list [expr {$x - $length - 0.29}] $x [expr {$x + $length + 0.29}]]
    device xmp_vbpcap sky130_fd_pr__pfet_01v8 $x $y w 12.6 l $length nf 2 topc 1 botc 0

    # gate bars joined, over to the VBP riser
    set reach [expr {$length + 0.125}]
    rect metal1 [expr {$x - $reach}] [expr {$gate - 0.16}] [expr {$x + $reach}] [expr {$gate + 0.16}]
    vias via1 [expr {$x - $reach}] [expr {$gate - 0.16}] [expr {$x + $reach}] [expr {$gate + 0.16}]
    rect metal2 [expr {$x - $reach}] [expr {$gate - 0.16}] $vbp [expr {$gate + 0.16}]

    # stripes and tap ring onto a VDD bar below the well
    set bar -4.595
    set reach [expr {$length + 0.405}]
    foreach stripe $stripes {
        rect li [expr {$stripe - 0.085}] [expr {$y - 6.9}] [expr {$stripe + 0.085}] [expr {$y - 6.45}]
        rect metal1 [expr {$stripe - 0.115}] [expr {$bar - 0.245}] [expr {$stripe + 0.115}] [expr {$y - 6.45}]
    }
    rect metal1 [expr {$x - $reach}] [expr {$bar - 0.245}] [expr {$x + $reach}] [expr {$bar + 0.245}]
    vias via1 [expr {$x - $reach}] [expr {$bar - 0.16}] [expr {$x + $reach}] [expr {$bar + 0.16}]
    via1 4.4 $bar
    rect metal2 [expr {$x - $reach}] [expr {$bar - 0.16}] 4.56 [expr {$bar + 0.16}]
}

# n-tap strip contacted to li only, so that metal1 can cross it
proc li_tap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# trim reference, left of and under the units
proc trim_reference {top} {
    set left_end -83.7
    set vss_x 0.9
    set vbt_x -2.5
    set vss_taps {}

    # VSS riser carried down past the units
    rect metal3 [expr {$vss_x - 0.6}] -70.11 [expr {$vss_x + 0.6}] 0.105

    # Divider, units 0 and 44 dummies
    # VOCM enters unit 1 at the top, so both taps are top joins and dv_bottom leaves
    # unit 43 at the bottom.
    set div_x -22.9
    set div_y 8.07
    set div_pitch 0.83
    device xr_dv sky130_fd_pr__res_high_po_0p35 $div_x $div_y w 0.35 l 22.3 nx 45 guard 0
    set head_top [expr {$div_y + 13.2}]
    set head_bottom [expr {$div_y - 13.2}]
    for {set unit 1} {$unit < 43} {incr unit} {
        set x [expr {$div_x + ($unit - 22) * $div_pitch}]
        set y [expr {$unit % 2 ? $head_bottom : $head_top - 0.4}]
        rect metal1 [expr {$x - 0.125}] $y [expr {$x + $div_pitch + 0.125}] [expr {$y + 0.4}]
    }

    # substrate strip under the divider, both heads of each dummy onto it
    set guard_y -6.395
    tap p $left_end [expr {$guard_y - 0.205}] 1.6 [expr {$guard_y + 0.205}]
    lappend vss_taps $guard_y
    foreach unit {0 44} {
        set x [expr {$div_x + ($unit - 22) * $div_pitch}]
        rect metal1 [expr {$x - 0.125}] [expr {$guard_y - 0.1}] [expr {$x + 0.125}] $head_top
    }

    # VOCM pin over unit 1
    set tap_y [expr {$head_top - 0.2}]
    set x [expr {$div_x - 21 * $div_pitch}]
    via1 $x $tap_y
    via2 $x $tap_y
    rect metal3 [expr {$x - 0.3}] [expr {$tap_y - 0.3}] [expr {$x + 0.3}] $top
    pin VOCM metal3 [expr {$x - 0.6}] [expr {$top - 1.2}] [expr {$x + 0.6}] $top analog input

    # Replica pair: two rows of 34 fingers, A B B A in each, a dummy finger at both ends
    # Fingers of 33.2 um would leave their middle more than 15 um from any n-tap (LU.3),
    # so each device is 32 fingers of 16.6 um, half in each row, with taps on both sides.
    # The lower row has its gates on top and the upper row below, around an li-only tap.
    set pair_x -43.8
    set pitch 2.29
    set pair_w 16.6
    set well_top -7.0
    set row1_top [expr {$well_top - 0.99}]
    set row1 [expr {$row1_top - $pair_w}]
    set row0_top [expr {$row1 - 1.98}]
    set row0 [expr {$row0_top - $pair_w}]
    device xmr_row0 sky130_fd_pr__pfet_01v8_lvt $pair_x [expr {$row0 + $pair_w / 2 + 0.095}] \
        w $pair_w l 2 nf 34 guard 0 topc 1 botc 0
    device xmr_row1 sky130_fd_pr__pfet_01v8_lvt $pair_x [expr {$row1 + $pair_w / 2 - 0.095}] \
        w $pair_w l 2 nf 34 guard 0 topc 0 botc 1
    set low_pad [expr {$row0_top + 0.32}]
    set high_pad [expr {$row1 - 0.32}]
    foreach bottom [list $row0 $row1] pad [list $low_pad $high_pad] edge [list $row0_top $row1] \
            tracks {{rtail 2.0 rda 6.0 rdb 10.0 rtail 14.0} {rtail 2.6 rdb 6.6 rda 10.6 rtail 14.6}} {
        for {set k 0} {$k <= 34} {incr k} {
            set x [expr {$pair_x + ($k - 17) * $pitch}]
            if {$k % 2 || $k % 34 == 0} {
                foreach {net offset} $tracks {
                    if {$net eq "rtail"} { via1 $x [expr {$bottom + $offset}] }
                }
            } else {
                set net [expr {$k <= 8 || $k >= 26 ? "rda" : "rdb"}]
                via1 $x [expr {$bottom + [dict get $tracks $net]}]
            }
        }
        foreach {net offset} $tracks {
            set y [expr {$bottom + $offset}]
            set reach [expr {$net eq "rtail" ? 39.83 : 39.33}]
            rect metal2 [expr {$pair_x - $reach}] [expr {$y - 0.4}] [expr {$pair_x + $reach}] [expr {$y + 0.4}]
            if {$net eq "rtail"} {
                via1 [expr {$pair_x - 39.625}] $y
                via1 [expr {$pair_x + 39.625}] $y
            }
        }

        # gate bars of A, B and A, and each dummy's gate to its outer stripe
        foreach {first last} {1 9 9 25 25 33} {
            rect metal1 [expr {$pair_x + ($first - 17) * $pitch + 0.165}] [expr {$pad - 0.115}] \
                [expr {$pair_x + ($last - 17) * $pitch - 0.165}] [expr {$pad + 0.115}]
        }
        foreach side {-1 1} {
            set x [expr {$pair_x + 17 * $pitch * $side}]
            rect metal1 [expr {min($x + 0.115 * $side, $x - 0.39 * $side)}] [expr {min($edge, $pad) - 0.115}] \
                [expr {max($x + 0.115 * $side, $x - 0.39 * $side)}] [expr {max($edge, $pad) + 0.115}]
        }
    }

    # gate jumpers across the middle tap, and A's halves joined over the B bar
    foreach finger {4 17 29} {
        set x [expr {$pair_x + ($finger - 16.5) * $pitch}]
        rect metal1 [expr {$x - 0.2}] [expr {$low_pad - 0.115}] [expr {$x + 0.2}] [expr {$high_pad + 0.115}]
    }
    set a_left [expr {$pair_x - 12.5 * $pitch}]
    set a_right [expr {$pair_x + 12.5 * $pitch}]
    via1 $a_left $low_pad
    via1 $a_right $low_pad
    rect metal2 [expr {$a_left - 0.16}] [expr {$low_pad - 0.16}] [expr {$a_right + 0.16}] [expr {$low_pad + 0.16}]

    # n-tap ring and well on rtail
    set ring_bottom [expr {$row0 - 0.81}]
    tap n [expr {$pair_x - 39.83}] [expr {$well_top - 0.59}] [expr {$pair_x + 39.83}] [expr {$well_top - 0.18}]
    tap n [expr {$pair_x - 39.83}] $ring_bottom [expr {$pair_x + 39.83}] [expr {$row0 - 0.4}]
    foreach side {-1 1} {
        set x1 [expr {$pair_x + 39.42 * $side}]
        set x2 [expr {$pair_x + 39.83 * $side}]
        tap n [expr {min($x1, $x2)}] $ring_bottom [expr {max($x1, $x2)}] [expr {$well_top - 0.18}]
    }
    li_tap [expr {$pair_x - 39.83}] [expr {$row0_top + 0.785}] [expr {$pair_x + 39.83}] [expr {$row0_top + 1.195}]
    rect nwell [expr {$pair_x - 40.01}] [expr {$row0 - 0.99}] [expr {$pair_x + 40.01}] $well_top

    # tap_high down to the B bar, tap_low to A's run
    foreach unit {8 10} pad [list $high_pad $low_pad] {
        set x [expr {$div_x + ($unit - 21.5) * $div_pitch}]
        via1 $x $tap_y
        via2 $x $tap_y
        rect metal3 [expr {$x - 0.3}] [expr {$pad - 0.3}] [expr {$x + 0.3}] [expr {$tap_y + 0.3}]
        if {$unit == 8} { via1 $x $pad }
        via2 $x $pad
    }

    # Mirror load: 2/8 fingers, gates on top, dummy fingers at the row ends on VSS
    # A row's gate net has the upper track and its other drains the lower one. db and ca
    # alternate by drain stripes, and co's two fingers sit at the centre of the do rows.
    set mirror_x -42.0
    set mirror_pitch 8.29
    set mirror_top -47.7
    set row_pitch 3.6
    set rda_x [expr {$pair_x - 0.5 * $pitch}]
    set rdb_x [expr {$pair_x - 1.5 * $pitch}]
    set vss_top -44.665
    tap p $left_end [expr {$vss_top - 0.205}] 1.6 [expr {$vss_top + 0.205}]
    lappend vss_taps $vss_top
    set rows {
        rdb {rdb rda rda rdb}
        rdb {rda rdb rdb rda}
        rdb {rdb rda rda rdb}
        rdb {rda rdb rdb rda}
        rda {rda rda rda rda}
        rda {rda VBT rda}
        rda {rda rda rda rda}
    }
    set row 0
    foreach {gate drains} $rows {
        set y [expr {$mirror_top - $row * $row_pitch}]
        set half [expr {[llength $drains] + 1}]
        set nf [expr {2 * $half}]
        set other [lsearch -inline -not $drains $gate]
        set tracks [list $gate [expr {$y + 1.45}] $other [expr {$y + 0.55}]]
        device xmn_row$row sky130_fd_pr__nfet_01v8 $mirror_x [expr {$y + 1.155}] w 2 l 8 nf $nf guard 0 topc 1 botc 0
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$mirror_x + ($k - $half) * $mirror_pitch}]
            if {$k % 2 || $k % $nf == 0} {
                rect metal1 [expr {$x - 0.115}] [expr {$y - 0.75}] [expr {$x + 0.115}] $y
            } else {
                via1 $x [dict get $tracks [lindex $drains [expr {$k / 2 - 1}]]]
            }
        }
        set first [expr {$mirror_x + (2 - $half) * $mirror_pitch}]
        set last [expr {$mirror_x + ($half - 2) * $mirror_pitch}]
        rect metal2 [expr {$first - 0.2}] [expr {$y + 1.25}] [expr {$last + 0.2}] [expr {$y + 1.65}]
        if {$other eq "rda"} {
            rect metal2 [expr {$first - 0.2}] [expr {$y + 0.35}] [expr {$last + 0.2}] [expr {$y + 0.75}]
        } elseif {$other eq "VBT"} {
            rect metal2 [expr {$mirror_x - 0.2}] [expr {$y + 0.35}] [expr {$vbt_x + 0.2}] [expr {$y + 0.75}]
            via2 $vbt_x [expr {$y + 0.55}]
            set vbt_bottom [expr {$y + 0.25}]
        }

        # gate bar up to the upper track, and the dummies' gates to their outer stripes
        rect metal1 [expr {$mirror_x + (1 - $half) * $mirror_pitch + 0.165}] [expr {$y + 2.16}] \
            [expr {$mirror_x + ($half - 1) * $mirror_pitch - 0.165}] [expr {$y + 2.39}]
        set x [expr {$mirror_x + (2.5 - $half) * $mirror_pitch}]
        via1 $x [expr {$y + 2.275}]
        rect metal2 [expr {$x - 0.16}] [expr {$y + 1.45}] [expr {$x + 0.16}] [expr {$y + 2.435}]
        foreach side {-1 1} {
            set x [expr {$mirror_x + $half * $mirror_pitch * $side}]
            rect metal1 [expr {min($x + 0.115 * $side, $x - 0.39 * $side)}] [expr {$y + 1.885}] \
                [expr {max($x + 0.115 * $side, $x - 0.39 * $side)}] [expr {$y + 2.39}]
        }
        tap p $left_end [expr {$y - 0.81}] 1.6 [expr {$y - 0.4}]
        lappend vss_taps [expr {$y - 0.605}]

        via2 $rda_x [dict get $tracks rda]
        if {$gate eq "rdb"} {
            via2 $rdb_x [expr {$y + 1.45}]
            set rdb_bottom [expr {$y + 1.15}]
        }
        set rda_bottom [expr {[dict get $tracks rda] - 0.3}]
        incr row
    }

    # rda and rdb down from the pair
    foreach y [list [expr {$row1 + 10.6}] [expr {$row0 + 6.0}]] { via2 $rda_x $y }
    foreach y [list [expr {$row1 + 6.6}] [expr {$row0 + 10.0}]] { via2 $rdb_x $y }
    rect metal3 [expr {$rda_x - 0.3}] $rda_bottom [expr {$rda_x + 0.3}] [expr {$row1 + 10.9}]
    rect metal3 [expr {$rdb_x - 0.3}] $rdb_bottom [expr {$rdb_x + 0.3}] [expr {$row1 + 6.9}]

    # VBT up between the pair and the units
    rect metal3 [expr {$vbt_x - 0.3}] $vbt_bottom [expr {$vbt_x + 0.3}] $top
    pin VBT metal3 [expr {$vbt_x - 0.6}] [expr {$top - 1.2}] [expr {$vbt_x + 0.6}] $top analog output

    # Replica tail: 10/1 fingers, the outer two dummies, gates at the bottom
    set tail_x 9.3
    set tail_bottom -15.2
    set tail_top [expr {$tail_bottom + 10}]
    set tail_tap -4.595
    set rtail_y [expr {$row1 + 14.6}]
    device xmr_tail sky130_fd_pr__pfet_01v8 $tail_x [expr {$tail_bottom + 4.905}] w 10 l 1 nf 6 guard 0 topc 0 botc 1
    for {set k 0} {$k <= 6} {incr k} {
        set x [expr {$tail_x + ($k - 3) * 1.29}]
        if {$k == 2 || $k == 4} {
            via1 $x $rtail_y
        } else {
            rect metal1 [expr {$x - 0.115}] $tail_top [expr {$x + 0.115}] [expr {$tail_tap + 0.145}]
        }
    }
    set pad [expr {$tail_bottom - 0.32}]
    rect metal1 [expr {$tail_x - 2 * 1.29 + 0.165}] [expr {$pad - 0.115}] [expr {$tail_x + 2 * 1.29 - 0.165}] [expr {$pad + 0.115}]
    foreach side {-1 1} {
        set x [expr {$tail_x + 3 * 1.29 * $side}]
        rect metal1 [expr {min($x + 0.115 * $side, $x - 0.39 * $side)}] [expr {$pad - 0.115}] \
            [expr {max($x + 0.115 * $side, $x - 0.39 * $side)}] [expr {$tail_bottom + 0.115}]
    }
    tap n 3.95 [expr {$tail_tap - 0.205}] 14.3 [expr {$tail_tap + 0.205}]
    rect nwell 3.755 -16.0 14.0 -2.34

    # rtail over to the pair's upper track, VBP down from its riser
    rect metal2 [expr {$pair_x + 39.625}] [expr {$rtail_y - 0.4}] [expr {$tail_x + 1.45}] [expr {$rtail_y + 0.4}]
    set vbp 8.645
    via1 $vbp $pad
    via2 $vbp $pad
    rect metal3 [expr {$vbp - 0.3}] [expr {$pad - 0.3}] [expr {$vbp + 0.3}] 4.7

    # Pulls left of the tail: xmo_div on dv_bottom, xmo_vbt on VBT, gates on an ENA run
    set ena_y -2.2
    set div_pull 2.5
    set vbt_pull 4.4
    device xmo_div sky130_fd_pr__nfet_01v8 $div_pull [expr {$ena_y - 1.12}] w 2 l 0.5 nf 1 guard 0 topc 1 botc 0
    device xmo_vbt sky130_fd_pr__pfet_01v8 $vbt_pull [expr {$ena_y - 0.645}] w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect metal3 24.9 [expr {$ena_y - 0.3}] 25.5 17.655
    via2 25.2 $ena_y
    rect metal2 [expr {$div_pull - 0.16}] [expr {$ena_y - 0.16}] 25.385 [expr {$ena_y + 0.16}]
    via1 $div_pull $ena_y
    via1 $vbt_pull $ena_y

    # xmo_div: source to the VSS riser, drain to the divider's foot
    set source [expr {$div_pull - 0.395}]
    rect metal1 [expr {$vss_x - 0.16}] -4.16 [expr {$source + 0.115}] -3.84
    via1 $vss_x -4.0
    via2 $vss_x -4.0
    set x [expr {$div_x + 21 * $div_pitch}]
    set drain [expr {$div_pull + 0.395}]
    via1 $x -3.4
    via1 $drain -3.4
    rect metal2 [expr {$x - 0.16}] -3.56 [expr {$drain + 0.16}] -3.24

    # xmo_vbt: source down to the tail's tap, drain over to the VBT riser
    set source [expr {$vbt_pull - 0.22}]
    set drain [expr {$vbt_pull + 0.22}]
    rect metal1 [expr {$source - 0.115}] [expr {$tail_tap + 0.145}] [expr {$source + 0.115}] [expr {$ena_y - 1.16}]
    via1 $drain -2.8
    rect metal2 [expr {$vbt_x - 0.16}] -2.96 [expr {$drain + 0.16}] -2.64
    via2 $vbt_x -2.8

    # DAC reference cells: a column of the trim DAC's unit cells, a dummy at each end
    # Each cell's VBT gate bar runs on to its drain. tsrc, VBT and VCP are joined down
    # the column in metal2.
    set cell_x 14.78
    set cell_bottom -51.955
    set cell_pitch 2.8
    set ring_left [expr {$cell_x - 0.9}]
    set ring_right [expr {$cell_x + 16.34}]
    set ring_bottom [expr {$cell_bottom - 1.605}]
    set ring_top [expr {$cell_bottom + 17 * $cell_pitch + 1.605}]
    for {set row 0} {$row < 18} {incr row} {
        set y [expr {$cell_bottom + $row * $cell_pitch}]
        set contacts {}
        if {$row % 17 == 0} { set contacts {viagate 0 viasrc 0 viadrn 0} }
        device ref_src$row sky130_fd_pr__pfet_01v8 [expr {$cell_x + 6.77}] [expr {$y - 0.095}] \
            w 0.5 l 12.6 nf 1 guard 0 topc 0 botc 1 {*}$contacts
        device ref_cas$row sky130_fd_pr__pfet_01v8 [expr {$cell_x + 14.47}] [expr {$y + 0.095}] \
            w 0.5 l 1 nf 1 guard 0 topc 1 botc 0 {*}$contacts
        if {$row % 17 == 0} {
            rect li [expr {$cell_x + 0.24}] [expr {$y - 0.655}] [expr {$cell_x + 15.2}] [expr {$y + 1.4}]
            continue
        }
        rect li [expr {$cell_x + 0.24}] [expr {$y + 0.27}] [expr {$cell_x + 0.41}] [expr {$y + 1.4}]
        rect li [expr {$cell_x + 13.13}] [expr {$y - 0.085}] [expr {$cell_x + 13.91}] [expr {$y + 0.085}]
        rect metal1 [expr {$cell_x + 0.49}] [expr {$y - 0.685}] [expr {$cell_x + 15.23}] [expr {$y - 0.455}]
        rect metal1 [expr {$cell_x + 15.0}] [expr {$y - 0.685}] [expr {$cell_x + 15.23}] [expr {$y - 0.2}]
        rect metal1 [expr {$cell_x + 0.49}] [expr {$y + 0.455}] [expr {$cell_x + 14.95}] [expr {$y + 0.685}]
        via1 [expr {$cell_x + 2.865}] [expr {$y + 0.57}]
        via1 [expr {$cell_x + 5.0}] [expr {$y - 0.57}]
        via1 [expr {$cell_x + 13.825}] $y
    }
    set first [expr {$cell_bottom + $cell_pitch}]
    set last [expr {$cell_bottom + 16 * $cell_pitch}]

    # VCP up its riser, tsrc, and VBT out under the column to the VBT riser
    set x [expr {$cell_x + 2.865}]
    rect metal2 [expr {$x - 0.16}] [expr {$first + 0.41}] [expr {$x + 0.16}] [expr {$last + 1.6}]
    via2 $x [expr {$last + 1.4}]
    rect metal3 [expr {$x - 0.3}] [expr {$last + 1.1}] [expr {$x + 0.3}] 4.7
    set x [expr {$cell_x + 13.825}]
    rect metal2 [expr {$x - 0.16}] [expr {$first - 0.16}] [expr {$x + 0.16}] [expr {$last + 0.16}]
    set x [expr {$cell_x + 5.0}]
    set y [expr {$ring_bottom - 0.94}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$last - 0.41}]
    rect metal2 [expr {$vbt_x - 0.16}] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    via2 $vbt_x $y

    # n-tap ring and well, from the VDD riser
    for {set row -1} {$row < 18} {incr row} {
        set y [expr {$cell_bottom + $row * $cell_pitch + 1.4}]
        tap n $ring_left [expr {$y - 0.205}] $ring_right [expr {$y + 0.205}]
    }
    tap n $ring_left $ring_bottom [expr {$ring_left + 0.41}] $ring_top
    tap n [expr {$ring_right - 0.41}] $ring_bottom $ring_right $ring_top
    rect nwell [expr {$ring_left - 0.18}] [expr {$ring_bottom - 0.18}] [expr {$ring_right + 0.18}] [expr {$ring_top + 0.18}]
    set y [expr {$ring_top - 0.205}]
    via1 23.5 $y
    via2 23.5 $y
    rect metal3 22.9 [expr {$y - 0.3}] 24.1 19.7

    # the reference's substrate taps onto the VSS riser
    foreach y $vss_taps {
        via1 $vss_x $y
        via2 $vss_x $y
    }
}

main furdrv_bias
