# CHANNEL
# stim_core along the bottom, current_dac over it with its output straight above node A, and
# bias_splitter and vddl_monitor to the right of the DAC. A routing channel on the left takes
# every port down to the bottom edge, where all pins are on M4. Bias lines, ok and okb, vddl
# and the supplies cross between the blocks in a band of M3 tracks over the core. vss and vdda
# are two M5 rings around the whole channel.

# Pin of a placed child in the channel's coordinates: centre x, centre y, rectangle, layer
proc placed_pin {cell name x y {occurrence 0}} {
    lassign [child_pin stim_channel $cell $name $occurrence] left bottom right upper layer
    return [list [expr {$x + ($left + $right) / 2.0}] [expr {$y + ($bottom + $upper) / 2.0}] \
        [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $upper}] $layer]
}

# Metal name of a layer as findlabel reports it
proc metal_of {layer} {
    return [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5} $layer]
}

# A stub on the pin's own metal from a pin at a left edge out to x, lifted to M4 there
proc stub_left {pin x {cuts 1}} {
    lassign $pin px py left bottom right upper layer
    set metal [metal_of $layer]
    rect $metal $x $bottom $right $upper
    set level [lsearch {none m1 m2 m3 m4} $metal]
    if {$cuts > 1} {
        stack $x $py $level 4 $cuts $cuts
    } elseif {$level < 3} {
        # the M3 pad between two cuts needs its minimum area
        stack $x $py $level 4
    } else {
        stack $x $py $level 4 1 1 0.05
    }
}

