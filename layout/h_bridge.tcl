# H-BRIDGE

proc draw_h_bridge {} {
    if {[lsearch -exact [cellname list allcells] level_shifter] < 0} {
        error "draw_h_bridge places level_shifter, which must be drawn first"
    }
    set saved_units [units]
    units microns
    load level_shifter
    foreach pin {in out outb ok okb vddl} {
        findlabel $pin
        set pin_box($pin) [box values]
    }
    select top cell
    lassign [box values] _ _ shifter_width shifter_height
    set x_in [expr {([lindex $pin_box(in) 0] + [lindex $pin_box(in) 2]) / 2.0}]
    set x_on [expr {([lindex $pin_box(out) 0] + [lindex $pin_box(out) 2]) / 2.0}]
    set x_off [expr {([lindex $pin_box(outb) 0] + [lindex $pin_box(outb) 2]) / 2.0}]

    cellname create h_bridge
    load h_bridge

    # FLOORPLAN
    set x_vdda_strap 0.6
    set x_vss_strap 3.2
    set strap_width 2.0
    set x_shifters 6.0
    set width [expr {$x_shifters + 7 * $shifter_width}]

    set y_sink 0.5
    set y_elec_w 2.1
    set y_elec_r 3.7
    set y_vdda_bus 5.3
    set y_vss_bus 6.9
    set y_ring_top 20.3
    set y_driver 21.6
    set y_pmos_top [expr {$y_driver + 17.8}]
    set y_driver_top [expr {$y_pmos_top + 1.6}]
    set y_shifters 47.4
    set height [expr {$y_shifters + $shifter_height}]

    set columns {en top_w bot_w short_w top_r bot_r short_r}
    set nand_columns {top_w top_r}
    for {set k 0} {$k < 7} {incr k} {
        set column [lindex $columns $k]
        set x_col($column) [expr {$x_shifters + $k * $shifter_width}]
        set y_track($column) [expr {$y_shifters - 0.7 - 0.6 * $k}]
    }
    set y_en_on [expr {$y_shifters - 0.7 - 0.6 * 7}]
    set y_en_off [expr {$y_shifters - 0.7 - 0.6 * 8}]

    # LEVEL SHIFTERS
    foreach column $columns {
        box values $x_col($column)um ${y_shifters}um $x_col($column)um ${y_shifters}um
        getcell level_shifter child 0 0 parent $x_col($column)um ${y_shifters}um
        identify shift_$column
    }

    # shifter rails and shared pins out to the left edge
    bridge_rect metal1 0 $y_shifters $x_shifters [expr {$y_shifters + 0.6}]
    bridge_rect metal1 0 [expr {$height - 0.6}] $x_shifters $height
    foreach pin {ok okb vddl} layer {metal3 metal3 metal2} {
        bridge_rect $layer 0 [expr {$y_shifters + [lindex $pin_box($pin) 1]}] $x_shifters \
            [expr {$y_shifters + [lindex $pin_box($pin) 3]}]
        bridge_pin $pin $layer 0 [expr {$y_shifters + [lindex $pin_box($pin) 1]}] 0.3 \
            [expr {$y_shifters + [lindex $pin_box($pin) 3]}]
    }
    bridge_pin vss metal1 0 $y_shifters 0.3 [expr {$y_shifters + 0.6}]
    bridge_pin vdda metal1 0 [expr {$height - 0.6}] 0.3 $height

    # CONTROL INPUTS
    foreach column $columns {
        set x [expr {$x_col($column) + $x_in}]
        bridge_vwire metal2 $x $y_track($column) $y_shifters
        bridge_via2 $x $y_track($column)
        bridge_hwire metal3 $y_track($column) 0 $x
        bridge_pin $column metal3 0 [expr {$y_track($column) - 0.15}] 0.3 [expr {$y_track($column) + 0.15}]
    }

    # ENABLE LINES
    set x [expr {$x_col(en) + $x_on}]
    bridge_vwire metal2 $x $y_en_on $y_shifters
    bridge_via2 $x $y_en_on
    set x_en_on_end $x
    set x [expr {$x_col(en) + $x_off}]
    bridge_vwire metal2 $x $y_en_off $y_shifters
    bridge_via2 $x $y_en_off
    set x_en_off_end $x

    # DRIVER ROW RAILS AND TAPS
    bridge_rect metal1 $x_vss_strap $y_driver $width [expr {$y_driver + 0.6}]
    bridge_rect metal1 $x_vdda_strap [expr {$y_pmos_top + 0.55}] $width $y_driver_top
    set x_row [expr {$x_col(top_w) + 1.0}]
    bridge_rect hvpsd $x_row [expr {$y_driver + 0.15}] [expr {$width - 0.5}] [expr {$y_driver + 0.45}]
    bridge_rect hvpsc [expr {$x_row + 0.07}] [expr {$y_driver + 0.22}] [expr {$width - 0.57}] [expr {$y_driver + 0.38}]
    set x_well1 [expr {$x_col(top_w) + $x_on - 1.3}]
    set x_well2 [expr {$x_col(short_r) + $x_off + 1.3}]
    bridge_rect nwell $x_well1 [expr {$y_pmos_top - 8.62}] $x_well2 [expr {$y_pmos_top + 1.55}]
    bridge_rect hvnsd [expr {$x_well1 + 0.65}] [expr {$y_pmos_top + 0.6}] [expr {$x_well2 - 0.65}] [expr {$y_pmos_top + 0.9}]
    bridge_rect hvnsc [expr {$x_well1 + 0.72}] [expr {$y_pmos_top + 0.67}] [expr {$x_well2 - 0.72}] [expr {$y_pmos_top + 0.83}]

    # DRIVERS AND SWITCHES
    set nosplit {viasrc 0 viadrn 0 viagate 0}
    # the generator puts the ring too close to a gate with no bottom contact, so it is moved out
    set switch_options {viasrc 0 viadrn 0 viagate 100 conn_gates 1 guard 1 topc 1 botc 0 set_y_to_guard 0.6}
    set y_nmos_bottom [expr {$y_driver + 1.2}]
    foreach column [lrange $columns 1 end] {
        set x0 $x_col($column)
        if {$column in $nand_columns} {
            set x_a [expr {$x0 + $x_on}]
            set x_b [expr {$x_a + 1.6}]
            set p_width 6
            set n_width 6
        } else {
            set x_a [expr {$x0 + $x_off}]
            set x_b [expr {$x_a - 1.6}]
            set p_width 8
            set n_width 2
        }
        set x_mid [expr {($x_a + $x_b) / 2.0}]
        set y_p [expr {$y_pmos_top - $p_width / 2.0}]
        set y_n [expr {$y_nmos_bottom + $n_width / 2.0}]
        set gate [expr {$column in $nand_columns ? "nand" : "nor"}]
        set p1 [bridge_mos h_bridge ${column}_${gate}_p1 sg13_hv_pmos $x_a $y_p channel w $p_width l 0.4 nf 1 topc 0 botc 1 {*}$nosplit]
        set p2 [bridge_mos h_bridge ${column}_${gate}_p2 sg13_hv_pmos $x_b $y_p channel w $p_width l 0.4 nf 1 topc 0 botc 1 {*}$nosplit]
        set n1 [bridge_mos h_bridge ${column}_${gate}_n1 sg13_hv_nmos $x_a $y_n channel w $n_width l 0.45 nf 1 topc 1 botc 0 {*}$nosplit]
        set n2 [bridge_mos h_bridge ${column}_${gate}_n2 sg13_hv_nmos $x_b $y_n channel w $n_width l 0.45 nf 1 topc 1 botc 0 {*}$nosplit]

        # input links, pmos gate down to nmos gate
        set y_link [expr {([dict get $n1 pad_y2] + [dict get $p1 pad_y1]) / 2.0}]
        foreach device_p [list $p1 $p2] device_n [list $n1 $n2] x [list $x_a $x_b] {
            bridge_vwire metal1 $x [dict get $device_n pad_y1] [dict get $device_p pad_y2]
        }
        if {$column in $nand_columns} {
            set x_b_feed $x_b
            set y_b_track $y_en_on
            set x_en_on_end [expr {max($x_en_on_end, $x_b)}]
        } else {
            set x_b_feed [expr {$x_b - 1.0}]
            set y_b_track $y_en_off
            set x_en_off_end [expr {max($x_en_off_end, $x_b_feed)}]
            bridge_hwire metal1 $y_link $x_b_feed $x_b
        }
        bridge_vwire metal2 $x_a $y_link $y_shifters
        bridge_via1 $x_a $y_link
        bridge_via2 $x_b_feed $y_b_track
        bridge_vwire metal2 $x_b_feed $y_link $y_b_track
        bridge_via1 $x_b_feed $y_link

        # supply strips
        if {$column in $nand_columns} {
            bridge_strip_to $p1 0 $y_driver_top
            bridge_strip_to $p2 1 $y_driver_top
            bridge_strip_to $n2 1 $y_driver
        } else {
            bridge_strip_to $p1 1 $y_driver_top
            bridge_strip_to $n1 1 $y_driver
            bridge_strip_to $n2 0 $y_driver
        }

        # bridges between neighbouring strips
        set y_p_bridge [expr {([dict get $p1 strip_y1] + [dict get $p1 strip_y2]) / 2.0}]
        set y_n_bridge [expr {([dict get $n1 strip_y1] + [dict get $n1 strip_y2]) / 2.0}]
        if {$column in $nand_columns} {
            bridge_hwire metal1 $y_p_bridge [expr {[bridge_strip $p1 1] - 0.13}] [expr {[bridge_strip $p2 0] + 0.13}]
            bridge_hwire metal1 $y_n_bridge [expr {[bridge_strip $n1 1] - 0.13}] [expr {[bridge_strip $n2 0] + 0.13}]
            bridge_via1 $x_mid $y_p_bridge
            set y_jog [expr {[dict get $n1 strip_y2] - 0.5}]
            set x_drain [bridge_strip $n1 0]
            bridge_via1 $x_drain $y_jog
            bridge_hwire metal2 $y_jog $x_drain $x_mid
            set y_out_top $y_p_bridge
        } else {
            bridge_hwire metal1 $y_p_bridge [expr {[bridge_strip $p2 1] - 0.13}] [expr {[bridge_strip $p1 0] + 0.13}]
            bridge_hwire metal1 $y_n_bridge [expr {[bridge_strip $n2 1] - 0.13}] [expr {[bridge_strip $n1 0] + 0.13}]
            set x_drain [bridge_strip $p2 0]
            set y_drain [expr {[dict get $p2 strip_y1] + 0.5}]
            bridge_via1 $x_drain $y_drain
            bridge_vwire metal2 $x_drain $y_n_bridge $y_drain
            bridge_hwire metal2 $y_n_bridge $x_drain $x_mid
            bridge_via1 $x_mid $y_n_bridge
            set y_out_top $y_n_bridge
        }

        # switch below its driver
        switch -glob $column {
            top_* {
                set switch [bridge_mos h_bridge $column sg13_hv_pmos $x_mid $y_ring_top ring w 10 l 0.4 nf 6 {*}$switch_options]
                set sources {0 2 4 6}
                set drains {1 3 5}
                set y_source_bus $y_vdda_bus
                set source_on_ring 1
            }
            bot_* {
                set switch [bridge_mos h_bridge $column sg13_hv_nmos $x_mid $y_ring_top ring w 5 l 0.45 nf 4 {*}$switch_options]
                set sources {0 2 4}
                set drains {1 3}
                set y_source_bus $y_sink
                set source_on_ring 0
            }
            short_* {
                set switch [bridge_mos h_bridge $column sg13_hv_nmos $x_mid $y_ring_top ring w 4 l 0.45 nf 4 {*}$switch_options]
                set sources {0 2 4}
                set drains {1 3}
                set y_source_bus $y_vss_bus
                set source_on_ring 1
            }
        }
        set gate_metal [dict get $switch gate_metal]
        bridge_rect metal2 {*}$gate_metal
        bridge_vwire metal2 $x_mid [lindex $gate_metal 1] $y_out_top

        lassign [dict get $switch ring] ring_x1 ring_y1 ring_x2 ring_y2
        set strips [dict get $switch strips]
        set y1 [dict get $switch strip_y1]
        set y2 [dict get $switch strip_y2]
        if {$source_on_ring} {
            foreach index $sources {
                bridge_strip_to $switch $index $ring_y1
            }
        }
        if {![string match top_* $column]} {
            bridge_rect metal1 [expr {$x_mid - 1.5}] [expr {$ring_y2 - 0.16}] [expr {$x_mid - 0.9}] [expr {$y_driver + 0.3}]
        }

        # drain bar out past the ring to the electrode bus, source bar down to its bus
        set x_exit [expr {$ring_x2 + 1.0}]
        set y_drain_bar [expr {$y2 - 0.6}]
        bridge_strip_bar $switch $drains $y_drain_bar [expr {[lindex $strips [lindex $drains 0]] - 0.3}] [expr {$x_exit + 0.5}]
        set y_elec [expr {[string match *_w $column] ? $y_elec_w : $y_elec_r}]
        bridge_landing $x_exit [expr {$y_drain_bar + 0.3}] $y_elec
        set y_source_bar [expr {$y1 + 0.6}]
        bridge_strip_bar $switch $sources $y_source_bar [expr {[lindex $strips 0] - 0.3}] [expr {[lindex $strips end] + 0.3}]
        bridge_landing $x_mid [expr {$y_source_bar + 0.3}] $y_source_bus
        set x_bus_end($column) [expr {max($x_exit, $x_mid) + 0.5}]
    }
    bridge_hwire metal3 $y_en_on [expr {$x_col(en) + $x_on}] $x_en_on_end
    bridge_hwire metal3 $y_en_off [expr {$x_col(en) + $x_off}] $x_en_off_end

    # BUSES
    bridge_hwire metal3 $y_elec_w 0 $x_bus_end(short_w) 1.0
    bridge_hwire metal3 $y_elec_r 0 $x_bus_end(short_r) 1.0
    bridge_hwire metal3 $y_sink 0 $x_bus_end(bot_r) 1.0
    bridge_hwire metal3 $y_vdda_bus $x_vdda_strap $x_bus_end(top_r) 1.0
    bridge_hwire metal3 $y_vss_bus $x_vss_strap $x_bus_end(short_r) 1.0
    foreach pin {elec_w elec_r sink} y [list $y_elec_w $y_elec_r $y_sink] {
        bridge_pin $pin metal3 0 [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}]
    }

    # SUPPLY STRAPS
    set x_vdda_end [expr {$x_vdda_strap + $strap_width}]
    set x_vss_end [expr {$x_vss_strap + $strap_width}]
    bridge_rect metal4 $x_vdda_strap [expr {$y_vdda_bus - 0.5}] $x_vdda_end $height
    bridge_rect metal4 $x_vss_strap [expr {$y_vss_bus - 0.5}] $x_vss_end [expr {$y_shifters + 0.6}]
    bridge_rect via3 [expr {$x_vdda_strap + 0.1}] [expr {$y_vdda_bus - 0.4}] [expr {$x_vdda_end - 0.1}] [expr {$y_vdda_bus + 0.4}]
    bridge_rect via3 [expr {$x_vss_strap + 0.1}] [expr {$y_vss_bus - 0.4}] [expr {$x_vss_end - 0.1}] [expr {$y_vss_bus + 0.4}]
    bridge_stack $x_vdda_strap [expr {$height - 0.6}] $x_vdda_end $height
    bridge_stack $x_vdda_strap [expr {$y_pmos_top + 0.55}] $x_vdda_end $y_driver_top
    bridge_stack $x_vss_strap $y_shifters $x_vss_end [expr {$y_shifters + 0.6}]
    bridge_stack $x_vss_strap $y_driver $x_vss_end [expr {$y_driver + 0.6}]

    box values 0 0 0 0
    select clear
    units {*}$saved_units
}
