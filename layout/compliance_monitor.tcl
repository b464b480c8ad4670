# COMPLIANCE MONITOR
# NMOS in a substrate ring at the bottom, the two vdda PMOS in a well above them and the level
# shifter on top. The output PMOS sits right of the M4 buses in a well of its own on vddl.
# Every pin but comp_hit is on the top edge, so the core can reach them from one side.

proc draw_compliance_monitor {} {
    cellname create compliance_monitor
    load compliance_monitor

    set rail_x 1.2
    set m4g_x 3.5
    set device_x 6.0
    set buses {sense 30.0 on 31.0 limit 32.0 comp_hit 33.0 vddl 34.0}
    set right 43.0
    set shift_x 4.0
    set shift_y 30.5
    set cell_top [expr {$shift_y + 11.8}]

    # NMOS COLUMN AND PMOS COLUMN
    # name, type, w, l, y, left strip net, right strip net, gate net; a left strip on vss or
    # vdda goes to the rail, any other net goes right on a track of its own
    set column {
        outn sg13_hv_nmos 0.3 0.6 4.5 vss comp_hit sense
        switch sg13_hv_nmos 0.3 0.6 8.5 limit sense on
        sense sg13_hv_pmos 0.3 2 21.5 vdda sense m4g
        hold sg13_hv_pmos 0.3 0.6 25.0 vdda sense on
    }
    set spans {}
    foreach {name type w l y left_net right_net gate_net} $column {
        set device [mos $name $type $device_x $y $w $l 1 botc 0]
        set right_y [expr {$y - 0.8}]
        set left_y $right_y
        if {$left_net ni {vss vdda}} {
            set right_y [expr {$y - 1.5}]
        }
        strip_tab [strip $device 0] $y $left_y
        strip_tab [strip $device 1] $y $right_y
        if {$left_net in {vss vdda}} {
            hwire m3 $left_y $rail_x [strip $device 0]
            via 3 $rail_x $left_y
        } else {
            hwire m3 $left_y [strip $device 0] [dict get $buses $left_net]
            via 3 [dict get $buses $left_net] $left_y
            dict lappend spans $left_net $left_y
        }
        hwire m3 $right_y [strip $device 1] [dict get $buses $right_net]
        via 3 [dict get $buses $right_net] $right_y
        dict lappend spans $right_net $right_y
        set gate_y [expr {[gate $device top] + 1.0}]
        gate_tab $device 0 top $gate_y
        if {$gate_net eq "m4g"} {
            hwire m3 $gate_y $m4g_x $device_x
            via 3 $m4g_x $gate_y
            set m4g_low $gate_y
        } else {
            hwire m3 $gate_y $device_x [dict get $buses $gate_net]
            via 3 [dict get $buses $gate_net] $gate_y
            dict lappend spans $gate_net $gate_y
        }
    }

    # CURRENT LIMIT
    # xlimit 0.3/20 um, its left strip under the column's
    set limit_y 12.5
    set limit_x [expr {$device_x - 0.49 + 10.19}]
    set limit [mos limit sg13_hv_nmos $limit_x $limit_y 0.3 20 1 botc 0]
    set strip_y [expr {$limit_y - 0.8}]
    strip_tab [strip $limit 0] $limit_y $strip_y
    strip_tab [strip $limit 1] $limit_y $strip_y
    hwire m3 $strip_y $rail_x [strip $limit 0]
    via 3 $rail_x $strip_y
    hwire m3 $strip_y [strip $limit 1] [dict get $buses limit]
    via 3 [dict get $buses limit] $strip_y
    dict lappend spans limit $strip_y
    set gate_y [expr {[gate $limit top] + 1.0}]
    gate_tab $limit 0 top $gate_y
    hwire m3 $gate_y $limit_x [dict get $buses vddl]
    via 3 [dict get $buses vddl] $gate_y
    dict lappend spans vddl $gate_y

    # OUTPUT PMOS
    # xoutp 1/0.6 um with its source and well on vddl; the drain leaves on a tab below
    set outp_x 39.0
    set outp_y 17.0
    set outp [mos outp sg13_hv_pmos $outp_x $outp_y 1 0.6 1 botc 0]
    via 2 [strip $outp 0] $outp_y
    set drain_y [expr {$outp_y - 1.5}]
    strip_tab [strip $outp 1] $outp_y $drain_y
    set gate_y [expr {[gate $outp top] + 1.0}]
    gate_tab $outp 0 top $gate_y
    ring ntap 36.5 14.0 41.5 20.0
    stack 36.5 $outp_y 1 3
    hwire m3 $outp_y [dict get $buses vddl] [strip $outp 0]
    via 3 [dict get $buses vddl] $outp_y
    hwire m3 $drain_y [dict get $buses comp_hit] [strip $outp 1]
    via 3 [dict get $buses comp_hit] $drain_y
    hwire m3 $gate_y [dict get $buses sense] $outp_x
    via 3 [dict get $buses sense] $gate_y
    dict lappend spans vddl $outp_y
    dict lappend spans comp_hit $drain_y
    dict lappend spans sense $gate_y

    # ENABLE
    place_shifter $shift_x $shift_y
    lassign [child_pin compliance_monitor level_shifter out] left bottom edge upper
    set out_x [expr {$shift_x + ($left + $edge) / 2.0}]
    set out_y [expr {$shift_y - 0.8}]
    rect m2 [expr {$out_x - 0.15}] [expr {$out_y - 0.2}] [expr {$out_x + 0.15}] [expr {$shift_y + 0.3}]
    via 2 $out_x $out_y
    hwire m3 $out_y $out_x [dict get $buses on]
    via 3 [dict get $buses on] $out_y
    dict lappend spans on $out_y

    # en from the top edge down past the shifter to its input
    set en_x [expr {$shift_x + 1.65}]
    set en_y [expr {$shift_y - 1.2}]

    # ok to the left, okb to the right, then up to the top edge with en
    set ok_x 2.5
    set okb_x [expr {$shift_x + 18.5}]
    shifter_inputs $shift_x $shift_y $en_x $en_y $ok_x $okb_x $cell_top

    # vddl from its M2 track to the bus
    set vddl_y [expr {$shift_y + 9.9}]
    hwire m2 $vddl_y [expr {$shift_x + 16.8}] [dict get $buses vddl] 0.5
    stack [dict get $buses vddl] $vddl_y 2 4
    dict lappend spans vddl $vddl_y

    # BUSES
    # comp_hit runs down to its pin and vddl up to its own
    foreach {net x} $buses {
        set ys [dict get $spans $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net eq "comp_hit"} {
            set low 0.3
        }
        if {$net eq "vddl"} {
            set high [expr {$cell_top - 0.2}]
        }
        vwire m4 $x $low $high
    }
    vwire m4 $m4g_x $m4g_low [expr {$cell_top - 0.2}]

    # TIES AND RAILS
    # vss on the rail below the substrate ring and on a riser at the shifter's tie; vdda on the
    # rail above the well and along the top
    ring ptap $rail_x 1.0 28.0 15.5
    ring ntap $rail_x 18.5 11.0 28.0
    rect m3 0.0 0.0 $right 2.0
    foreach x {5.0 12.0 20.0 26.0} {
        stack $x 1.0 1 3
    }
    vwire m4 $rail_x 0.3 $strip_y
    via 3 $rail_x 1.0
    stack $rail_x 18.5 1 4
    vwire m4 $rail_x 18.5 [expr {$cell_top - 0.2}]

    set vss_x [expr {$shift_x + 16.0}]
    stack $vss_x [expr {$shift_y + 0.3}] 1 4
    vwire m4 $vss_x 1.0 [expr {$cell_top - 0.2}]
    via 3 $vss_x 1.0

    rect m3 0.0 [expr {$shift_y + 10.4}] [expr {$shift_x + 17.0}] $cell_top
    foreach x [list [expr {$shift_x + 4.0}] [expr {$shift_x + 9.0}] [expr {$shift_x + 14.0}]] {
        stack $x [expr {$shift_y + 10.7}] 1 3
    }
    via 3 $rail_x [expr {$shift_y + 11.0}]

    # PORTS
    foreach {net x} [list vdda $rail_x ok $ok_x m4g $m4g_x en $en_x vss $vss_x okb $okb_x \
            vddl [dict get $buses vddl]] {
        pin $net m4 [expr {$x - 0.2}] [expr {$cell_top - 0.6}] [expr {$x + 0.2}] $cell_top
    }
    set x [dict get $buses comp_hit]
    pin comp_hit m4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.6
}
