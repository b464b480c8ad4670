# CORE
# h_bridge along the bottom, output_mirror over it and boost_amp beside the mirror. The
# amplifier's inputs and output take M4 jogs in the gap between the two, and the sense wires
# of A and B run on M5 from their own pads at the M1 and M2 drains. The left margin holds M4
# buses for the shared controls and supplies. compliance_monitor sits under the amplifier,
# right of the bridge, with its m4g pin under the M4 gate's jog. Every pin of a leaf is found
# from its label, so the core follows the leaves as they are drawn.

proc draw_stim_core {} {
    cellname create stim_core
    load stim_core

    # PLACEMENT
    set margin 7.0
    lassign [child_box stim_core h_bridge] x0 y0 x1 y1
    set bridge_x [expr {$margin - $x0}]
    set bridge_y [expr {-$y0}]
    set mirror_x $margin
    set mirror_y [expr {$y1 - $y0 + 3.0}]
    set amp_x [expr {$mirror_x + [lindex [child_box stim_core output_mirror] 2] + 6.0}]
    set amp_y $mirror_y
    set jog_x [expr {$mirror_x + [lindex [child_box stim_core output_mirror] 2] + 4.5}]
    lassign [child_pin stim_core compliance_monitor m4g] left bottom right
    set monitor_x [expr {$jog_x - ($left + $right) / 2.0}]
    set monitor_y [expr {$mirror_y - 3.6 - [lindex [child_box stim_core compliance_monitor] 3]}]
    foreach {cell name x y} [list h_bridge xbridge $bridge_x $bridge_y output_mirror xmirror $mirror_x $mirror_y \
            boost_amp xamp $amp_x $amp_y compliance_monitor xcompliance $monitor_x $monitor_y] {
        getcell $cell child 0um 0um parent [snap $x]um [snap $y]um
        identify $name
        select clear
    }

    # pins of the leaves in the core's coordinates: centre x, centre y, and the rectangle
    foreach {cell name key occurrence x y} [list \
            output_mirror a a_force 0 $mirror_x $mirror_y  output_mirror a a_sense 1 $mirror_x $mirror_y \
            output_mirror b b 0 $mirror_x $mirror_y  output_mirror out out 0 $mirror_x $mirror_y \
            output_mirror m4g m4g 0 $mirror_x $mirror_y  output_mirror fb fb 0 $mirror_x $mirror_y \
            output_mirror gate gate 0 $mirror_x $mirror_y  output_mirror ib ib_mirror 0 $mirror_x $mirror_y \
            output_mirror en mirror_en 0 $mirror_x $mirror_y  output_mirror ok mirror_ok 0 $mirror_x $mirror_y \
            output_mirror okb mirror_okb 0 $mirror_x $mirror_y  output_mirror vddl mirror_vddl 0 $mirror_x $mirror_y \
            output_mirror vdda mirror_vdda 0 $mirror_x $mirror_y  output_mirror vss mirror_vss 0 $mirror_x $mirror_y \
            boost_amp inp inp 0 $amp_x $amp_y  boost_amp inn inn 0 $amp_x $amp_y  boost_amp out amp_out 0 $amp_x $amp_y \
            boost_amp ib ib_amp 0 $amp_x $amp_y  boost_amp en amp_en 0 $amp_x $amp_y  boost_amp ok amp_ok 0 $amp_x $amp_y \
            boost_amp okb amp_okb 0 $amp_x $amp_y  boost_amp vddl amp_vddl 0 $amp_x $amp_y \
            boost_amp vdda amp_vdda 0 $amp_x $amp_y \
            compliance_monitor m4g flag_m4g 0 $monitor_x $monitor_y  compliance_monitor en flag_en 0 $monitor_x $monitor_y \
            compliance_monitor ok flag_ok 0 $monitor_x $monitor_y  compliance_monitor okb flag_okb 0 $monitor_x $monitor_y \
            compliance_monitor vddl flag_vddl 0 $monitor_x $monitor_y  compliance_monitor vdda flag_vdda 0 $monitor_x $monitor_y \
            compliance_monitor vss flag_vss 0 $monitor_x $monitor_y \
            compliance_monitor comp_hit comp_hit 0 $monitor_x $monitor_y] {
        lassign [child_pin stim_core $cell $name $occurrence] left bottom right upper layer
        dict set pins $key [list [expr {$x + ($left + $right) / 2.0}] [expr {$y + ($bottom + $upper) / 2.0}] \
            [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $upper}] $layer]
    }
    foreach name {elec_w elec_r sink top_w top_r bot_w bot_r short_w short_r en ok okb vddl vdda vss} {
        lassign [child_pin stim_core h_bridge $name] left bottom right upper layer
        dict set pins bridge_$name [list [expr {$bridge_x + ($left + $right) / 2.0}] \
            [expr {$bridge_y + ($bottom + $upper) / 2.0}] [expr {$bridge_x + $left}] [expr {$bridge_y + $bottom}] \
            [expr {$bridge_x + $right}] [expr {$bridge_y + $upper}] $layer]
    }
    set mirror_top [expr {$mirror_y + [lindex [child_box stim_core output_mirror] 3]}]
    set core_top [expr {$mirror_top + 5.0}]

    # SENSE WIRES
    # A and B each leave their own pad on M5 and drop to the amplifier's input in the gap
    set gap [expr {$mirror_x + [lindex [child_box stim_core output_mirror] 2]}]
    foreach {from to x} [list a_sense inp [expr {$gap + 1.5}] b inn [expr {$gap + 3.0}]] {
        lassign [dict get $pins $from] fx fy
        lassign [dict get $pins $to] tx ty
        via 4 $fx $fy
        hwire m5 $fy $fx $x
        via 4 $x $fy
        riser $x $fy $ty
        hwire m3 $ty $x $tx
    }

    # M4 GATE
    # the jog runs on down to the monitor
    lassign [dict get $pins amp_out] tx ty
    lassign [dict get $pins m4g] fx fy
    lassign [dict get $pins flag_m4g] mx my
    set x [expr {$gap + 4.5}]
    hwire m3 $ty $x $tx
    via 3 $x $ty
    vwire m4 $x $ty $fy
    vwire m4 $x $my [expr {min($ty, $fy)}]
    via 4 $x $fy
    hwire m5 $fy $fx $x
    via 4 $fx $fy

    # INPUT LOOP
    # fb joined to gate
    lassign [dict get $pins fb] fx fy
    lassign [dict get $pins gate] gx gy
    via 4 $fx $fy
    hwire m5 $fy $fx $gx
    vwire m5 $gx $fy $gy
    via 4 $gx $gy

    # SINK
    # 252 uA from M4's drain to the bridge, 3 um of M5 down the left margin
    set sink_x 3.5
    lassign [dict get $pins out] ox oy
    lassign [dict get $pins bridge_sink] sx sy sx0 sy0 sx1 sy1
    via 4 $ox $oy 2 4
    hwire m5 $oy $sink_x $ox 3.0
    rect m5 [expr {$sink_x - 1.5}] [expr {$sy - 0.4}] [expr {$sink_x + 1.5}] [expr {$oy + 1.5}]
    stack $sink_x $sy 3 5 3 2
    rect m3 $sink_x $sy0 $sx1 $sy1

    # BUSES
    # shared controls and supplies on M4 in the left margin; the amplifier's pins come over
    # the top on M5 tracks
    set buses [dict create vddl 1.0 ok 2.0 okb 3.0 mirror_en 4.0 vss 5.3 vdda 6.4]
    set tracks [dict create ok 0.6 mirror_en 1.4 okb 2.2 vddl 3.0]
    foreach {bus pin} {vddl bridge_vddl vddl mirror_vddl ok bridge_ok ok mirror_ok okb bridge_okb okb mirror_okb
            mirror_en mirror_en vss bridge_vss vss mirror_vss vdda bridge_vdda vdda mirror_vdda} {
        lassign [dict get $pins $pin] px py left bottom right upper layer
        set x [dict get $buses $bus]
        set level [lsearch {none metal1 metal2 metal3} $layer]
        if {$pin in {mirror_vss mirror_vdda}} {
            set bottom [expr {$py - 0.2}]
            set upper [expr {$py + 0.2}]
        }
        rect [lindex {none m1 m2 m3} $level] [expr {$x - 0.2}] $bottom $right $upper
        if {$bus in {vss vdda} || $level < 3} {
            stack $x $py $level 4
        } else {
            stack $x $py $level 4 1 1 0.05
        }
        dict lappend reach $bus $py
    }
    foreach {pin bus} {amp_ok ok amp_en mirror_en amp_okb okb amp_vddl vddl} {
        lassign [dict get $pins $pin] px py
        set y [expr {$mirror_top + [dict get $tracks $bus]}]
        vwire m4 $px $py $y
        via 4 $px $y
        hwire m5 $y [dict get $buses $bus] $px
        via 4 [dict get $buses $bus] $y
        dict lappend reach $bus $y
    }
    dict for {bus ends} $reach {
        set width [expr {$bus in {vss vdda} ? 0.8 : 0.4}]
        vwire m4 [dict get $buses $bus] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $width
    }

    # supplies of the amplifier joined to the mirror's rails across the gap
    rect m3 [expr {$gap - 0.5}] $mirror_y [expr {$amp_x + 1.0}] [expr {$mirror_y + 2.0}]
    pin vss m3 $gap $mirror_y [expr {$gap + 1.0}] [expr {$mirror_y + 2.0}]
    lassign [dict get $pins amp_vdda] px py left bottom
    rect m3 [expr {$gap - 0.5}] $bottom [expr {$amp_x + 1.0}] $mirror_top
    pin vdda m3 $gap [expr {$mirror_top - 2.0}] [expr {$gap + 1.0}] $mirror_top

    # COMPLIANCE MONITOR
    # M3 tracks from the margin buses in the channel between the bridge and the mirror, and
    # vss from the amplifier's rail above; mirror_en's bus is carried down to its track
    set mirror_en_top [tcl::mathfunc::min {*}[dict get $reach mirror_en]]
    foreach {bus pin y} {vdda flag_vdda 58.8 vddl flag_vddl 59.35 ok flag_ok 59.9 okb flag_okb 60.45
            mirror_en flag_en 61.0} {
        set y [expr {$mirror_y - 2.6 + ($y - 58.8)}]
        set x [dict get $buses $bus]
        lassign [dict get $pins $pin] px py
        hwire m3 $y $x $px 0.3
        via 3 $x $y 1 1 0.05
        via 3 $px $y 1 1 0.05
        vwire m4 $px $py $y
    }
    vwire m4 [dict get $buses mirror_en] [expr {$mirror_y - 2.6 + 2.2}] $mirror_en_top
    lassign [dict get $pins flag_vss] px py
    vwire m4 $px $py [expr {$mirror_y + 1.0}]
    via 3 $px [expr {$mirror_y + 1.0}]

    # PORTS
    # ib_amp and a leave over the top, comp_hit under the monitor; the rest at the left edge or
    # on their buses
    lassign [dict get $pins ib_amp] tx ty
    set x [expr {$gap + 5.3}]
    hwire m3 $ty $x $tx
    via 3 $x $ty
    vwire m4 $x $ty [expr {$core_top - 0.2}]
    pin ib_amp m4 [expr {$x - 0.2}] [expr {$core_top - 0.6}] [expr {$x + 0.2}] $core_top
    lassign [dict get $pins a_force] ax ay
    vwire m4 $ax $ay [expr {$core_top - 0.2}]
    pin a m4 [expr {$ax - 0.2}] [expr {$core_top - 0.6}] [expr {$ax + 0.2}] $core_top
    lassign [dict get $pins ib_mirror] px py left bottom right upper
    rect m3 0.0 $bottom $right $upper
    pin ib_mirror m3 0.0 $bottom 0.6 $upper
    foreach {name port} {elec_w elec_w elec_r elec_r top_w top_w top_r top_r bot_w bot_w bot_r bot_r
            short_w short_w short_r short_r en bridge_en} {
        lassign [dict get $pins bridge_$name] px py left bottom right upper layer
        set level [lsearch {none metal1 metal2 metal3} $layer]
        set metal [lindex {none m1 m2 m3} $level]
        rect $metal 0.0 $bottom $right $upper
        pin $port $metal 0.0 $bottom 0.6 $upper
    }
    foreach {port bus} {mirror_en mirror_en ok ok okb okb vddl vddl} {
        set x [dict get $buses $bus]
        set y [tcl::mathfunc::min {*}[dict get $reach $bus]]
        pin $port m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    lassign [dict get $pins comp_hit] px py
    vwire m4 $px 0.3 $py
    pin comp_hit m4 [expr {$px - 0.2}] 0.0 [expr {$px + 0.2}] 0.6
}
