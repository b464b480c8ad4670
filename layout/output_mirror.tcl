# OUTPUT MIRROR
# The triode array is on the right, next to the amplifier, with M1 at the centre of the
# 3 x 3 block of M1 and M2 units inside a ring of dummies. The source lines meet a trunk whose
# middle is the one vss star point, and the drain lines meet the B trunk fed by M4. a has a
# force pad and a sense pad at the M1 drain, and b a sense pad in the middle drain line, so
# the level above takes each sense wire from its own pad. M4, M3 and the pull-downs are in
# the middle; the return mirror, replica, PMOS sources and level shifter are on the left.

proc draw_output_mirror {} {
    cellname create output_mirror
    load output_mirror

    set mid 87.0
    # the array's left edge stays put as the unit length changes
    set unit_l 6
    set unit_pitch [expr {$unit_l + 1.5}]
    set unit_half [expr {($unit_l + 0.38) / 2.0}]
    set edge [expr {$mid + 11.0}]
    set column_0 [expr {$edge + $unit_half - 1.69}]
    set cell_top 67.2

    # TRIODE ARRAY
    # xm1 and xm2a to xm2h, 10/6 um each; dummies of the same size
    set row_0 8.0
    set units {}
    set names {m2a m2b m2c m2d m1 m2e m2f m2g m2h}
    for {set r 0} {$r < 5} {incr r} {
        for {set c 0} {$c < 5} {incr c} {
            set x [expr {$column_0 + $unit_pitch * $c}]
            set y [expr {$row_0 + 12.5 * $r}]
            if {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 3} {
                set name [lindex $names [expr {3 * ($r - 1) + $c - 1}]]
            } else {
                set name dummy_${r}_$c
            }
            dict set units $r $c [mos $name sg13_hv_nmos $x $y 10 $unit_l 1]
        }
    }
    set star_x [expr {$column_0 + 4 * $unit_pitch + $unit_half + 2.81}]
    set right [expr {$star_x + 4.5}]
    set b_x [expr {$edge - 4.5}]
    set gate_x [expr {$edge - 2.5}]

    # source lines, on every unit's source and both strips of each dummy
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$row_0 + 12.5 * $r}]
        rect m3 [expr {$edge - 2.4}] [expr {$y + 1.0}] [expr {$star_x + 1.0}] [expr {$y + 4.0}]
        for {set c 0} {$c < 5} {incr c} {
            set unit [dict get $units $r $c]
            via 2 [strip $unit 1] [expr {$y + 2.5}] 1 6
            if {$r == 0 || $r == 4 || $c == 0 || $c == 4} {
                via 2 [strip $unit 0] [expr {$y + 2.5}] 1 6
                set x [strip $unit 0]
                set bar [gate $unit bottom]
                rect m2 [expr {$x - 0.1}] [expr {$bar - 0.145}] [expr {$x + 0.7}] [expr {$y - 4.8}]
            }
        }
        via 3 $star_x [expr {$y + 2.5}] 4 6
    }

    # source trunk; the star point is its middle, the only way out to vss
    set star_y [expr {$row_0 + 27.5}]
    rect m4 [expr {$star_x - 1.0}] [expr {$row_0 + 1.0}] [expr {$star_x + 1.0}] [expr {$row_0 + 54.0}]
    rect m4 [expr {$star_x + 1.0}] [expr {$star_y - 1.0}] [expr {$right - 0.5}] [expr {$star_y + 1.0}]
    rect m4 [expr {$right - 1.5}] 0.3 [expr {$right - 0.5}] [expr {$star_y + 1.0}]
    via 3 [expr {$right - 1.0}] 1.0 2 3

    # OUTPUT CASCODE M4
    # xm4 40/1 um in four fingers, in the middle row
    set middle [expr {$row_0 + 25.0}]
    set m4 [mos m4 sg13_hv_nmos $mid $middle 10 1 4]
    foreach k {1 3} {
        via 2 [strip $m4 $k] [expr {$middle - 2.5}] 1 6
    }
    rect m3 [expr {[strip $m4 0] - 0.5}] [expr {$middle + 1.0}] [expr {[strip $m4 4] + 0.5}] [expr {$middle + 4.0}]
    foreach k {0 2 4} {
        via 2 [strip $m4 $k] [expr {$middle + 2.5}] 1 6
    }
    set out_x [strip $m4 2]
    set out_y [expr {$middle + 2.5}]
    via 3 $out_x $out_y 2 4
    set m4g_y [gate $m4 top]
    hwire m3 $m4g_y [expr {$mid - 6.0}] [finger $m4 3] 0.3
    foreach f {0 1 2 3} {
        via 2 [finger $m4 $f] $m4g_y
    }

    # drain lines and the B trunk; the middle line also runs under M4
    for {set r 1} {$r <= 3} {incr r} {
        set y [expr {$row_0 + 12.5 * $r}]
        set from [expr {$b_x - 1.5}]
        if {$r == 2} {
            set from [expr {[strip $m4 0] - 0.6}]
        }
        rect m3 $from [expr {$y - 4.0}] [expr {[strip [dict get $units $r 3] 0] + 0.6}] [expr {$y - 1.0}]
        for {set c 1} {$c <= 3} {incr c} {
            if {$r != 2 || $c != 2} {
                via 2 [strip [dict get $units $r $c] 0] [expr {$y - 2.5}] 1 6
            }
        }
        via 3 $b_x [expr {$y - 2.5}] 6 6
    }
    rect m4 [expr {$b_x - 1.5}] [expr {$row_0 + 8.5}] [expr {$b_x + 1.5}] [expr {$row_0 + 36.5}]

    # gate lines and their trunk
    for {set r 1} {$r <= 3} {incr r} {
        set y [gate [dict get $units $r 2] top]
        hwire m3 $y $gate_x [expr {[finger [dict get $units $r 3] 0] + 1.3}] 0.3
        for {set c 1} {$c <= 3} {incr c} {
            via 2 [finger [dict get $units $r $c] 0] $y
        }
        via 3 $gate_x $y
    }
    set gate_low 14.0
    vwire m4 $gate_x $gate_low [gate [dict get $units 3 2] top]
    via 3 $gate_x $gate_low

    # node A at the M1 drain: an M3 hub on the drain strip takes the current through a via
    # array of its own, and the sense via beside it carries none. Node B is sensed in the
    # middle of the middle drain line, over M1.
    set m1 [dict get $units 2 2]
    set a_y [dict get $m1 y]
    set a_x [expr {[strip $m1 0] + 0.2}]
    set a_sense_x [expr {[strip $m1 0] + 2.0}]
    rect m3 [expr {[strip $m1 0] - 0.4}] [expr {$a_y - 0.7}] [expr {$a_sense_x + 0.3}] [expr {$a_y + 0.7}]
    via 2 [strip $m1 0] $a_y 1 3
    via 3 $a_x $a_y 2 2
    via 3 $a_sense_x $a_y
    set b_sense_x [dict get $m1 x]
    set b_sense_y [expr {$a_y - 2.5}]
    via 3 $b_sense_x $b_sense_y

    # INPUT CASCODE M3
    # xm3a and xm3b, 4/1 um each, as two fingers on one source
    set m3 [mos m3 sg13_hv_nmos $mid 20.5 4 1 2]
    set fb_x [expr {$mid - 3.5}]
    set fb_y 19.5
    set cascode_y [gate $m3 top]
    hwire m3 $fb_y $fb_x [strip $m3 2]
    via 2 [strip $m3 0] $fb_y
    via 2 [strip $m3 2] $fb_y
    hwire m3 $cascode_y [expr {$mid - 8.0}] [finger $m3 1]
    via 2 [finger $m3 0] $cascode_y
    via 2 [finger $m3 1] $cascode_y

    # A wire: M3 source and the return sink to the M1 drain
    set a_wire 27.5
    set a_trunk 67.0
    stack [strip $m3 1] [dict get $m3 y] 2 4
    vwire m4 [strip $m3 1] [dict get $m3 y] $a_wire
    via 3 [strip $m3 1] $a_wire
    hwire m3 $a_wire $a_trunk $a_x
    via 3 $a_x $a_wire
    vwire m4 $a_x $a_wire $a_y

    # PULL-DOWNS
    # 1/0.45 um each, drains up to their nodes, sources down to the rail
    set pull_y 10.5
    set off_low 8.8
    set off_x [expr {$mid - 14.5}]
    set return_high 49.6
    foreach {name dx to} [list return_off -10.585 $return_high cascode_off -7.585 $cascode_y m4g_off -5.0 $m4g_y \
            out_off -2.345 $out_y gate_off -0.585 $gate_low a_off 2.415 $a_wire b_off 4.415 $b_sense_y] {
        set device [mos $name sg13_hv_nmos [expr {$mid + $dx}] $pull_y 1 0.45 1]
        gate_tab $device 0 bottom $off_low
        gate_tab $device 0 top [expr {[gate $device top] + 0.4}] 0
        set source [strip $device 1]
        stack $source $pull_y 2 4
        riser $source $pull_y 1.0
        set drain [strip $device 0]
        stack $drain $pull_y 2 4
        riser $drain $pull_y $to
        dict set pulls $name $drain
    }
    hwire m3 $off_low $off_x [expr {$mid + 4.415}]
    hwire m3 $gate_low [dict get $pulls gate_off] $gate_x
    set m4g_x [dict get $pulls m4g_off]

    # RETURN MIRROR
    # xreturn_diode 40/10 um in 10 fingers and xreturn_sink 76/10 um in 19 fingers, 4/10 each,
    # interleaved over rows of 6 fingers. Strips 2 and 4 of each row are double drains; the
    # diode takes one of them in each row, alternately, and a spare finger is a dummy on vss.
    set diode_fingers 10
    set sink_fingers 19
    set mirror_w 4
    set mirror_l 10
    set rows [expr {($diode_fingers + $sink_fingers + 5) / 6}]
    set diode_left $diode_fingers
    set sink_left $sink_fingers
    set row_x [expr {3.0 + (6 * ($mirror_l + 0.38) + 0.3) / 2.0}]
    set return_x 68.5
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {5.5 + 6.0 * $r}]
        set row [mos return_row_$r sg13_hv_nmos $row_x $y $mirror_w $mirror_l 6]
        set vss_y [expr {$y - 1.2}]
        set sink_y $y
        set band [expr {$y + 1.0}]
        hwire m3 $vss_y 1.8 [strip $row 6]
        hwire m3 $sink_y [strip $row 0] $a_trunk
        rect m3 [strip $row 0] $band [expr {$return_x + 0.2}] [expr {$y + 2.42}]
        foreach k {1 3 5} {
            via 2 [strip $row $k] $vss_y
        }
        via 3 1.8 $vss_y
        via 3 $a_trunk $sink_y
        via 3 $return_x [expr {$band + 0.4}]

        # drains: the diode's pair strip first, then the sink's strips, then dummies
        set pair [expr {$r % 2 ? 4 : 2}]
        set order [list $pair 0 [expr {6 - $pair}] 6]
        foreach k $order {
            set fingers [expr {$k == 0 || $k == 6 ? 1 : 2}]
            set gates [expr {$k == 0 ? {0} : ($k == 6 ? {5} : [list [expr {$k - 1}] $k])}]
            if {$k == $pair && $diode_left >= 2} {
                via 2 [strip $row $k] [expr {$band + 0.2}]
                incr diode_left -2
            } elseif {$sink_left >= $fingers} {
                via 2 [strip $row $k] $sink_y
                incr sink_left -$fingers
            } else {
                via 2 [strip $row $k] $vss_y
                foreach f $gates {
                    set bar [gate $row bottom]
                    set x [strip $row $k]
                    set toward [expr {$f < $k ? -0.7 : 0.7}]
                    rect m2 [expr {$x - 0.1 * ($toward > 0 ? 1 : -1)}] [expr {$bar - 0.145}] \
                        [expr {$x + $toward}] [expr {$y - 1.8}]
                }
                continue
            }
            foreach f $gates {
                via 2 [finger $row $f] [gate $row top]
            }
        }
    }
    set top_row [expr {5.5 + 6.0 * ($rows - 1)}]
    vwire m4 1.8 1.0 [expr {$top_row - 1.2}]
    via 3 1.8 1.0
    vwire m4 $a_trunk 5.5 [expr {max($top_row, $a_wire)}]
    via 3 $a_trunk $a_wire
    riser $return_x 6.9 $return_high

    # PMOS SOURCES
    # 4/10 um each, as diode1 bias1 return bias2 diode2, then the replica source: the two Ib
    # units sit symmetrically about the return sink's feed, which is 1% wider
    set p_y 59.5
    set switch_y 54.5
    set p_l 10
    set sources {}
    foreach {name p_w} {diode1 4 bias1 4 return_source 4.04 bias2 4 diode2 4 replica_source 4} {
        set x [expr {7.0 + 11.5 * [llength $sources]}]
        lappend sources [mos $name sg13_hv_pmos $x $p_y $p_w $p_l 1]
    }
    lassign $sources diode1 bias1 return_source bias2 diode2 replica_source
    set vdda_y [expr {$p_y - 1.0}]
    set pads [expr {$p_y + 1.0}]
    set ib_y [gate $diode1 top]
    hwire m3 $vdda_y [strip $diode1 1] 71.0
    vwire m3 71.0 $vdda_y 66.0
    hwire m3 $ib_y 0.2 [finger $replica_source 0]
    foreach device $sources {
        via 2 [strip $device 1] $vdda_y
        via 2 [finger $device 0] $ib_y
    }
    foreach device [list $diode1 $diode2] {
        via 2 [strip $device 0] $pads
        vwire m3 [strip $device 0] $pads $ib_y
    }
    foreach device [list $bias1 $return_source $bias2 $replica_source] {
        stack [strip $device 0] $pads 2 4
    }

    # SWITCHES
    # 1/0.4 um each, under the drain that feeds them; off high opens them
    set switches {}
    foreach {name device} [list bias_switch $bias1 return_switch $return_source replica_switch $replica_source] {
        set x [strip $device 0]
        vwire m4 $x $pads $switch_y
        stack $x $switch_y 2 4
        lappend switches [mos $name sg13_hv_pmos [expr {$x - 0.39}] $switch_y 1 0.4 1]
    }
    lassign $switches bias_switch return_switch replica_switch
    set ib_drain_y [expr {$switch_y + 1.3}]
    set x [strip $bias2 0]
    riser $x $pads $ib_drain_y
    hwire m3 $ib_drain_y [strip $bias1 0] $x
    via 3 [strip $bias1 0] $ib_drain_y

    set off_high [expr {$switch_y - 1.1}]
    hwire m3 $off_high [finger $bias_switch 0] $off_x
    foreach switch $switches {
        gate_tab $switch 0 bottom $off_high
        gate_tab $switch 0 top [expr {[gate $switch top] + 0.4}] 0
        stack [strip $switch 0] $switch_y 2 4
    }

    # fb, return_gate and cascode along the channel under the PMOS band
    set fb_high 48.0
    set cascode_high 48.8
    set x [strip $bias_switch 0]
    riser $x $switch_y $fb_high
    hwire m3 $fb_high $x $fb_x
    via 3 $fb_x $fb_high
    riser $fb_x $fb_high $fb_y
    set x [strip $return_switch 0]
    riser $x $switch_y $return_high
    hwire m3 $return_high $x [dict get $pulls return_off]
    set cascode_x [strip $replica_switch 0]
    set cascode_drop [expr {$mid - 4.2}]
    via 3 $cascode_x $cascode_high
    hwire m3 $cascode_high $cascode_x $cascode_drop
    via 3 $cascode_drop $cascode_high
    riser $cascode_drop $cascode_high $cascode_y

    # REPLICA
    # xreplica_cascode 4/1 um over xreplica_triode 1/2.5 um, under the replica switch
    set replica_cascode [mos replica_cascode sg13_hv_nmos [expr {$cascode_x + 0.69}] 42.0 4 1 1]
    set replica_triode [mos replica_triode sg13_hv_nmos [expr {$cascode_x + 1.38 + 1.44}] 37.0 1 2.5 1]
    stack $cascode_x 42.0 2 4
    via 2 [finger $replica_cascode 0] [gate $replica_cascode top]
    hwire m3 [gate $replica_cascode top] $cascode_x [finger $replica_cascode 0]
    via 3 $cascode_x [gate $replica_cascode top]
    set replica_a [strip $replica_cascode 1]
    via 2 $replica_a 41.0
    via 2 $replica_a 37.0
    vwire m3 $replica_a 37.0 41.0
    set triode_gate [gate $replica_triode bottom]
    via 2 [finger $replica_triode 0] $triode_gate
    hwire m3 $triode_gate $cascode_x [finger $replica_triode 0]
    via 3 $cascode_x $triode_gate
    vwire m4 $cascode_x $switch_y $triode_gate
    set x [strip $replica_triode 1]
    stack $x 37.0 2 4
    vwire m4 $x 37.0 33.0
    stack $x 33.0 1 4

    # ENABLE
    # level shifter over the return mirror: in and outb leave its bottom edge on M2, ok and
    # okb cross it on M3, vddl runs under its vdda rail on M2
    set shift_x 2.0
    set shift_y 35.0
    place_shifter $shift_x $shift_y
    set en_x [expr {$shift_x + 1.65}]
    set en_y [expr {$shift_y - 1.0}]
    rect m2 [expr {$en_x - 0.15}] [expr {$en_y - 0.2}] [expr {$en_x + 0.15}] [expr {$shift_y + 0.3}]
    via 2 $en_x $en_y
    hwire m3 $en_y 0.2 $en_x
    set outb_x [expr {$shift_x + 14.27}]
    set off_y [expr {$shift_y - 1.3}]
    rect m2 [expr {$outb_x - 0.17}] [expr {$off_y - 0.2}] [expr {$outb_x + 0.17}] [expr {$shift_y + 0.3}]
    via 2 $outb_x $off_y
    hwire m3 $off_y $outb_x $off_x
    via 3 $off_x $off_y
    vwire m4 $off_x $off_high $off_low
    via 3 $off_x $off_high
    via 3 $off_x $off_low
    hwire m3 [expr {$shift_y + 6.5}] 0.15 $shift_x 0.3
    hwire m3 [expr {$shift_y + 7.05}] 0.15 $shift_x 0.3
    hwire m2 [expr {$shift_y + 9.9}] 0.25 $shift_x 0.5
    stack 10.0 [expr {$shift_y + 10.7}] 1 3
    vwire m3 10.0 [expr {$shift_y + 10.7}] 51.5
    stack 10.0 51.5 1 3
    stack 6.0 [expr {$shift_y + 0.3}] 1 4
    vwire m4 6.0 [expr {$shift_y + 0.3}] 33.0
    stack 6.0 33.0 1 4

    # TIES AND RAILS
    ring ntap 0.9 51.5 71.8 65.8
    ring ptap 0.8 1.0 70.0 33.0
    ring ptap [expr {$edge - 3.0}] 1.0 [expr {$star_x + 2.3}] 64.6
    # The ring alone leaves the middle column of the triode array over 20 um from a tie (LU.b):
    # two ties cross the array in the row gaps on either side of the M1 row, symmetric about M1.
    foreach r {1 2} {
        set y [expr {$row_0 + 12.5 * $r + 6.25}]
        ptap [expr {$edge - 3.0}] [expr {$y - 0.1}] [expr {$star_x + 2.3}] [expr {$y + 0.1}]
    }
    rect m3 0.0 0.0 $right 2.0
    rect m3 0.0 65.2 $right $cell_top
    foreach x [list 4.0 20.0 36.0 52.0 $edge [expr {$edge + 8.0}] [expr {$edge + 16.0}] [expr {$edge + 24.0}] \
            [expr {$edge + 32.0}]] {
        stack $x 1.0 1 3
    }
    foreach x {5.0 25.0 45.0 65.0} {
        stack $x 65.8 1 3
    }

    # PORTS
    pin a m4 [expr {$a_x - 0.4}] [expr {$a_y - 0.4}] [expr {$a_x + 0.4}] [expr {$a_y + 0.4}]
    pin a m4 [expr {$a_sense_x - 0.2}] [expr {$a_y - 0.2}] [expr {$a_sense_x + 0.2}] [expr {$a_y + 0.2}]
    pin b m4 [expr {$b_sense_x - 0.3}] [expr {$b_sense_y - 0.3}] [expr {$b_sense_x + 0.3}] [expr {$b_sense_y + 0.3}]
    pin out m4 [expr {$out_x - 0.4}] [expr {$out_y - 0.9}] [expr {$out_x + 0.4}] [expr {$out_y + 0.9}]
    pin m4g m4 [expr {$m4g_x - 0.3}] [expr {$m4g_y - 0.3}] [expr {$m4g_x + 0.3}] [expr {$m4g_y + 0.3}]
    pin fb m4 [expr {$fb_x - 0.3}] [expr {$fb_y - 0.3}] [expr {$fb_x + 0.3}] [expr {$fb_y + 0.3}]
    pin gate m4 [expr {$gate_x - 0.3}] [expr {$gate_low - 0.3}] [expr {$gate_x + 0.3}] [expr {$gate_low + 0.3}]
    pin ib m3 0.0 [expr {$ib_y - 0.2}] 0.6 [expr {$ib_y + 0.2}]
    pin en m3 0.0 [expr {$en_y - 0.2}] 0.6 [expr {$en_y + 0.2}]
    pin ok m3 0.0 [expr {$shift_y + 6.35}] 0.6 [expr {$shift_y + 6.65}]
    pin okb m3 0.0 [expr {$shift_y + 6.9}] 0.6 [expr {$shift_y + 7.2}]
    pin vddl m2 0.0 [expr {$shift_y + 9.65}] 0.6 [expr {$shift_y + 10.15}]
    pin vdda m3 0.0 65.2 2.0 $cell_top
    pin vss m3 0.0 0.0 2.0 2.0
}
