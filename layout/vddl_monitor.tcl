# VDDL MONITOR
# The detector and the three inverters are stacked at the left, NMOS under PMOS, with their
# nets on M4 buses beside them. The 100 um pull-up chain runs in eight rows above, joined end
# to end in a meander, and the release device sits in a well of its own, tied to reservoir.

proc draw_vddl_monitor {} {
    cellname create vddl_monitor
    load vddl_monitor

    set device_x 6.0
    set rail_x 1.2
    set buses {sense 12.5 okraw 13.5 okb 14.5 ok 15.5 vddl 16.5 reservoir 17.5}
    set right 108.0
    set cell_top 73.6

    # DETECTOR AND INVERTERS
    # name, type, w, l, y, right strip net, gate net
    set column {
        sense sg13_hv_nmos 1.2 0.6 5.0 sense vddl
        inv1n sg13_hv_nmos 1.4 0.6 9.0 okraw sense
        inv2n sg13_hv_nmos 1.4 0.6 13.0 okb okraw
        inv3n sg13_hv_nmos 2.7 0.6 17.5 ok okb
        inv1p sg13_hv_pmos 0.5 0.6 27.0 okraw sense
        inv2p sg13_hv_pmos 3 0.6 31.0 okb okraw
        inv3p sg13_hv_pmos 6 0.6 38.5 ok okb
    }
    set spans {}
    foreach {name type w l y drain gate_net} $column {
        if {$w < 1} {
            set device [mos $name $type $device_x $y $w $l 1 botc 0]
            set strip_y [expr {$y - 0.8}]
            foreach side {0 1} {
                strip_tab [strip $device $side] $y $strip_y
            }
        } else {
            set device [mos $name $type $device_x $y $w $l 1]
            set strip_y $y
            via 2 [strip $device 0] $y
            via 2 [strip $device 1] $y
            gate_tab $device 0 bottom [expr {[gate $device bottom] - 0.2}] 0
        }
        hwire m3 $strip_y $rail_x [strip $device 0]
        via 3 $rail_x $strip_y
        hwire m3 $strip_y [strip $device 1] [dict get $buses $drain]
        via 3 [dict get $buses $drain] $strip_y
        set gate_y [expr {[gate $device top] + 1.0}]
        gate_tab $device 0 top $gate_y
        hwire m3 $gate_y $device_x [dict get $buses $gate_net]
        via 3 [dict get $buses $gate_net] $gate_y
        dict lappend spans $drain $strip_y
        dict lappend spans $gate_net $gate_y
    }

    # STORE
    # xstore 3/3 um, a gate capacitor on reservoir with both strips on vdda
    set store_y 46.0
    set store [mos store sg13_hv_pmos $device_x $store_y 3 3 1]
    via 2 [strip $store 0] $store_y 1 2
    via 2 [strip $store 1] $store_y 1 2
    hwire m3 $store_y $rail_x [strip $store 1]
    via 3 $rail_x $store_y
    set x [expr {$device_x + 1.0}]
    via 2 $x [gate $store top]
    hwire m3 [gate $store top] $x [dict get $buses reservoir]
    via 3 [dict get $buses reservoir] [gate $store top]
    dict lappend spans reservoir [gate $store top]

    # HOLD AND RELEASE
    # 0.3 um wide, with every net leaving to the left on its own track
    foreach {name x y l source_net drain_net gate_net} {hold 30.0 50.5 20 vdda sense okraw
            release 30.0 9.5 2 reservoir sense vddl} {
        set device [mos $name sg13_hv_pmos $x $y 0.3 $l 1 botc 0]
        set source_y [expr {$y - 0.8}]
        set drain_y [expr {$y - 1.5}]
        strip_tab [strip $device 0] $y $source_y
        strip_tab [strip $device 1] $y $drain_y
        set gate_y [expr {[gate $device top] + 0.9}]
        gate_tab $device 0 top $gate_y
        if {$source_net eq "vdda"} {
            hwire m3 $source_y $rail_x [strip $device 0]
            via 3 $rail_x $source_y
        } else {
            hwire m3 $source_y [dict get $buses $source_net] [strip $device 0]
            via 3 [dict get $buses $source_net] $source_y
            dict lappend spans $source_net $source_y
        }
        hwire m3 $drain_y [dict get $buses $drain_net] [strip $device 1]
        via 3 [dict get $buses $drain_net] $drain_y
        hwire m3 $gate_y [dict get $buses $gate_net] $x
        via 3 [dict get $buses $gate_net] $gate_y
        dict lappend spans $drain_net $drain_y
        dict lappend spans $gate_net $gate_y
    }
    # the release device's own well, on reservoir
    ring ntap 26.0 7.0 34.0 13.6
    stack 26.0 8.7 1 3

    # PULL-UP CHAIN
    # xpull1 to xpull8, 0.3/100 um, in rows joined alternately at the right and left ends;
    # every strip is taken on a tab below its row
    set chain_x 54.0
    set gate_trunk 60.0
    set chain_0 54.0
    set chain_pitch 2.5
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$chain_0 + $chain_pitch * $k}]
        set row [mos pull[expr {$k + 1}] sg13_hv_pmos $chain_x $y 0.3 100 1 botc 0]
        set low [expr {$y - 0.8}]
        foreach side {0 1} {
            strip_tab [strip $row $side] $y $low
        }
        via 2 $gate_trunk [gate $row top]
        via 3 $gate_trunk [gate $row top]
        if {$k < 7} {
            set side [expr {$k % 2 == 0 ? 1 : 0}]
            vwire m3 [strip $row $side] $low [expr {$low + $chain_pitch}]
        }
    }
    set first_low [expr {$chain_0 - 0.8}]
    set last_low [expr {$chain_0 + 7 * $chain_pitch - 0.8}]
    hwire m3 $first_low [strip $row 0] $gate_trunk
    via 3 $gate_trunk $first_low
    via 3 [dict get $buses reservoir] $first_low
    dict lappend spans reservoir $first_low
    vwire m4 $gate_trunk $first_low [gate $row top]
    hwire m3 $last_low $rail_x [strip $row 0]
    via 3 $rail_x $last_low

    # BUSES
    # ok, okb and vddl run down to their pins on the bottom edge
    foreach {net x} $buses {
        set ys [dict get $spans $net]
        set low [tcl::mathfunc::min {*}$ys]
        if {$net in {ok okb vddl}} {
            set low 0.3
        }
        vwire m4 $x $low [tcl::mathfunc::max {*}$ys]
    }
    vwire m4 $rail_x 0.3 17.5
    vwire m4 $rail_x 24.5 [expr {$cell_top - 0.6}]

    # TIES AND RAILS
    ring ptap $rail_x 1.0 20.0 21.5
    ring ntap $rail_x 24.5 [expr {$right - 1.0}] 73.0
    # a tie across the well between the hold device and the chain, to keep every PMOS within
    # 20 um of one (LU.a)
    ntap $rail_x 52.2 [expr {$right - 1.0}] 52.4
    rect m3 0.0 0.0 $right 2.0
    rect m3 0.0 [expr {$cell_top - 1.2}] $right $cell_top
    foreach x {5.0 10.0 19.0} {
        stack $x 1.0 1 3
    }
    via 3 $rail_x 1.0
    stack $rail_x 24.5 1 4
    via 3 $rail_x [expr {$cell_top - 0.6}]
    foreach x {10.0 30.0 50.0 70.0 90.0 105.0} {
        stack $x 73.0 1 3
    }

    # PORTS
    foreach net {ok okb vddl} {
        set x [dict get $buses $net]
        pin $net m4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.6
    }
    pin vdda m3 0.0 [expr {$cell_top - 1.2}] 2.0 $cell_top
    pin vss m3 0.0 0.0 2.0 2.0
}
