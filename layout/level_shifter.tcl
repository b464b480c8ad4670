# LEVEL SHIFTER

proc draw_level_shifter {} {
    cellname create level_shifter
    load level_shifter

    set width 16.8
    set height 11.0

    # device columns
    set x_lv 1.65
    set x_pullin 3.95
    set x_enable 6.51
    set x_pullinb 9.07
    set x_force 11.215
    set x_out 12.945
    set x_outb 14.675
    set x_loadin 6.35
    set x_loadinb 10.27

    # tops of the nmos and pmos channels
    set n_top 5.205
    set p_top [expr {$height - 2.05}]

    # metal3 tracks
    set y_inb 5.95
    set y_ok 6.5
    set y_okb 7.05
    set y_in_node 7.6
    set y_inb_node 8.15

    # DEVICES
    set nosplit {viasrc 0 viadrn 0 viagate 0}
    set invn [bridge_mos level_shifter invn sg13_lv_nmos $x_lv 1.505 channel w 0.3 l 0.13 nf 1 topc 1 botc 0 {*}$nosplit]
    set invp [bridge_mos level_shifter invp sg13_lv_pmos $x_lv [expr {$p_top - 0.3}] channel w 0.6 l 0.13 nf 1 topc 0 botc 1 {*}$nosplit]
    set pullin [bridge_mos level_shifter pullin sg13_hv_nmos $x_pullin [expr {$n_top - 2.0}] channel w 4 l 0.45 nf 2 topc 1 botc 0 {*}$nosplit]
    set enable [bridge_mos level_shifter enable sg13_hv_nmos $x_enable [expr {$n_top - 2.0}] channel w 4 l 0.45 nf 2 topc 1 botc 0 {*}$nosplit]
    set pullinb [bridge_mos level_shifter pullinb sg13_hv_nmos $x_pullinb [expr {$n_top - 2.0}] channel w 4 l 0.45 nf 2 topc 1 botc 0 {*}$nosplit]
    set force [bridge_mos level_shifter force sg13_hv_nmos $x_force [expr {$n_top - 0.5}] channel w 1 l 0.45 nf 1 topc 1 botc 0 {*}$nosplit]
    set outn [bridge_mos level_shifter outn sg13_hv_nmos $x_out [expr {$n_top - 0.5}] channel w 1 l 0.45 nf 1 topc 1 botc 0 {*}$nosplit]
    set outbn [bridge_mos level_shifter outbn sg13_hv_nmos $x_outb [expr {$n_top - 0.5}] channel w 1 l 0.45 nf 1 topc 1 botc 0 {*}$nosplit]
    set loadin [bridge_mos level_shifter loadin sg13_hv_pmos $x_loadin [expr {$p_top - 0.15}] channel w 0.3 l 2 nf 1 topc 0 botc 1 {*}$nosplit]
    set loadinb [bridge_mos level_shifter loadinb sg13_hv_pmos $x_loadinb [expr {$p_top - 0.15}] channel w 0.3 l 2 nf 1 topc 0 botc 1 {*}$nosplit]
    set outp [bridge_mos level_shifter outp sg13_hv_pmos $x_out [expr {$p_top - 1.0}] channel w 2 l 0.4 nf 1 topc 0 botc 1 {*}$nosplit]
    set outbp [bridge_mos level_shifter outbp sg13_hv_pmos $x_outb [expr {$p_top - 1.0}] channel w 2 l 0.4 nf 1 topc 0 botc 1 {*}$nosplit]

    # WELLS AND TAPS
    bridge_rect nwell 4.39 [expr {$p_top - 2.62}] 15.835 [expr {$height - 0.5}]
    bridge_rect hvnsd 5.05 [expr {$height - 1.45}] 15.2 [expr {$height - 1.15}]
    bridge_rect hvnsc 5.12 [expr {$height - 1.38}] 15.13 [expr {$height - 1.22}]
    bridge_rect metal1 5.05 [expr {$height - 1.45}] 15.2 $height

    bridge_rect nwell [expr {$x_lv - 0.715}] [expr {$p_top - 0.92}] [expr {$x_lv + 0.715}] [expr {$height - 0.7}]
    bridge_rect nsd [expr {$x_lv - 0.4}] [expr {$height - 1.25}] [expr {$x_lv + 0.4}] [expr {$height - 0.95}]
    bridge_rect nsc [expr {$x_lv - 0.33}] [expr {$height - 1.18}] [expr {$x_lv + 0.33}] [expr {$height - 1.02}]
    bridge_rect metal1 [expr {$x_lv - 0.4}] [expr {$height - 1.25}] [expr {$x_lv + 0.4}] [expr {$height - 0.95}]

    # high enough that the thick-oxide marker around the tap stays inside the cell
    bridge_rect hvpsd 2.9 0.3 15.6 0.6
    bridge_rect hvpsc 2.97 0.37 15.53 0.53

    # RAILS
    bridge_rect metal1 0 0 $width 0.6
    bridge_rect metal1 0 [expr {$height - 0.6}] $width $height
    bridge_rect metal2 0 [expr {$height - 1.35}] $width [expr {$height - 0.85}]

    # SUPPLY STRIPS
    bridge_strip_to $invn 1 0.3
    bridge_strip_to $pullin 0 0.3
    bridge_strip_to $pullin 2 0.3
    bridge_strip_to $pullinb 1 0.3
    bridge_strip_to $force 1 0.3
    bridge_strip_to $outn 1 0.3
    bridge_strip_to $outbn 1 0.3
    foreach device [list $loadin $loadinb $outp $outbp] {
        bridge_strip_to $device 1 [expr {$height - 0.3}]
    }
    bridge_strip_to $invp 1 [expr {$height - 1.1}]
    bridge_via1 $x_lv [expr {$height - 1.1}]

    # GATE BARS
    foreach device [list $pullin $enable $pullinb] {
        bridge_gate_bar $device
    }
    # via pads on a gate bar rise from it, because the contact strips end just below
    set n_pad_y1 [dict get $pullin pad_y1]
    set n_pad_via [expr {$n_pad_y1 + 0.15}]

    # INPUT INVERTER
    bridge_vwire metal1 $x_lv [dict get $invn pad_y1] [dict get $invp pad_y2] 0.26
    bridge_rect metal1 $x_lv $n_pad_y1 [expr {$x_pullin - 0.62}] [dict get $pullin pad_y2]
    bridge_via1 $x_lv 2.4
    bridge_vwire metal2 $x_lv 0 2.4
    bridge_pin in metal2 [expr {$x_lv - 0.15}] 0 [expr {$x_lv + 0.15}] 0.3

    set x_inb 0.9
    set invn_drain [bridge_strip $invn 0]
    set invp_drain [bridge_strip $invp 0]
    bridge_rect metal1 [expr {$x_inb - 0.15}] [dict get $invn strip_y1] [expr {$invn_drain + 0.13}] [dict get $invn strip_y2]
    bridge_rect metal1 [expr {$x_inb - 0.15}] [dict get $invp strip_y1] [expr {$invp_drain + 0.13}] [dict get $invp strip_y2]
    bridge_vwire metal1 $x_inb [dict get $invn strip_y1] [dict get $invp strip_y2]
    bridge_via1 $x_inb $y_inb
    bridge_via2 $x_inb $y_inb
    bridge_vwire metal2 $x_inb [expr {$y_inb - 0.25}] [expr {$y_inb + 0.25}]
    bridge_hwire metal3 $y_inb $x_inb $x_pullinb
    bridge_via2 $x_pullinb $y_inb
    bridge_vwire metal2 $x_pullinb $n_pad_via $y_inb
    bridge_via1 $x_pullinb $n_pad_via

    # PULL-DOWN STACK
    set y_series 2.0
    bridge_via1 [bridge_strip $pullin 1] $y_series
    bridge_via1 [bridge_strip $enable 1] $y_series
    bridge_hwire metal2 $y_series [bridge_strip $pullin 1] [bridge_strip $enable 1]

    # ENABLE AND FORCE GATES
    bridge_via1 $x_enable $n_pad_via
    bridge_vwire metal2 $x_enable $n_pad_via $y_ok
    bridge_via2 $x_enable $y_ok
    bridge_rect metal1 [expr {$x_force - 0.15}] $n_pad_y1 [expr {$x_force + 0.15}] [dict get $force pad_y2]
    bridge_via1 $x_force $n_pad_via
    bridge_vwire metal2 $x_force $n_pad_via $y_okb
    bridge_via2 $x_force $y_okb
    bridge_hwire metal3 $y_ok 0 $width
    bridge_hwire metal3 $y_okb 0 $width
    bridge_pin ok metal3 0 [expr {$y_ok - 0.15}] 0.3 [expr {$y_ok + 0.15}]
    bridge_pin okb metal3 0 [expr {$y_okb - 0.15}] 0.3 [expr {$y_okb + 0.15}]

    # DRAIN_IN
    set y_drains 4.8
    set left [bridge_strip $enable 0]
    set right [bridge_strip $enable 2]
    bridge_via1 $left $y_drains
    bridge_via1 $right $y_drains
    bridge_hwire metal2 $y_drains $left $right
    # the load drains are contacted above their strips to clear the long gate pads
    set y_load_via [expr {[dict get $loadin strip_y2] + 0.02}]
    set load_drain [bridge_strip $loadin 0]
    bridge_via1 $load_drain $y_load_via
    bridge_vwire metal2 $left $y_drains $y_load_via
    bridge_hwire metal2 $y_load_via $load_drain $left
    bridge_via2 $left $y_in_node
    set p_pad_via [expr {[dict get $loadinb pad_y2] - 0.15}]
    bridge_via1 $x_loadinb $p_pad_via
    bridge_vwire metal2 $x_loadinb $p_pad_via $y_in_node
    bridge_via2 $x_loadinb $y_in_node

    # DRAIN_INB
    set left [bridge_strip $pullinb 0]
    set right [bridge_strip $pullinb 2]
    set force_drain [bridge_strip $force 0]
    bridge_via1 $left $y_drains
    bridge_via1 $right $y_drains
    bridge_via1 $force_drain $y_drains
    bridge_hwire metal2 $y_drains $left $force_drain
    set load_drain [bridge_strip $loadinb 0]
    bridge_via1 $load_drain $y_load_via
    bridge_vwire metal2 $left $y_drains $y_load_via
    bridge_hwire metal2 $y_load_via $load_drain $left
    set x_gate [expr {$x_loadin + 0.65}]
    bridge_via1 $x_gate $p_pad_via
    bridge_hwire metal2 $p_pad_via $x_gate $left
    bridge_via2 $left $y_inb_node

    # OUTPUT INVERTERS
    foreach {n p x_col y_track pin} [list $outn $outp $x_out $y_in_node out $outbn $outbp $x_outb $y_inb_node outb] {
        bridge_vwire metal1 $x_col [dict get $n pad_y1] [dict get $p pad_y2]
        set x_jog [expr {$x_col + 0.405}]
        bridge_hwire metal1 6.1 $x_col [expr {$x_jog + 0.15}]
        bridge_via1 $x_jog 6.1
        bridge_vwire metal2 $x_jog 6.1 $y_track
        bridge_via2 $x_jog $y_track

        set drain_n [bridge_strip $n 0]
        set drain_p [bridge_strip $p 0]
        set x_drain [expr {($drain_n + $drain_p) / 2.0}]
        bridge_via1 $drain_n $y_drains
        bridge_via1 $drain_p [expr {[dict get $p strip_y1] + 0.5}]
        bridge_vwire metal2 $x_drain 0 [expr {[dict get $p strip_y1] + 0.65}] 0.34
        bridge_pin $pin metal2 [expr {$x_drain - 0.15}] 0 [expr {$x_drain + 0.15}] 0.3
    }
    bridge_hwire metal3 $y_in_node [bridge_strip $enable 0] [expr {$x_out + 0.405}]
    bridge_hwire metal3 $y_inb_node [bridge_strip $pullinb 0] [expr {$x_outb + 0.405}]

    # SUPPLY PINS
    bridge_pin vss metal1 0 0 0.6 0.6
    bridge_pin vdda metal1 0 [expr {$height - 0.6}] 0.6 $height
    bridge_pin vddl metal2 0 [expr {$height - 1.35}] 0.6 [expr {$height - 0.85}]

    box values 0 0 0 0
    select clear
}
