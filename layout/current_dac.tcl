# CURRENT DAC
# One array of 13 x 5 units inside a ring of dummy units, 15 x 7 in all, every unit in the same
# orientation. Each bit group is placed point-symmetrically about the centre unit, which is bit 0,
# with the reference pair on either side of it. Every row carries its gate line over the sources,
# and each cascode gate goes up to an M5 spine over its column. Under each row a band holds one M3
# track for each group that the row's drains feed, with vdda on every side of the tracks. They
# leave the array on the right to M4 collectors and the steering switches. The level shifters
# sit in a row along the top, rhigh down the left edge.

# Bit group of each active unit (row, column) of the 13 x 5 block: bit 0 at the centre, the
# reference and bit 1 beside it, and the other pairs of points mirrored about the centre dealt out
# in raster order by the ruler sequence, so that every group spreads over the whole block.
proc dac_groups {} {
    set groups [dict create [list 6 2] group0 [list 6 1] gate [list 6 3] gate \
        [list 5 2] group1 [list 7 2] group1]
    set count 0
    for {set row 0} {$row <= 6} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            if {$row == 6 && $column >= 2} {
                break
            }
            if {[dict exists $groups [list $row $column]]} {
                continue
            }
            incr count
            set zeros 0
            while {($count >> $zeros) % 2 == 0} {
                incr zeros
            }
            set net group[lindex {5 4 3 2 5 5} $zeros]
            dict set groups [list $row $column] $net
            dict set groups [list [expr {12 - $row}] [expr {4 - $column}]] $net
        }
    }
    return $groups
}

# Gate line from x0 to x2, lifted between x1 and x2 clear of the drain stack of a group unit.
# The lift of 0.42 um leaves 0.24 um (M3.e) both to the vdda stub under the lifted part and to
# the tap track of the row above.
proc gate_jog {x0 x1 x2 y} {
    set y_high [expr {$y + 0.42}]
    hwire m3 $y $x0 $x1
    vwire m3 $x1 $y $y_high
    hwire m3 $y_high $x1 $x2
    vwire m3 $x2 $y $y_high
}

proc draw_dac_unit {} {
    cellname create dac_unit
    load dac_unit

    # source 1/10 um and cascode 1/1 um on one diffusion, the shared strip is the internal node
    set source [mos source sg13_hv_pmos 0 0 1 10 1]
    set cascode [mos cascode sg13_hv_pmos 5.88 0 1 1 1]
    via 2 [finger $source 0] [gate $source top]
    via 2 [finger $cascode 0] [gate $cascode bottom]
    stack [strip $source 0] 0 2 4
    stack [strip $cascode 1] 0 2 4
}

