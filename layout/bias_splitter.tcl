# BIAS SPLITTER
# The sinks form one column of rows, each a quarter or half sink with a 2/1 um cascode
# finger beside it, and every sink's source at the same left edge. The input diode (D) and the
# DAC copy (C), 2/40 um quarters, sit at the centre as D C C D D C C D between two 40 um
# dummies. The mirror (M) and amplifier (A) copies, 2/20 um halves, lie around them as
# M A M A ... A M A M, and a 20 um dummy closes each end. Every row's sink source runs left to
# the vss trunk, and its tail and output run right over M4 trunks. The cascode bias, the
# off-state pull-downs, the PMOS pair and the enable's level shifter are stacked above the
# column.

proc draw_bias_splitter {} {
    cellname create bias_splitter
    load bias_splitter

    set dac_copy_length 40.2
    set diode_length 40
    set sink_length 20
    set lengths [dict create D $diode_length C $dac_copy_length M $sink_length A $sink_length \
        dummy $sink_length end $diode_length]
    set sink_left 3.81
    set sink_x 14.0
    set cascode_x 50.5
    set vss_x 1.2
    set right 61.5
    set cell_top 130.0

    # trunks on M4
    set tails {D 45.5 C 46.5 M 47.5 A 48.5}
    set outputs {D 52.5 C 53.5 M 54.5 A 55.5}
    set gate_x 52.5
    set cascode_bus 56.5
    set pgate_x 57.5
    set enable_x 58.5
    set disable_x 59.5
    set vss_right 60.5

    # SINK COLUMN
    # xdiode and xdacsink as quarters of 2/40 um, xmirrorsink1/2 and xampsink1/2 as halves of
    # 2/20 um, each with a 2/1 um finger of its cascode; LVS merges the parallel fingers
    set order {dummy M A M A end D C C D D C C D end A M A M dummy}
    set count [dict create D 0 C 0 M 0 A 0]
    set row_0 5.0
    set pitch 4.0
    for {set r 0} {$r < [llength $order]} {incr r} {
        set kind [lindex $order $r]
        set y [expr {$row_0 + $pitch * $r}]
        set length [dict get $lengths $kind]
        set centre [expr {$sink_left + ($length + 0.38) / 2.0}]
        if {$kind in {dummy end}} {
            set sink [mos sink_dummy_$r sg13_hv_nmos $centre $y 2 $length 1]
            via 2 [strip $sink 0] $y 1 2
            via 2 [strip $sink 1] $y 1 2
            hwire m3 $y $vss_x [strip $sink 1]
            set bar_x [expr {$centre - $length / 2.0 + 0.5}]
            via 2 $bar_x [gate $sink bottom]
            hwire m3 [gate $sink bottom] $vss_x $bar_x
            via 3 $vss_x $y
            via 3 $vss_x [gate $sink bottom]
            continue
        }
        set half [dict get $count $kind]
        dict incr count $kind
        set sink [mos sink_${kind}_$half sg13_hv_nmos $centre $y 2 $length 1]
        set cascode [mos cascode_${kind}_$half sg13_hv_nmos $cascode_x $y 2 1 1]

        # source to the vss trunk
        via 2 [strip $sink 0] $y 1 2
        hwire m3 $y $vss_x [strip $sink 0]
        via 3 $vss_x $y

        # gate from the bottom bar, under the cascode, to the gate trunk
        set bar_x [expr {$centre + $length / 2.0 - 0.5}]
        via 2 $bar_x [gate $sink bottom]
        hwire m3 [gate $sink bottom] $bar_x $gate_x
        via 3 $gate_x [gate $sink bottom]

        # tail: sink drain to cascode source, tapped by the kind's tail trunk
        via 2 [strip $sink 1] $y 1 2
        via 2 [strip $cascode 0] $y 1 2
        hwire m3 $y [strip $sink 1] [strip $cascode 0]
        via 3 [dict get $tails $kind] $y

        # output and cascode gate
        via 2 [strip $cascode 1] $y 1 2
        hwire m3 $y [strip $cascode 1] [dict get $outputs $kind]
        via 3 [dict get $outputs $kind] $y
        via 2 $cascode_x [gate $cascode top]
        hwire m3 [gate $cascode top] $cascode_x $cascode_bus
        via 3 $cascode_bus [gate $cascode top]
    }
    set column_top [expr {$row_0 + $pitch * ([llength $order] - 2)}]
    set first [expr {$row_0 + $pitch}]
    foreach {kind x} $tails {
        vwire m4 $x $first $column_top
    }
    foreach kind {C M A} {
        vwire m4 [dict get $outputs $kind] 0.3 $column_top
    }

    # CASCODE BIAS AND OFF STATE
    # xcopy 2/10, xlevel 1/10, then xgateoff, xcascodeoff and xinput at 1.2/0.6 um. The short
    # gates take their via 1 um off the bar, clear of the strips.
    set upper {}
    foreach {name w l y} {copy 2 10 86.0 level 1 10 89.5 gateoff 1.2 0.6 92.5 cascodeoff 1.2 0.6 96.0 input 1.2 0.6 99.5} {
        dict set upper $name [mos $name sg13_hv_nmos $sink_x $y $w $l 1]
    }
    # PMOS: xpdiode and xpsource 1/10, xpgateoff 1/0.5 um
    foreach {name l y} {pdiode 10 108.0 psource 10 111.0 pgateoff 0.5 114.0} {
        dict set upper $name [mos $name sg13_hv_pmos $sink_x $y 1 $l 1]
    }

    # left strips: vss for the NMOS, vdda for the PMOS, iref for the input switch
    foreach name {copy level gateoff cascodeoff input pdiode psource pgateoff} {
        set device [dict get $upper $name]
        set y [dict get $device y]
        via 2 [strip $device 0] $y
        if {$name eq "input"} {
            hwire m3 $y 0.0 [strip $device 0]
            set iref_y $y
        } else {
            hwire m3 $y $vss_x [strip $device 0]
            via 3 $vss_x $y
        }
    }

    # right strips and gates to their buses
    foreach {name drain_bus gate_bus} [list copy $pgate_x $gate_x level $cascode_bus $cascode_bus \
            gateoff $gate_x $disable_x cascodeoff $cascode_bus $disable_x input $gate_x $enable_x \
            pdiode $pgate_x $pgate_x psource $cascode_bus $pgate_x pgateoff $pgate_x $enable_x] {
        set device [dict get $upper $name]
        set y [dict get $device y]
        via 2 [strip $device 1] $y
        hwire m3 $y [strip $device 1] $drain_bus
        via 3 $drain_bus $y
        set finger_x [finger $device 0]
        if {[dict get $device l] < 1} {
            set gate_y [expr {[gate $device top] + 1.0}]
            gate_tab $device 0 top $gate_y
            gate_tab $device 0 bottom [expr {[gate $device bottom] - 0.2}] 0
        } else {
            set gate_y [gate $device top]
            set finger_x [expr {$sink_x + [dict get $device l] / 2.0 - 0.5}]
            via 2 $finger_x $gate_y
        }
        hwire m3 $gate_y $finger_x $gate_bus
        via 3 $gate_bus $gate_y
        dict set gate_rows $name $gate_y
    }

    # ENABLE
    # level shifter at the top left: in (en) and out/outb leave its bottom edge on M2
    set shift_x 0.0
    set shift_y 119.0
    place_shifter $shift_x $shift_y
    set shifter_pins {}
    foreach name {in out outb} {
        lassign [child_pin bias_splitter level_shifter $name] x0 y0 x1 y1
        dict set shifter_pins $name [expr {$shift_x + ($x0 + $x1) / 2.0}]
    }
    set en_y [expr {$shift_y - 1.0}]
    set enable_y [expr {$shift_y - 1.8}]
    set disable_y [expr {$shift_y - 2.6}]
    foreach {name y} [list in $en_y out $enable_y outb $disable_y] {
        set x [dict get $shifter_pins $name]
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$shift_y + 0.3}]
        via 2 $x $y
    }
    hwire m3 $en_y 0.0 [dict get $shifter_pins in]
    hwire m3 $enable_y [dict get $shifter_pins out] $enable_x
    via 3 $enable_x $enable_y
    hwire m3 $disable_y [dict get $shifter_pins outb] $disable_x
    via 3 $disable_x $disable_y

    # BUSES
    vwire m4 $gate_x [expr {$first - 1.5}] [dict get $upper input y]
    vwire m4 $cascode_bus $first [dict get $upper psource y]
    vwire m4 $pgate_x [dict get $upper copy y] [dict get $gate_rows pgateoff]
    vwire m4 $enable_x [dict get $gate_rows input] $enable_y
    vwire m4 $disable_x [dict get $gate_rows gateoff] $disable_y
    vwire m4 $vss_x 0.3 [dict get $upper cascodeoff y]

    # TIES AND RAILS
    ring ptap $vss_x 1.0 $vss_right 102.5
    # Two ties cross the column in the gaps on either side of the D and C group, where the
    # rows' gate bars leave about 1.3 um clear, so that no part of a 40 um sink lies over 20 um
    # from a tie (LU.b). They sit symmetrically about the column's centre, as the rows do.
    foreach r {4 14} {
        set y [expr {$row_0 + $pitch * ($r + 0.5)}]
        ptap $vss_x [expr {$y - 0.1}] $vss_right [expr {$y + 0.1}]
    }
    ring ntap $vss_x 105.5 25.0 116.0
    rect m3 0.0 0.0 $right 2.0
    rect m3 0.0 [expr {$cell_top - 1.2}] $right $cell_top
    foreach x {6.0 12.0 18.0 24.0 30.0 36.0 42.0 48.0 54.0} {
        stack $x 1.0 1 3
    }
    via 3 $vss_x 1.0
    foreach y {3.0 31.0 59.0 83.0} {
        stack $vss_x $y 1 4
    }

    # vdda: the PMOS trunk, the well ring and the shifter's rail
    set vdda_top [expr {$cell_top - 0.3}]
    vwire m4 $vss_x 105.5 $vdda_top
    stack $vss_x 105.5 1 4
    via 3 $vss_x $vdda_top
    foreach x {4.0 9.0 14.0} {
        stack $x $vdda_top 1 3
    }

    # shifter's vss rail to the right trunk and the bottom rail
    set shift_vss_y [expr {$shift_y + 0.3}]
    stack 16.4 $shift_vss_y 1 3
    hwire m3 $shift_vss_y 16.4 $vss_right
    via 3 $vss_right $shift_vss_y
    vwire m4 $vss_right 1.0 $shift_vss_y
    via 3 $vss_right 1.0

    # PORTS
    foreach kind {C M A} name {ib_dac ib_mirror ib_amp} {
        set x [dict get $outputs $kind]
        pin $name m4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.6
    }
    pin iref m3 0.0 [expr {$iref_y - 0.2}] 0.6 [expr {$iref_y + 0.2}]
    pin en m3 0.0 [expr {$en_y - 0.2}] 0.6 [expr {$en_y + 0.2}]
    pin ok m3 0.0 [expr {$shift_y + 6.35}] 0.6 [expr {$shift_y + 6.65}]
    pin okb m3 0.0 [expr {$shift_y + 6.9}] 0.6 [expr {$shift_y + 7.2}]
    pin vddl m2 0.0 [expr {$shift_y + 9.65}] 0.6 [expr {$shift_y + 10.15}]
    pin vdda m3 0.0 [expr {$cell_top - 1.2}] 2.0 $cell_top
    pin vss m3 0.0 0.0 2.0 2.0
}