proc draw_stim_channel {} {
    cellname create stim_channel
    load stim_channel

    # FLOORPLAN
    # rings 0 to 9 um from each edge, the left routing channel from 10 um to the DAC
    set ring_width 4.0
    set dac_x 40.0
    set core_y 12.0
    lassign [child_box stim_channel stim_core] cx0 cy0 cx1 cy1
    lassign [child_box stim_channel current_dac] dx0 dy0 dx1 dy1
    lassign [child_box stim_channel bias_splitter] sx0 sy0 sx1 sy1
    lassign [child_box stim_channel vddl_monitor] mx0 my0 mx1 my1
    set core_a [lindex [child_pin stim_channel stim_core a] 0]
    set dac_out [lindex [child_pin stim_channel current_dac out] 0]
    # DAC output straight above node A (both pins are 0.4 um wide)
    set core_x [snap [expr {$dac_x + $dac_out - $core_a}]]
    set core_top [expr {$core_y + $cy1}]
    set band_y [expr {$core_top + 1.0}]
    set dac_y [expr {$core_top + 12.0}]
    set splitter_x [expr {$dac_x + $dx1 + 9.0 - $sx0}]
    set splitter_y $dac_y
    set monitor_x [expr {$splitter_x + $sx1 + 5.0 - $mx0}]
    set monitor_y $dac_y
    set chan_right [expr {max($core_x + $cx1, $monitor_x + $mx1) + 1.0 + 2 * $ring_width + 1.0}]
    set chan_top [expr {max($dac_y + $dy1, $splitter_y + $sy1, $monitor_y + $my1) + 1.0 + 2 * $ring_width + 1.0}]
    foreach {cell name x y} [list stim_core xcore $core_x $core_y current_dac xdac $dac_x $dac_y \
            bias_splitter xbias $splitter_x $splitter_y vddl_monitor xmonitor $monitor_x $monitor_y] {
        getcell $cell child 0um 0um parent [snap $x]um [snap $y]um
        identify $name
        select clear
        set origin($cell) [list [snap $x] [snap $y]]
    }
    foreach {key cell name} {
            core_a stim_core a  core_ib_amp stim_core ib_amp  core_ib_mirror stim_core ib_mirror
            core_elec_w stim_core elec_w  core_elec_r stim_core elec_r
            core_top_w stim_core top_w  core_top_r stim_core top_r  core_bot_w stim_core bot_w
            core_bot_r stim_core bot_r  core_short_w stim_core short_w  core_short_r stim_core short_r
            core_bridge_en stim_core bridge_en  core_mirror_en stim_core mirror_en
            core_ok stim_core ok  core_okb stim_core okb  core_vddl stim_core vddl  core_vdda stim_core vdda
            core_comp_hit stim_core comp_hit
            dac_out current_dac out  dac_ib current_dac ib  dac_en current_dac en  dac_ok current_dac ok
            dac_okb current_dac okb  dac_vddl current_dac vddl  dac_vdda current_dac vdda  dac_vss current_dac vss
            dac_code0 current_dac code0  dac_code1 current_dac code1  dac_code2 current_dac code2
            dac_code3 current_dac code3  dac_code4 current_dac code4  dac_code5 current_dac code5
            bias_iref bias_splitter iref  bias_en bias_splitter en  bias_ok bias_splitter ok
            bias_okb bias_splitter okb  bias_vddl bias_splitter vddl  bias_vdda bias_splitter vdda
            bias_vss bias_splitter vss  bias_ib_dac bias_splitter ib_dac  bias_ib_mirror bias_splitter ib_mirror
            bias_ib_amp bias_splitter ib_amp
            monitor_ok vddl_monitor ok  monitor_okb vddl_monitor okb  monitor_vddl vddl_monitor vddl
            monitor_vdda vddl_monitor vdda  monitor_vss vddl_monitor vss} {
        lassign $origin($cell) x y
        dict set pins $key [placed_pin $cell $name $x $y]
    }

    # SUPPLY RINGS
    # vss outside, vdda inside, on M5 so that every signal passes under them on M4
    foreach {net offset} [list vss 0.0 vdda [expr {$ring_width + 1.0}]] {
        set x0 $offset
        set y0 $offset
        set x1 [expr {$chan_right - $offset}]
        set y1 [expr {$chan_top - $offset}]
        set x0i [expr {$x0 + $ring_width}]
        set y0i [expr {$y0 + $ring_width}]
        set x1i [expr {$x1 - $ring_width}]
        set y1i [expr {$y1 - $ring_width}]
        rect m5 $x0 $y0 $x1 $y0i
        rect m5 $x0 $y1i $x1 $y1
        rect m5 $x0 $y0 $x0i $y1
        rect m5 $x1i $y0 $x1 $y1
        set ring_mid($net) [expr {$offset + $ring_width / 2.0}]
    }

    # BAND OF TRACKS OVER THE CORE
    # M3 across, from the left channel to the blocks above; the supplies reach both rings
    set pitch 0.8
    set tracks {vss vdda ib_amp ib_mirror ib_dac ok okb vddl bias_en iref}
    set y [expr {$band_y + 0.5}]
    foreach net $tracks {
        set width [expr {$net in {vss vdda} ? 1.0 : 0.3}]
        if {$net in {vss vdda}} {
            set y [expr {$y + 0.35}]
        }
        set track($net) $y
        set y [expr {$y + ($net in {vss vdda} ? 1.35 : $pitch)}]
    }

    # LEFT CHANNEL
    # one M4 column a net; the columns of ports run on down to the bottom edge
    set columns {elec_w elec_r short_r bot_r top_r short_w bot_w top_w bridge_en mirror_en vddl ok okb
        ib_mirror ib_dac iref bias_en code5 code4 code3 code2 code1 code0}
    set x 11.5
    foreach net $columns {
        if {$net in {elec_w elec_r}} {
            set x [expr {$x + 0.3}]
            set column($net) $x
            set x [expr {$x + 1.8}]
        } else {
            set column($net) $x
            set x [expr {$x + 1.0}]
        }
    }
    if {$x > $dac_x - 1.0} {
        error "left channel too narrow: columns reach $x"
    }

    # core's ports on its left edge, and its margin buses
    foreach net {elec_w elec_r short_r bot_r top_r short_w bot_w top_w bridge_en} {
        set pin [dict get $pins core_$net]
        stub_left $pin $column($net) [expr {$net in {elec_w elec_r} ? 2 : 1}]
        dict lappend reach $net [lindex $pin 1]
    }
    foreach net {mirror_en ok okb vddl} {
        set pin [dict get $pins core_$net]
        lassign $pin px py
        # the bus has a pad on M3 at its lower end
        rect m3 $column($net) [expr {$py - 0.15}] $px [expr {$py + 0.15}]
        via 3 $column($net) $py 1 1 0.05
        dict lappend reach $net $py
    }
    set pin [dict get $pins core_ib_mirror]
    stub_left $pin $column(ib_mirror)
    dict lappend reach ib_mirror [lindex $pin 1]

    # DAC's ports on its left edge
    foreach {key net} {dac_code0 code0 dac_code1 code1 dac_code2 code2 dac_code3 code3 dac_code4 code4
            dac_code5 code5 dac_en bias_en dac_ok ok dac_okb okb dac_ib ib_dac} {
        set pin [dict get $pins $key]
        stub_left $pin $column($net)
        dict lappend reach $net [lindex $pin 1]
    }
    # vddl arrives on M2
    set pin [dict get $pins dac_vddl]
    stub_left $pin $column(vddl)
    dict lappend reach vddl [lindex $pin 1]

    # band tracks reach their columns
    foreach net {ib_mirror ib_dac ok okb vddl bias_en iref} {
        via 3 $column($net) $track($net) 1 1 0.05
        dict lappend reach $net $track($net)
    }

    # columns of ports down to the bottom edge, where they become the pins
    set ports {elec_w elec_r short_r bot_r top_r short_w bot_w top_w bridge_en mirror_en vddl iref bias_en
        code5 code4 code3 code2 code1 code0}
    foreach net $columns {
        set ends [dict get $reach $net]
        set width [expr {$net in {elec_w elec_r} ? 1.2 : 0.4}]
        set low [tcl::mathfunc::min {*}$ends]
        if {$net in $ports} {
            set low [expr {$width / 2.0}]
        }
        vwire m4 $column($net) $low [tcl::mathfunc::max {*}$ends] $width
        if {$net in $ports} {
            set half [expr {$width / 2.0}]
            pin $net m4 [expr {$column($net) - $half}] 0.0 [expr {$column($net) + $half}] 0.6
        }
    }

    set gap_x [expr {$dac_x + $dx1 + 1.5}]

    # SPLITTER
    # its left-edge pins drop through the gap beside the DAC to their tracks
    foreach {key net} {bias_vddl vddl bias_ok ok bias_okb okb bias_en bias_en bias_iref iref
            bias_vdda vdda bias_vss vss} {
        set pin [dict get $pins $key]
        lassign $pin px py left bottom edge upper layer
        set x $gap_x
        set gap_x [expr {$gap_x + 0.9}]
        set metal [metal_of $layer]
        if {$net in {vdda vss}} {
            set bottom [expr {$py - 0.2}]
            set upper [expr {$py + 0.2}]
        }
        rect $metal $x $bottom [expr {$left + 0.6}] $upper
        set level [lsearch {none m1 m2 m3 m4} $metal]
        stack $x $py $level 4 1 1 [expr {$level < 3 ? 0.1 : 0.05}]
        vwire m4 $x $track($net) $py
        via 3 $x $track($net) 1 1 0.05
        dict lappend span $net $x
    }
    foreach {key net} {bias_ib_dac ib_dac bias_ib_mirror ib_mirror bias_ib_amp ib_amp} {
        lassign [dict get $pins $key] px py
        vwire m4 $px $track($net) $py
        via 3 $px $track($net) 1 1 0.05
        dict lappend span $net $px
    }

    # MONITOR
    foreach {key net} {monitor_ok ok monitor_okb okb monitor_vddl vddl} {
        lassign [dict get $pins $key] px py
        vwire m4 $px $track($net) $py
        via 3 $px $track($net) 1 1 0.05
        dict lappend span $net $px
    }
    set x [expr {$splitter_x + $sx1 + 1.5}]
    foreach {key net} {monitor_vdda vdda monitor_vss vss} {
        lassign [dict get $pins $key] px py left bottom edge upper
        rect m3 $x [expr {$py - 0.2}] [expr {$left + 0.6}] [expr {$py + 0.2}]
        stack $x $py 3 4 1 1 0.05
        vwire m4 $x $track($net) $py
        via 3 $x $track($net) 1 1 0.05
        dict lappend span $net $x
        set x [expr {$x + 1.2}]
    }

    # CORE
    # ib_amp from its track, and node A straight up to the DAC between two vss shields
    lassign [dict get $pins core_ib_amp] px py
    vwire m4 $px $py $track(ib_amp)
    via 3 $px $track(ib_amp) 1 1 0.05
    dict lappend span ib_amp $px
    lassign [dict get $pins core_a] ax ay
    lassign [dict get $pins dac_out] ox oy
    vwire m4 $ax $ay $oy
    foreach side {-1.2 1.2} {
        set x [expr {$ax + $side}]
        vwire m4 $x [expr {$core_top + 0.6}] [expr {$dac_y - 0.6}]
        via 3 $x $track(vss) 1 1 0.05
    }
    # vdda into the core's supply pin between the mirror and the amplifier
    lassign [dict get $pins core_vdda] px py
    vwire m4 $px $py $track(vdda) 0.8
    via 3 $px $track(vdda) 2 2
    via 3 $px $py 2 1
    dict lappend span vdda $px

    # band tracks drawn from the left channel to their last tap
    foreach net {ib_mirror ib_dac ok okb vddl bias_en iref} {
        set x1 [tcl::mathfunc::max {*}[dict get $span $net]]
        hwire m3 $track($net) $column($net) $x1 0.3
    }
    hwire m3 $track(ib_amp) {*}[dict get $span ib_amp] 0.3

    # supply tracks span the channel, ring to ring
    foreach net {vss vdda} {
        set y $track($net)
        hwire m3 $y $ring_mid($net) [expr {$chan_right - $ring_mid($net)}] 1.0
        foreach x [list $ring_mid($net) [expr {$chan_right - $ring_mid($net)}]] {
            via 3 $x $y 3 2
            via 4 $x $y 3 2
        }
    }

    # DAC SUPPLIES
    # on M3 under the left channel to the rings
    foreach {key net} {dac_vdda vdda dac_vss vss} {
        lassign [dict get $pins $key] px py left bottom edge upper
        hwire m3 $py $ring_mid($net) [expr {$left + 0.6}] 0.4
        via 3 $ring_mid($net) $py 3 1 0.05
        via 4 $ring_mid($net) $py 3 1 0.05
    }

    # CORE SUPPLIES
    # the core's vss and vdda buses in its left margin run on down to the bottom rings
    foreach {net bus_x bus_y} [list vss 5.3 47.5 vdda 6.4 58.0] {
        set x [expr {$core_x + $bus_x}]
        vwire m4 $x $ring_mid($net) [expr {$core_y + $bus_y}] 0.8
        via 4 $x $ring_mid($net) 1 3
    }

    # FLAG
    # comp_hit leaves the core's bottom edge straight down to its pin, under both rings
    lassign [dict get $pins core_comp_hit] px py
    vwire m4 $px 0.3 $py
    pin comp_hit m4 [expr {$px - 0.2}] 0.0 [expr {$px + 0.2}] 0.6

    # SUPPLY PINS
    # on M4 at the bottom edge, under their rings
    set x [expr {$core_x + 20.0}]
    foreach net {vss vdda} {
        set y1 [expr {$ring_mid($net) + $ring_width / 2.0}]
        pin $net m4 $x 0.0 [expr {$x + 3.0}] $y1
        via 4 [expr {$x + 1.5}] $ring_mid($net) 5 5
        set x [expr {$x + 5.0}]
    }

    box values 0 0 [snap $chan_right]um [snap $chan_top]um
    select clear
}