proc draw_current_dac {} {
    if {[lsearch -exact [cellname list allcells] level_shifter] < 0} {
        error "draw_current_dac places level_shifter, which must be drawn first"
    }
    set saved_units [units]
    units microns
    draw_dac_unit
    cellname create current_dac
    load current_dac

    # UNIT ARRAY
    set groups [dac_groups]
    set pitch_x 13.5
    set x_array 14.0
    set vdda_drop -5.19
    set out_drop 6.57
    set gate_column 1.0
    set cascode_column 2.5

    # groups each row's drains feed, one band track each
    set most 0
    for {set r 0} {$r < 15} {incr r} {
        set nets {}
        for {set c 0} {$c < 7} {incr c} {
            set key [list [expr {$r - 1}] [expr {$c - 1}]]
            if {[dict exists $groups $key] && [dict get $groups $key] ni [concat $nets gate]} {
                lappend nets [dict get $groups $key]
            }
        }
        set tracks($r) [lsort $nets]
        set most [expr {max($most, [llength $nets])}]
    }
    set pitch_y [snap [expr {4.2 + 0.7 * $most}]]
    set y_ib 2.0
    set y_array [expr {$y_ib + 3.0 + 0.7 * $most}]
    set right [expr {$x_array + 6 * $pitch_x + 6.72}]
    set top_row [expr {$y_array + 14 * $pitch_y}]

    # A band with tracks is drawn 0.7 um lower than an empty one, which leaves room for the shield.
    for {set r 0} {$r < 15} {incr r} {
        set banded [expr {[llength $tracks($r)] > 0}]
        set tap($r) [expr {$y_array + $r * $pitch_y - 1.7 - 0.7 * $banded - 0.7 * $most}]
    }

    for {set r 0} {$r < 15} {incr r} {
        set y [expr {$y_array + $r * $pitch_y}]
        set banded [expr {[llength $tracks($r)] > 0}]
        set y_shield [expr {$y - 1.51}]
        set y_tap $tap($r)
        for {set c 0} {$c < 7} {incr c} {
            set x [expr {$x_array + $c * $pitch_x}]
            getcell dac_unit child 0um 0um parent [snap $x]um [snap $y]um
            identify unit_${r}_$c
            select clear

            # drains: a group, the gate line for the reference pair, vdda for a dummy
            set key [list [expr {$r - 1}] [expr {$c - 1}]]
            set net vdda
            if {[dict exists $groups $key]} {
                set net [dict get $groups $key]
            }
            set x_out [expr {$x + $out_drop}]
            set x_vdda [expr {$x + $vdda_drop}]
            if {$net eq "vdda"} {
                riser $x_out $y $y_tap
            } elseif {$net eq "gate"} {
                riser $x_out $y [expr {$y + 0.72}]
            } else {
                set y_track [expr {$y - 2.3 - 0.7 * [lsearch $tracks($r) $net]}]
                riser $x_out $y $y_track
                lappend reach($r,$net) $x_out
            }
            riser $x_vdda $y $y_tap
            if {$banded} {
                via 3 $x_vdda $y_shield
            }

            # A dummy's gate is tied to its own source, which takes the ring off the gate line.
            if {$net eq "vdda"} {
                riser $x_vdda $y [expr {$y + 0.72}]
            }

            # tap to track joints between the drops
            stack [expr {$x + 4.0}] $y_tap 1 3

            # cascode gate to the column's M5 spine
            hwire m3 [expr {$y - 0.72}] [expr {$x + $cascode_column - 0.2}] [expr {$x + 6.08}]
            stack [expr {$x + $cascode_column}] [expr {$y - 0.72}] 3 5

            # vdda cover on M4 over the group tracks, open where the drains drop through it;
            # left of the gate spine no track passes, so a strip under the cascode spine will do
            if {$banded} {
                if {$c < 2} {
                    rect m4 [expr {$x + $cascode_column - 1.0}] [expr {$y_tap - 0.2}] [expr {$x + $cascode_column + 1.0}] [expr {$y - 1.13}]
                } else {
                    rect m4 [expr {$x + $vdda_drop - 0.2}] [expr {$y_tap - 0.2}] [expr {$x + 5.9}] [expr {$y - 1.13}]
                }
                via 3 [expr {$x + $cascode_column}] $y_shield
                via 3 [expr {$x + $cascode_column}] $y_tap
            }
        }

        # gate line over the sources, cut free of the dummy columns in an inner row
        set y_gate [expr {$y + 0.72}]
        if {$r == 0 || $r == 14} {
            hwire m3 $y_gate [expr {$x_array - 5.5}] [expr {$right + 0.5}]
        } else {
            hwire m3 $y_gate [expr {$x_array - 5.5}] [expr {$x_array + 2.0}]
            set x_from [expr {$x_array + $pitch_x - 2.0}]
            for {set c 1} {$c < 5} {incr c} {
                set x [expr {$x_array + $c * $pitch_x}]
                if {[dict get $groups [list [expr {$r - 1}] [expr {$c - 1}]]] eq "gate"} {
                    continue
                }
                gate_jog $x_from [expr {$x + 4.2}] [expr {$x + 7.6}] $y_gate
                set x_from [expr {$x + 7.6}]

                # vdda stub between the drain stack and the lifted gate line, tied up to the
                # tap of the row above
                # The stub is 0.26 um wide to keep 0.24 um from the lifted line, so its via is drawn
                # with the stub's own edges as the M3 enclosure.
                set y_stub [expr {$y + 0.57}]
                hwire m3 $y_stub [expr {$x + 4.8}] [expr {$x + 7.0}] 0.26
                rect via3 [expr {$x + 4.905}] [expr {$y_stub - 0.095}] [expr {$x + 5.095}] [expr {$y_stub + 0.095}]
                riser [expr {$x + 5.0}] $y_stub $tap([expr {$r + 1}])
            }
            hwire m3 $y_gate $x_from [expr {$x_array + 5 * $pitch_x + 2.0}]
            hwire m3 $y_gate [expr {$x_array + 6 * $pitch_x - 5.5}] [expr {$right + 0.5}]
        }

        # group tracks shielded on M3 above and below and on M2 underneath; the shield is 0.7 um
        # wide, which leaves 0.24 um (M3.e) to the track below and to the cascode gate line above
        if {$banded} {
            hwire m3 $y_shield [expr {$x_array - 5.6}] [expr {$right + 0.3}] 0.7
            rect m2 [expr {$x_array - 5.6}] [expr {$y_tap - 0.2}] [expr {$right + 0.3}] [expr {$y - 1.13}]
        }

        # N tap with the vdda track over it
        ntap [expr {$x_array - 5.6}] [expr {$y_tap - 0.1}] [expr {$right + 0.3}] [expr {$y_tap + 0.1}]
        hwire m3 $y_tap 4.6 [expr {$right + 0.3}]
        via 3 4.6 $y_tap
    }
    set gate_bus [expr {$top_row + 5.0}]
    rect nwell [expr {$x_array - 7.0}] [expr {$y_array - 3.2 - 0.7 * $most}] [expr {$right + 1.3}] [expr {$top_row + 4.0}]

    # GATE AND CASCODE SPINES
    # The gate spine runs up the first active column, left of every group track. The cascode
    # spines are M5, one a column, over the M4 vdda strips where they cross the group tracks.
    set x_gate [expr {$x_array + $pitch_x + $gate_column}]
    vwire m4 $x_gate [expr {$y_array + $pitch_y + 0.72}] $gate_bus
    via 3 $x_gate $gate_bus
    for {set r 1} {$r < 14} {incr r} {
        via 3 $x_gate [expr {$y_array + $r * $pitch_y + 0.72}]
    }
    for {set c 0} {$c < 7} {incr c} {
        set x [expr {$x_array + $c * $pitch_x + $cascode_column}]
        vwire m5 $x $y_ib [expr {$top_row - 0.72}]
        stack $x $y_ib 3 5
    }
    hwire m3 $gate_bus 3.6 [expr {$right - 5.0}]
    rect m3 0.0 [expr {$y_ib - 0.2}] [expr {$x_array + 6 * $pitch_x + $cascode_column + 0.4}] [expr {$y_ib + 0.2}]

    # COLLECTORS
    # one M4 column a group beside the array, fed by the row tracks
    for {set bit 0} {$bit < 6} {incr bit} {
        set x_collector($bit) [expr {$right + 1.8 + 0.8 * $bit}]
    }
    for {set r 1} {$r < 14} {incr r} {
        set y [expr {$y_array + $r * $pitch_y}]
        foreach net $tracks($r) {
            set y_track [expr {$y - 2.3 - 0.7 * [lsearch $tracks($r) $net]}]
            set xs $reach($r,$net)
            set bit [string index $net end]
            hwire m3 $y_track [tcl::mathfunc::min {*}$xs] $x_collector($bit)
            via 3 $x_collector($bit) $y_track
            lappend collector_ends($bit) $y_track
        }
    }

    # LEVEL SHIFTERS
    # en, then bits 0 to 5, abutted so the rails and the ok, okb and vddl lines run through
    lassign [child_box current_dac level_shifter] _ _ shifter_width shifter_height
    foreach pin {in out outb ok okb vddl vdda vss} {
        lassign [child_pin current_dac level_shifter $pin] left bottom x1 y1
        set pin_x($pin) [expr {($left + $x1) / 2.0}]
        set pin_box($pin) [list $left $bottom $x1 $y1]
    }
    set x_shifters 7.0
    set shifters {en 0 1 2 3 4 5}
    set track_count [expr {3 * 7 - 1}]
    set y_band [expr {$gate_bus + 1.0}]
    set y_shifters [snap [expr {$y_band + 0.6 * $track_count + 0.6}]]
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$x_shifters + $k * $shifter_width}]
        getcell level_shifter child 0um 0um parent [snap $x]um [snap $y_shifters]um
        identify shift_[lindex $shifters $k]
        select clear
    }
    set shifter_right [expr {$x_shifters + 7 * $shifter_width}]

    # band tracks: the inputs first, then enable, then on and off of each bit
    set slot 0
    foreach name {in_en in_0 in_1 in_2 in_3 in_4 in_5 enable on_0 off_0 on_1 off_1 on_2 off_2 on_3 off_3 on_4 off_4 on_5 off_5} {
        set band($name) [expr {$y_shifters - 0.6 - 0.6 * $slot}]
        incr slot
    }
    for {set k 0} {$k < 7} {incr k} {
        set name [lindex $shifters $k]
        set x0 [expr {$x_shifters + $k * $shifter_width}]
        set x [expr {$x0 + $pin_x(in)}]
        vwire m2 $x $band(in_$name) [expr {$y_shifters + 0.15}] 0.3
        via 2 $x $band(in_$name) 1 1 0.05
        rect m3 0.0 [expr {$band(in_$name) - 0.15}] $x [expr {$band(in_$name) + 0.15}]
        dict set shifter_out $name [expr {$x0 + $pin_x(out)}]
        dict set shifter_outb $name [expr {$x0 + $pin_x(outb)}]
    }

    # SWITCHES
    # steering and dump switch of a bit share their group strip; 1/0.6 um each
    set x_riser [expr {$x_collector(5) + 1.5}]
    set x_switch [expr {$x_riser + 0.8 * 11 + 4.0}]
    set y_switch_top [expr {$gate_bus - 3.5}]
    for {set bit 0} {$bit < 6} {incr bit} {
        set y [expr {$y_switch_top - 4.0 * (5 - $bit)}]
        set steer [mos steer$bit sg13_hv_nmos [expr {$x_switch - 0.49}] $y 1 0.6 1]
        set dump [mos dump$bit sg13_hv_nmos [expr {$x_switch + 0.49}] $y 1 0.6 1]
        stack [strip $steer 0] $y 2 4
        stack [strip $dump 1] $y 2 4
        stack $x_switch $y 2 4
        vwire m4 $x_switch $y [expr {$y + 1.2}]
        via 4 $x_switch [expr {$y + 1.2}]
        hwire m5 [expr {$y + 1.2}] $x_collector($bit) $x_switch
        via 4 $x_collector($bit) [expr {$y + 1.2}]
        lappend collector_ends($bit) [expr {$y + 1.2}]

        # gates from the shifter outputs through their own risers
        foreach device [list $steer $dump] name [list on_$bit off_$bit] drop {1.3 2.0} source [list $shifter_out $shifter_outb] {
            set y_gate [expr {$y - $drop}]
            gate_tab $device 0 bottom $y_gate
            gate_tab $device 0 top [expr {[gate $device top] + 0.4}] 0
            set x [expr {$x_riser + 0.8 * ([lsearch {on_0 off_0 on_1 off_1 on_2 off_2 on_3 off_3 on_4 off_4 on_5 off_5} $name])}]
            hwire m3 $y_gate $x [finger $device 0]
            via 3 $x $y_gate
            vwire m4 $x $y_gate $band($name)
            via 3 $x $band($name)
            set x_pin [dict get $source $bit]
            hwire m3 $band($name) $x $x_pin 0.3
            vwire m2 $x_pin $band($name) [expr {$y_shifters + 0.15}] 0.3
            via 2 $x_pin $band($name) 1 1 0.05
        }
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        vwire m4 $x_collector($bit) [tcl::mathfunc::min {*}$collector_ends($bit)] [tcl::mathfunc::max {*}$collector_ends($bit)]
    }
    set y_switch_low [expr {$y_switch_top - 20.0}]
    ring ptap [expr {$x_switch - 3.0}] [expr {$y_switch_low - 3.2}] [expr {$x_switch + 3.0}] [expr {$y_switch_top + 2.5}]

    # DUMP LOAD
    # rppd under the switches, dump at its top, vss at its bottom
    set x_out [expr {$x_switch - 0.98}]
    set x_dump [expr {$x_switch + 0.98}]
    set x_vss [expr {$x_switch + 3.0}]
    set y_load [expr {$y_switch_low - 5.5 - 10.45}]
    set load [magic::gencell_makecell sg13g2::rppd w 1 l 18 bar 0]
    getcell $load child 0um 0um parent [snap $x_dump]um [snap $y_load]um
    identify dumpload
    select clear
    vwire m4 $x_dump [expr {$y_load + 9.24}] $y_switch_top
    stack $x_dump [expr {$y_load + 9.24}] 2 4
    hwire m2 [expr {$y_load - 9.24}] $x_dump $x_vss
    stack $x_vss [expr {$y_load - 9.24}] 2 4
    rect m1 [expr {$x_dump + 1.06}] [expr {$y_load - 0.5}] [expr {$x_vss + 0.3}] [expr {$y_load + 0.5}]
    stack $x_vss $y_load 1 4
    stack $x_vss [expr {$y_switch_top - 10.0}] 1 4
    stack $x_vss [expr {$y_switch_low - 3.2}] 1 4

    # OUTPUT
    # out leaves the bottom edge straight under the steering switches
    vwire m4 $x_out 0.2 $y_switch_top

    # GATE LINE OFF
    # xgateoff 1/0.5 um over the top dummy row, inside the array's well
    set x_off [expr {$x_array + 4.5}]
    set y_off [expr {$top_row + 2.6}]
    set gateoff [mos gateoff sg13_hv_pmos $x_off $y_off 1 0.5 1]
    gate_tab $gateoff 0 top [expr {$y_off + 1.3}]
    gate_tab $gateoff 0 bottom [expr {[gate $gateoff bottom] - 0.4}] 0
    set x_enable [expr {$x_off - 1.2}]
    hwire m3 [expr {$y_off + 1.3}] $x_enable $x_off
    via 3 $x_enable [expr {$y_off + 1.3}]
    vwire m4 $x_enable [expr {$y_off + 1.3}] $band(enable)
    via 3 $x_enable $band(enable)
    set x_pin [dict get $shifter_out en]
    hwire m3 $band(enable) $x_enable $x_pin 0.3
    vwire m2 $x_pin $band(enable) [expr {$y_shifters + 0.15}] 0.3
    via 2 $x_pin $band(enable) 1 1 0.05
    stack [strip $gateoff 0] $y_off 2 3
    hwire m3 $y_off 4.6 [strip $gateoff 0]
    via 3 4.6 $y_off
    stack [strip $gateoff 1] $y_off 2 4
    vwire m4 [strip $gateoff 1] $y_off $gate_bus
    via 3 [strip $gateoff 1] $gate_bus

    # LEVEL RESISTOR
    # rhigh 0.5/135 um down the left edge, ib at its bottom and the gate line at its top
    set x_level 1.5
    set level [magic::gencell_makecell sg13g2::rhigh w 0.5 l 135 bar 0]
    set y_level [expr {$y_ib + 67.74}]
    getcell $level child 0um 0um parent [snap $x_level]um [snap $y_level]um
    identify level
    select clear
    via 2 $x_level $y_ib
    set y_top [expr {$y_level + 67.74}]
    via 2 $x_level $y_top
    hwire m3 $y_top $x_level 3.6
    via 3 3.6 $y_top
    vwire m4 3.6 $gate_bus $y_top
    via 3 3.6 $gate_bus
    set y_guard [expr {$y_level - 68.49}]
    stack [expr {$x_level - 0.81}] $y_guard 1 2
    vwire m2 [expr {$x_level - 0.81}] 0.5 $y_guard
    via 2 [expr {$x_level - 0.81}] 0.5
    rect m3 0.0 0.1 [expr {$x_vss + 0.4}] 0.9

    # SUPPLIES
    # vdda down the left margin to every tap track, vss along the bottom and up the right side
    set y_rail_vdda [expr {$y_shifters + [lindex $pin_box(vdda) 1] + 0.3}]
    set y_rail_vss [expr {$y_shifters + 0.3}]
    vwire m4 4.6 [expr {$y_array - 1.7 - 0.7 * $most}] $y_rail_vdda 0.8
    rect m1 4.2 [expr {$y_rail_vdda - 0.3}] $x_shifters [expr {$y_rail_vdda + 0.3}]
    stack 4.6 $y_rail_vdda 1 4
    rect m1 [expr {$shifter_right}] [expr {$y_rail_vss - 0.3}] [expr {$x_vss + 0.4}] [expr {$y_rail_vss + 0.3}]
    stack $x_vss $y_rail_vss 1 4
    vwire m4 $x_vss 0.5 $y_rail_vss 0.8
    via 3 $x_vss 0.5 2 1

    # PORTS
    set pin_left 0.0
    foreach name {en 0 1 2 3 4 5} port {en code0 code1 code2 code3 code4 code5} {
        set y $band(in_$name)
        pin $port m3 $pin_left [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    }
    foreach name {ok okb} {
        lassign $pin_box($name) _ bottom _ upper
        rect m3 $pin_left [expr {$y_shifters + $bottom}] $x_shifters [expr {$y_shifters + $upper}]
        pin $name m3 $pin_left [expr {$y_shifters + $bottom}] 0.6 [expr {$y_shifters + $upper}]
    }
    lassign $pin_box(vddl) _ bottom _ upper
    rect m2 $pin_left [expr {$y_shifters + $bottom}] $x_shifters [expr {$y_shifters + $upper}]
    pin vddl m2 $pin_left [expr {$y_shifters + $bottom}] 0.6 [expr {$y_shifters + $upper}]
    set y_tap_low [expr {$y_array - 1.7 - 0.7 * $most}]
    rect m3 $pin_left [expr {$y_tap_low - 0.2}] 4.6 [expr {$y_tap_low + 0.2}]
    pin vdda m3 $pin_left [expr {$y_tap_low - 0.2}] 0.6 [expr {$y_tap_low + 0.2}]
    pin vss m3 $pin_left 0.1 0.6 0.9
    pin ib m3 $pin_left [expr {$y_ib - 0.2}] 0.6 [expr {$y_ib + 0.2}]
    pin out m4 [expr {$x_out - 0.2}] 0.0 [expr {$x_out + 0.2}] 0.6

    units {*}$saved_units
}
