# VDDL MONITOR
# The three inverters are stacked at the left, NMOS under PMOS, with their nets on M4 buses
# beside them. The 45 um detector lies along the bottom in a tie ring of its own, and the
# release switch has a well tied to reservoir. The reference chain runs in eight rows at the top,
# joined end to end in a meander, with its gates on an M4 trunk down to the vss rail, and the
# anchors of its inner nodes sit in a row below it.

proc draw_vddl_monitor {} {
    cellname create vddl_monitor
    load vddl_monitor

    set device_x 6.0
    set rail_x 1.2
    # sense sits between bias and okb, away from okraw and vddl, whose edges would pull it back
    set buses {okraw 11.5 bias 12.5 sense 13.5 okb 14.5 ok 15.5 vddl 16.5 reservoir 17.5}
    set right 108.0
    set cell_top 73.6

    # INVERTERS
    # name, type, w, l, y, right strip net, gate net
    set column {
        inv1n sg13_hv_nmos 1 0.6 9.0 okraw sense
        inv2n sg13_hv_nmos 1.4 0.6 13.0 okb okraw
        inv3n sg13_hv_nmos 2.7 0.6 17.5 ok okb
        inv1p sg13_hv_pmos 0.3 2 27.0 okraw sense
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

    # DETECTOR
    # xsense 0.3/45 um, drain on the left towards the buses, source dropped onto the vss rail
    set sense_x 46.5
    set sense_y 4.3
    set sense [mos sense sg13_hv_nmos $sense_x $sense_y 0.3 45 1 botc 0]
    set tab_y [expr {$sense_y - 0.8}]
    foreach side {0 1} {
        strip_tab [strip $sense $side] $sense_y $tab_y
    }
    hwire m3 $tab_y [dict get $buses sense] [strip $sense 0]
    via 3 [dict get $buses sense] $tab_y
    vwire m3 [strip $sense 1] 1.0 $tab_y
    set gate_y [expr {[gate $sense top] + 1.0}]
    gate_tab $sense 0 top $gate_y
    hwire m3 $gate_y [dict get $buses vddl] $sense_x
    via 3 [dict get $buses vddl] $gate_y
    dict lappend spans sense $tab_y
    dict lappend spans vddl $gate_y
    ring ptap 21.0 1.0 71.5 7.5
    foreach x {24.0 40.0 52.0 70.0} {
        stack $x 1.0 1 3
    }

    # STORE
    # xstore 5/5 um, a gate capacitor on reservoir with both strips on vdda
    set store_y 47.0
    set store [mos store sg13_hv_pmos $device_x $store_y 5 5 1]
    via 2 [strip $store 0] $store_y 1 2
    via 2 [strip $store 1] $store_y 1 2
    hwire m3 $store_y $rail_x [strip $store 1]
    via 3 $rail_x $store_y
    set x [expr {$device_x + 1.0}]
    via 2 $x [gate $store top]
    hwire m3 [gate $store top] $x [dict get $buses reservoir]
    via 3 [dict get $buses reservoir] [gate $store top]
    dict lappend spans reservoir [gate $store top]

    # DIODE AND MIRROR
    # 1/4 um side by side in one orientation, their vdda strips facing and lifted to the top rail
    set pair_y 30.0
    set diode [mos diode sg13_hv_pmos 30.0 $pair_y 1 4 1]
    set mirror [mos mirror sg13_hv_pmos 37.0 $pair_y 1 4 1]
    foreach device [list $diode $mirror] {
        via 2 [strip $device 0] $pair_y
        via 2 [strip $device 1] $pair_y
        gate_tab $device 0 bottom [expr {[gate $device bottom] - 0.2}] 0
        gate_tab $device 0 top [expr {[gate $device top] + 1.0}]
    }
    set supply_x [expr {([strip $diode 1] + [strip $mirror 0]) / 2.0}]
    hwire m3 $pair_y [strip $diode 1] [strip $mirror 0]
    via 3 $supply_x $pair_y
    vwire m4 $supply_x $pair_y [expr {$cell_top - 0.6}]
    via 3 $supply_x [expr {$cell_top - 0.6}]
    hwire m3 $pair_y [dict get $buses bias] [strip $diode 0]
    via 3 [dict get $buses bias] $pair_y
    set pair_gate_y [expr {[gate $diode top] + 1.0}]
    hwire m3 $pair_gate_y [dict get $buses bias] 37.0
    via 3 [dict get $buses bias] $pair_gate_y
    set out_y 35.0
    vwire m3 [strip $mirror 1] $pair_y $out_y
    hwire m3 $out_y [dict get $buses reservoir] [strip $mirror 1]
    via 3 [dict get $buses reservoir] $out_y
    dict lappend spans bias $pair_y $pair_gate_y
    dict lappend spans reservoir $out_y

    # RELEASE
    # 0.3/2 um, in a well of its own tied to reservoir, every net leaving to the left on its
    # own track
    foreach {name y gate_net} {release 13.0 vddl} {
        set x 30.0
        set device [mos $name sg13_hv_pmos $x $y 0.3 2 1 botc 0]
        set source_y [expr {$y - 0.8}]
        set drain_y [expr {$y - 1.5}]
        strip_tab [strip $device 0] $y $source_y
        strip_tab [strip $device 1] $y $drain_y
        set gate_y [expr {[gate $device top] + 0.9}]
        gate_tab $device 0 top $gate_y
        hwire m3 $source_y [dict get $buses reservoir] [strip $device 0]
        via 3 [dict get $buses reservoir] $source_y
        hwire m3 $drain_y [dict get $buses sense] [strip $device 1]
        via 3 [dict get $buses sense] $drain_y
        hwire m3 $gate_y [dict get $buses $gate_net] $x
        via 3 [dict get $buses $gate_net] $gate_y
        dict lappend spans reservoir $source_y
        dict lappend spans sense $drain_y
        dict lappend spans $gate_net $gate_y
        # the ring's left side meets the source track
        stack 26.0 $source_y 1 3
    }
    ring ntap 26.0 10.0 34.0 16.0

    # REFERENCE CHAIN
    # xchain1 to xchain8, 0.3/100 um, in rows joined alternately at the right and left ends;
    # every strip is taken on a tab below its row
    set chain_x 54.0
    set gate_trunk 60.0
    set chain_0 54.0
    set chain_pitch 2.5
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$chain_0 + $chain_pitch * $k}]
        set row [mos chain[expr {$k + 1}] sg13_hv_pmos $chain_x $y 0.3 100 1 botc 0]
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
    hwire m3 $first_low [strip $row 0] [dict get $buses bias]
    via 3 [dict get $buses bias] $first_low
    dict lappend spans bias $first_low
    hwire m3 $last_low [strip $row 0] $gate_trunk
    via 3 $gate_trunk $last_low
    # ANCHORS
    # xanchor1 to xanchor7, 2/2 um gate capacitors in a row under the chain, each gate reached
    # from its join by an M3 stub between the rows and an M4 riser
    set anchor_y 49.0
    set anchor_xs {42.0 46.0 50.0 54.0 64.0 68.0 72.0}
    for {set j 1} {$j <= 7} {incr j} {
        set x [lindex $anchor_xs [expr {$j - 1}]]
        set anchor [mos anchor$j sg13_hv_pmos $x $anchor_y 2 2 1]
        via 2 [strip $anchor 0] $anchor_y
        via 2 [strip $anchor 1] $anchor_y
        gate_tab $anchor 0 bottom [expr {[gate $anchor bottom] - 0.2}] 0
        set anchor_gate_y [expr {[gate $anchor top] + 1.0}]
        gate_tab $anchor 0 top $anchor_gate_y
        set side [expr {($j - 1) % 2 == 0 ? 1 : 0}]
        set stub_y [expr {$chain_0 + $chain_pitch * ($j - 1) + 1.2}]
        hwire m3 $stub_y [strip $row $side] $x
        via 3 $x $stub_y
        vwire m4 $x $anchor_gate_y $stub_y
        via 3 $x $anchor_gate_y
    }
    # every anchor strip on vdda, through the pair's riser
    hwire m3 $anchor_y $supply_x [strip $anchor 1]
    via 3 $supply_x $anchor_y

    # the gate trunk is vss, taken straight down to the rail
    vwire m4 $gate_trunk 1.0 [gate $row top]
    via 3 $gate_trunk 1.0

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
    # a tie across the well between the pair and the chain, to keep every PMOS within 20 um
    # of one (LU.a)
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
