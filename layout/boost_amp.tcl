# BOOST AMPLIFIER
# Bands from the bottom: vss rail, folding sinks, NMOS cascodes and pull-downs, input pair in
# its own well on tail, PMOS cascodes, PMOS mirror, reference and switches, vdda rail.
# The capacitor is on the right, the level shifter above it.

proc draw_boost_amp {} {
    cellname create boost_amp
    load boost_amp

    set right 130.0
    set cell_top 62.5

    # FOLDING SINKS
    # xsink_p and xsink_n (8/16 um, 4 fingers each) cross-coupled over two rows, with
    # xsink_diode (2/16) and xpcascode_sink (2/16) as the end fingers
    set row_a [mos sinks_a sg13_hv_nmos 47.1 4.0 2 16 5]
    set row_b [mos sinks_b sg13_hv_nmos 47.1 9.0 2 16 5]
    set a_y [dict get $row_a y]
    set b_y [dict get $row_b y]

    hwire m3 [expr {$a_y - 0.45}] 2.5 91.0
    hwire m3 [expr {$b_y + 0.45}] 2.5 91.0
    foreach k {1 3 5} {
        via 2 [strip $row_a $k] [expr {$a_y - 0.45}]
        via 2 [strip $row_b $k] [expr {$b_y + 0.45}]
    }

    # nbias plate between the rows, on every gate
    rect m3 [strip $row_a 0] [expr {$a_y + 1.07}] [strip $row_a 5] [expr {$b_y - 1.07}]
    foreach f {0 1 2 3 4} {
        via 2 [finger $row_a $f] [gate $row_a top]
        via 2 [finger $row_b $f] [gate $row_b bottom]
    }
    via 2 [strip $row_a 0] [expr {$a_y + 0.45}]
    vwire m3 [strip $row_a 0] [expr {$a_y + 0.45}] [expr {$a_y + 1.3}]

    # drains up to the fold buses, each jogged off its strip
    set fold_p 11.0
    set fold_n 11.8
    hwire m3 $fold_p 36.0 74.0
    hwire m3 $fold_n 36.0 74.0
    foreach {device k dx bus} [list $row_a 2 1.0 $fold_p  $row_a 4 1.0 $fold_n  $row_b 2 -1.0 $fold_n  $row_b 4 -1.0 $fold_p] {
        set x [strip $device $k]
        set y [expr {[dict get $device y] + ($device eq $row_a ? 0.45 : -0.45)}]
        via 2 $x $y
        hwire m3 $y $x [expr {$x + $dx}]
        via 3 [expr {$x + $dx}] $y
        vwire m4 [expr {$x + $dx}] $y $bus
        via 3 [expr {$x + $dx}] $bus
    }

    # pcascode sink drain
    set pcascode_x 4.5
    set y [expr {$b_y - 0.45}]
    via 2 [strip $row_b 0] $y
    hwire m3 $y $pcascode_x [strip $row_b 0]
    via 3 $pcascode_x $y

    # NMOS CASCODES AND PULL-DOWNS
    set y3 16.5
    set cascode_p [mos cascode_np sg13_hv_nmos 43.1 $y3 4 1 1]   ;# xcascode_np 4/1
    set cascode_n [mos cascode_nn sg13_hv_nmos 51.1 $y3 4 1 1]   ;# xcascode_nn 4/1
    set diode [mos ncascode_diode sg13_hv_nmos 20.0 $y3 1 14 1]  ;# xncascode_diode 1/14
    set out_off [mos out_off sg13_hv_nmos 75.0 $y3 1 0.45 1]     ;# xout_off 1/0.45
    set nbias_off [mos nbias_off sg13_hv_nmos 78.0 $y3 1 0.45 1] ;# xnbias_off 1/0.45
    set ncascode_off [mos ncascode_off sg13_hv_nmos 81.0 $y3 1 0.45 1] ;# xncascode_off 1/0.45

    # ncascode line on the cascode gates, the diode and its pull-down
    set ncascode [gate $cascode_p top]
    hwire m3 $ncascode [strip $diode 0] [strip $ncascode_off 0]
    via 2 [finger $cascode_p 0] $ncascode
    via 2 [finger $cascode_n 0] $ncascode
    via 2 [finger $diode 0] [gate $diode top]
    vwire m3 [finger $diode 0] [gate $diode top] $ncascode
    via 2 [strip $diode 0] $y3
    vwire m3 [strip $diode 0] $y3 $ncascode
    via 2 [strip $ncascode_off 0] $y3
    vwire m3 [strip $ncascode_off 0] $y3 $ncascode

    # diode source down to the row vss line
    via 2 [strip $diode 1] $y3
    vwire m3 [strip $diode 1] $y3 [expr {$b_y + 0.45}]

    # cascode sources down to the fold buses, drains up on M4
    foreach {device bus} [list $cascode_p $fold_p $cascode_n $fold_n] {
        set x [strip $device 1]
        stack $x $y3 2 4
        riser $x $y3 $bus
        stack [strip $device 0] $y3 2 4
    }
    set mirror_x [strip $cascode_p 0]
    set out_x [strip $cascode_n 0]

    # pull-down sources to vss, gates on the off line
    set off_low 15.0
    hwire m3 $off_low 65.5 [finger $ncascode_off 0]
    foreach device [list $out_off $nbias_off $ncascode_off] {
        set x [strip $device 1]
        stack $x $y3 2 4
        vwire m4 $x $y3 [expr {$b_y + 0.45}]
        via 3 $x [expr {$b_y + 0.45}]
        gate_tab $device 0 bottom $off_low
        gate_tab $device 0 top [expr {[gate $device top] + 0.4}] 0
    }
    set x [strip $nbias_off 0]
    stack $x $y3 2 4
    riser $x $y3 6.5
    set out_off_x [strip $out_off 0]
    stack $out_off_x $y3 2 4

    # TIES AND RAILS OF THE NMOS BANDS
    ring ptap 1.0 0.85 93.0 20.4
    rect m3 0.0 0.0 $right 2.0
    foreach x {5.0 20.0 35.0 50.0 65.0 80.0} {
        stack $x 0.85 1 3
    }
    vwire m3 2.5 1.0 [expr {$b_y + 0.45}] 0.6
    vwire m3 91.0 1.0 [expr {$b_y + 0.45}] 0.6

    # INPUT PAIR
    # xinp and xinn (60/1.6 um, 6 fingers each) as A B B A A B B A A B B A between two dummies;
    # the dummies are tied to fold_p on every terminal, so they carry nothing
    set y4 30.0
    set pair [mos pair sg13_hv_pmos 47.1 $y4 10 1.6 14]
    set pair_p [expr {$y4 - 3.0}]
    set pair_n [expr {$y4 - 1.5}]
    set tail [expr {$y4 + 2.0}]
    hwire m3 $pair_p [strip $pair 0] [strip $pair 14]
    hwire m3 $pair_n [strip $pair 3] [strip $pair 11]
    hwire m3 $tail 31.2 [strip $pair 12] 1.0
    foreach k {0 1 5 9 13 14} {
        via 2 [strip $pair $k] $pair_p
    }
    foreach k {3 7 11} {
        via 2 [strip $pair $k] $pair_n
    }
    foreach k {2 4 6 8 10 12} {
        via 2 [strip $pair $k] $tail 1 2
    }

    # gates: inp on the top bars of A, inn on the bottom bars of B
    set inp [gate $pair top]
    set inn [gate $pair bottom]
    hwire m3 $inp 0.2 [finger $pair 12]
    hwire m3 $inn 0.2 [finger $pair 11]
    foreach f {1 4 5 8 9 12} {
        via 2 [finger $pair $f] $inp
    }
    foreach f {2 3 6 7 10 11} {
        via 2 [finger $pair $f] $inn
    }
    foreach {f k} {0 0 13 14} {
        set x [strip $pair $k]
        set bar [gate $pair bottom]
        set bar_x [finger $pair $f]
        rect m2 [expr {min($x - 0.1, $bar_x)}] [expr {$bar - 0.145}] [expr {max($x + 0.1, $bar_x)}] [expr {$bar + 0.4}]
    }

    # fold lines down to the buses
    foreach {x from bus} [list 46.0 $pair_p $fold_p 48.2 $pair_n $fold_n] {
        via 3 $x $from
        riser $x $from $bus
    }

    # tail well
    ring ntap 31.2 23.5 63.0 36.5
    stack 31.2 $tail 1 3

    # PMOS CASCODES
    set y5a 44.5
    set cascode_pp [mos cascode_pp sg13_hv_pmos 43.1 $y5a 4 1 1]     ;# xcascode_pp 4/1
    set cascode_pn [mos cascode_pn sg13_hv_pmos 51.1 $y5a 4 1 1]     ;# xcascode_pn 4/1
    set pdiode [mos pcascode_diode sg13_hv_pmos 20.0 $y5a 1 14 1]    ;# xpcascode_diode 1/14

    # pcascode line under the cascodes, from the sink in the NMOS band
    set pcascode [gate $cascode_pp bottom]
    hwire m3 $pcascode $pcascode_x [finger $cascode_pn 0]
    vwire m4 $pcascode_x [expr {$b_y - 0.45}] $pcascode
    via 3 $pcascode_x $pcascode
    via 2 [finger $cascode_pp 0] $pcascode
    via 2 [finger $cascode_pn 0] $pcascode
    via 2 [finger $pdiode 0] [gate $pdiode bottom]
    vwire m3 [finger $pdiode 0] [gate $pdiode bottom] $pcascode
    via 2 [strip $pdiode 0] $y5a
    vwire m3 [strip $pdiode 0] $y5a $pcascode

    # mirror and out: straight up from the NMOS cascodes
    stack $mirror_x $y5a 2 4
    stack $out_x $y5a 2 4
    set out_y 38.45
    vwire m4 $out_x $y3 $y5a
    via 3 $out_x $out_y
    riser $out_off_x $y3 $out_y
    hwire m3 $out_y 0.2 100.0

    # PMOS MIRROR
    # xtop_p and xtop_n (4/8 um each) as two fingers each, A B B A
    set y5b 49.5
    set top_pair [mos mirror sg13_hv_pmos 47.1 $y5b 2 8 4]
    set top_p_bus 47.5
    set vdda_mirror [expr {$y5b + 0.45}]
    set pads [expr {$y5b - 0.45}]
    hwire m3 $vdda_mirror 29.0 [strip $top_pair 3]
    via 2 [strip $top_pair 1] $vdda_mirror
    via 2 [strip $top_pair 3] $vdda_mirror
    hwire m3 $top_p_bus [strip $top_pair 0] [strip $top_pair 4]
    foreach k {0 4} {
        stack [strip $top_pair $k] $pads 2 4
        vwire m4 [strip $top_pair $k] $pads $top_p_bus
        via 3 [strip $top_pair $k] $top_p_bus
    }

    # top_p and top_n to the cascode sources
    set jog [expr {$y5a + 1.0}]
    set x [strip $cascode_pp 1]
    stack $x $jog 2 4
    riser $x $jog $top_p_bus
    stack [strip $top_pair 2] $pads 2 4
    vwire m4 [strip $top_pair 2] $pads $jog
    via 3 [strip $top_pair 2] $jog
    hwire m3 $jog [strip $top_pair 2] [strip $cascode_pn 1]
    via 2 [strip $cascode_pn 1] $jog

    # mirror gate line, fed from the mirror node
    set mirror_gate [gate $top_pair top]
    hwire m3 $mirror_gate [finger $top_pair 0] [finger $top_pair 3]
    foreach f {0 1 2 3} {
        via 2 [finger $top_pair $f] $mirror_gate
    }
    riser $mirror_x $y3 $mirror_gate

    # REFERENCE AND SWITCHES
    # xdiode1, xdiode2, xtail (8/4 um, 4 fingers), xsink_source and xncascode_source (2/4 um)
    # share one gate: sink_drain, tail_drain, ib, tail_drain, ncascode_drain
    set y6 55.0
    set reference [mos reference sg13_hv_pmos 35.0 $y6 2 4 8]
    set tail_switch [mos tail_switch sg13_hv_pmos 57.0 $y6 2 0.4 1]     ;# xtail_switch 2/0.4
    set sink_switch [mos sink_switch sg13_hv_pmos 60.0 $y6 1 0.4 1]     ;# xsink_switch 1/0.4
    set ncascode_switch [mos ncascode_switch sg13_hv_pmos 63.0 $y6 1 0.4 1] ;# xncascode_switch 1/0.4

    set vdda_reference [expr {$y6 - 0.45}]
    set pads [expr {$y6 + 0.45}]
    set ib [gate $reference top]
    hwire m3 $vdda_reference [strip $reference 1] [strip $reference 7]
    foreach k {1 3 5 7} {
        via 2 [strip $reference $k] $vdda_reference
    }
    hwire m3 $ib 0.2 [finger $reference 7]
    foreach f {0 1 2 3 4 5 6 7} {
        via 2 [finger $reference $f] $ib
    }
    via 2 [strip $reference 4] $pads
    vwire m3 [strip $reference 4] $pads $ib

    # drains over the gate line and back down to their switches
    foreach {k height switch} [list 2 57.4 $tail_switch  6 57.4 $tail_switch  0 58.2 $sink_switch  8 59.0 $ncascode_switch] {
        set x [strip $reference $k]
        stack $x $pads 2 4
        riser $x $pads $height
        set to [strip $switch 1]
        hwire m3 $height $x $to
        via 3 $to $height
        vwire m4 $to $height $y6
        stack $to $y6 2 4
    }

    # switch outputs
    foreach {switch to} [list $tail_switch $tail  $sink_switch 6.5  $ncascode_switch $ncascode] {
        set x [strip $switch 0]
        stack $x $y6 2 4
        riser $x $y6 $to
    }

    # off line under the switches, down to the pull-downs
    set off_high 52.6
    hwire m3 $off_high 56.8 65.5
    foreach switch [list $tail_switch $sink_switch $ncascode_switch] {
        gate_tab $switch 0 bottom $off_high
        gate_tab $switch 0 top [expr {[gate $switch top] + 0.4}] 0
    }
    via 3 65.5 $off_high
    riser 65.5 $off_high $off_low

    # vdda tie ring and rail
    ring ntap 10.0 40.2 65.0 61.0
    rect m3 0.0 60.5 $right $cell_top
    foreach x {15.0 30.0 45.0 60.0} {
        stack $x 61.0 1 3
    }
    vwire m4 29.0 $y5a 61.5
    foreach y [list $vdda_mirror $vdda_reference 61.5] {
        via 3 29.0 $y
    }
    via 3 29.0 $y5a
    via 2 [strip $pdiode 1] $y5a
    hwire m3 $y5a [strip $pdiode 1] 29.0

    # COMPENSATION
    # xcomp 32 x 32 um; the top plate is out, taken up through TopVia1 and down to M4
    box 96.0um 2.5um 96.0um 2.5um
    magic::gencell sg13g2::cap_cmim comp w 32 l 32 wmax 32 lmax 32
    rect m6 98.9 34.0 101.1 38.6
    rect via5 99.27 36.77 100.73 38.23
    rect m5 99.17 36.67 100.83 38.33
    via 4 100.0 37.5 2 2
    riser 100.0 37.5 $out_y
    rect m5 110.0 0.5 114.0 3.0
    via 4 112.0 1.0 3 1
    via 3 112.0 1.0 3 1

    # ENABLE
    # level shifter above the capacitor: in and outb come out of its bottom edge on M2,
    # ok and okb cross it on M3, vddl runs under its vdda rail on M2
    set shift_x 100.0
    set shift_y 45.0
    place_shifter $shift_x $shift_y

    # off from outb to the switch and pull-down lines
    set outb_x [expr {$shift_x + 14.27}]
    set off_y 44.0
    rect m2 [expr {$outb_x - 0.17}] [expr {$off_y - 0.2}] [expr {$outb_x + 0.17}] [expr {$shift_y + 0.3}]
    via 2 $outb_x $off_y
    hwire m3 $off_y 65.5 $outb_x
    via 3 65.5 $off_y

    # en down from the top edge to the input
    set en_x [expr {$shift_x + 1.65}]
    set en_y 43.2

    # ok to the left, okb to the right, then up to the top edge with en
    set ok_x [expr {$shift_x - 1.5}]
    set okb_x [expr {$shift_x + 18.5}]
    shifter_inputs $shift_x $shift_y $en_x $en_y $ok_x $okb_x $cell_top

    # vddl from its M2 track
    set vddl_x [expr {$shift_x + 20.0}]
    set vddl_y [expr {$shift_y + 9.9}]
    hwire m2 $vddl_y [expr {$shift_x + 16.8}] $vddl_x 0.5
    stack $vddl_x $vddl_y 2 4
    vwire m4 $vddl_x $vddl_y [expr {$cell_top - 0.2}]

    # supplies: vdda up to the rail, vss down the right side under the capacitor
    foreach x {104.0 108.0 112.0} {
        stack $x [expr {$shift_y + 10.7}] 1 3
        vwire m3 $x [expr {$shift_y + 10.7}] 61.0
    }
    set vss_x [expr {$shift_x + 16.0}]
    stack $vss_x [expr {$shift_y + 0.3}] 1 4
    vwire m4 $vss_x [expr {$shift_y + 0.3}] 1.0
    via 3 $vss_x 1.0

    # PORTS
    pin inp m3 0.0 [expr {$inp - 0.2}] 0.6 [expr {$inp + 0.2}]
    pin inn m3 0.0 [expr {$inn - 0.2}] 0.6 [expr {$inn + 0.2}]
    pin out m3 0.0 [expr {$out_y - 0.2}] 0.6 [expr {$out_y + 0.2}]
    pin ib m3 0.0 [expr {$ib - 0.2}] 0.6 [expr {$ib + 0.2}]
    pin vdda m3 0.0 60.5 2.0 $cell_top
    pin vss m3 0.0 0.0 2.0 2.0
    pin en m4 [expr {$en_x - 0.2}] [expr {$cell_top - 0.6}] [expr {$en_x + 0.2}] $cell_top
    pin ok m4 [expr {$ok_x - 0.2}] [expr {$cell_top - 0.6}] [expr {$ok_x + 0.2}] $cell_top
    pin okb m4 [expr {$okb_x - 0.2}] [expr {$cell_top - 0.6}] [expr {$okb_x + 0.2}] $cell_top
    pin vddl m4 [expr {$vddl_x - 0.2}] [expr {$cell_top - 0.6}] [expr {$vddl_x + 0.2}] $cell_top
}
