# DRAWING HELPERS
# Coordinates are in um. Wires are M3 across and M4 up and down; the device generators bring
# every source, drain and gate up to M2.

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc at {x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# Cuts of 0.19 um at a 0.41 um pitch, with pads on both metals; a pad of 0.05 um serves
# between close tracks, where the wire itself gives the area
proc via {level x y {columns 1} {rows 1} {pad 0.1}} {
    set cut [lindex {none via1 via2 via3 via4} $level]
    set lower [lindex {none m1 m2 m3 m4} $level]
    set upper [lindex {none m2 m3 m4 m5} $level]
    set half_x [expr {(0.41 * $columns - 0.21) / 2.0}]
    set half_y [expr {(0.41 * $rows - 0.21) / 2.0}]
    rect $lower [expr {$x - $half_x - $pad}] [expr {$y - $half_y - $pad}] [expr {$x + $half_x + $pad}] [expr {$y + $half_y + $pad}]
    rect $upper [expr {$x - $half_x - $pad}] [expr {$y - $half_y - $pad}] [expr {$x + $half_x + $pad}] [expr {$y + $half_y + $pad}]
    rect $cut [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc stack {x y from to {columns 1} {rows 1} {pad 0.1}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $columns $rows $pad
    }
}

# MOS from the kit's generator, with the centre of its channel area on (x, y). Its w is one
# finger's width.
proc mos {name type x y w l fingers args} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $fingers {*}$args]
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
    return [dict create x $x y $y w $w l $l fingers $fingers pitch [expr {$l + 0.38}]]
}

# x of source or drain strip k, counted from the left
proc strip {device k} {
    dict with device {
        return [expr {$x + ($k - $fingers / 2.0) * $pitch}]
    }
}

proc finger {device f} {
    dict with device {
        return [expr {$x + ($f + 0.5 - $fingers / 2.0) * $pitch}]
    }
}

# y of the top or bottom gate contact bar
proc gate {device side} {
    dict with device {
        if {$side eq "top"} {
            return [expr {$y + $w / 2.0 + 0.22}]
        }
        return [expr {$y - $w / 2.0 - 0.22}]
    }
}

# Short gates have a contact bar too small for a via: the bar is extended outwards on M2
# to the height given, where the via to M3 sits. An unused bar gets the extension alone,
# for its area.
proc gate_tab {device f side height {cut 1}} {
    set x [finger $device $f]
    set bar [gate $device $side]
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect m2 [expr {$x - 0.13}] [expr {$bar - $sign * 0.1}] [expr {$x + 0.13}] [expr {$height + $sign * 0.2}]
    if {$cut} {
        via 2 $x $height
    }
}

# Substrate and well ties, drawn as a contact bar with its diffusion and M1
proc ptap {x0 y0 x1 y1} {
    rect hvpsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect hvpsc $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

proc ntap {x0 y0 x1 y1} {
    rect hvnsd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect hvnsc $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

# Tie ring along the centre line of a rectangle; an N ring also gets its well. The contact
# bars are 0.2 um wide, not 0.16: the thick oxide grown around the 0.34 um diffusion then
# keeps its 0.86 um minimum width.
proc ring {kind x0 y0 x1 y1} {
    set half 0.1
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        $kind [expr {$a0 - $half}] [expr {$b0 - $half}] [expr {$a1 + $half}] [expr {$b1 + $half}]
    }
    if {$kind eq "ntap"} {
        rect nwell [expr {$x0 - 0.85}] [expr {$y0 - 0.85}] [expr {$x1 + 0.85}] [expr {$y1 + 0.85}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# M4 from (x, y1) to y2, dropping to M3 there
proc riser {x y1 y2} {
    vwire m4 $x $y1 $y2
    via 3 $x $y2
}

# A strip of a device under 1 um wide is too short for a via beside its gate bar: it is
# taken on an M1 and M2 tab to (x, y1), where the via to M3 sits.
proc strip_tab {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.2}] [expr {$x + 0.13}] $y0
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.2}] [expr {$x + 0.13}] $y0
    via 2 $x $y1
}

# The enable's level shifter, as instance xshift with its origin on (x, y)
proc place_shifter {x y} {
    getcell level_shifter child 0um 0um parent ${x}um ${y}um
    identify xshift
    select clear
}

# The shifter's en from (en_x, en_y) and its ok and okb inputs, each taken up on Metal4 to the
# top edge, ok from the left at ok_x and okb from the right at okb_x
proc shifter_inputs {shift_x shift_y en_x en_y ok_x okb_x top} {
    rect m2 [expr {$en_x - 0.15}] [expr {$en_y - 0.2}] [expr {$en_x + 0.15}] [expr {$shift_y + 0.3}]
    stack $en_x $en_y 2 4
    vwire m4 $en_x $en_y [expr {$top - 0.2}]

    hwire m3 [expr {$shift_y + 6.5}] $ok_x $shift_x 0.3
    via 3 $ok_x [expr {$shift_y + 6.5}]
    vwire m4 $ok_x [expr {$shift_y + 6.5}] [expr {$top - 0.2}]
    hwire m3 [expr {$shift_y + 7.05}] [expr {$shift_x + 16.8}] $okb_x 0.3
    via 3 $okb_x [expr {$shift_y + 7.05}]
    vwire m4 $okb_x [expr {$shift_y + 7.05}] [expr {$top - 0.2}]
}

# Rectangle and layer of the n-th label of a name in a child, in the child's coordinates.
# findlabel moves the box only when the box starts inside the view, hence the start from the
# whole cell; a box left unchanged means that the label is missing.
proc child_pin {parent cell name {occurrence 0}} {
    load $cell
    select top cell
    set whole [box values]
    select clear
    findlabel $name $occurrence
    set found [box values]
    if {$found eq $whole} {
        error "$cell has no label $name"
    }
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    load $parent
    return [list {*}$found $layer]
}

proc child_box {parent cell} {
    load $cell
    select top cell
    set found [box values]
    select clear
    load $parent
    return $found
}


# BRIDGE DRAWING HELPERS

proc bridge_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc bridge_rect {layer x1 y1 x2 y2} {
    set x1 [bridge_grid $x1]
    set y1 [bridge_grid $y1]
    set x2 [bridge_grid $x2]
    set y2 [bridge_grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via pads are 0.3 um squares, which also give the 0.05 um end enclosure on every side.
proc bridge_via1 {x y} {
    bridge_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bridge_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bridge_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc bridge_via2 {x y} {
    bridge_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bridge_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bridge_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vertical and horizontal wires of a given width, centred on a line
proc bridge_vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    bridge_rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc bridge_hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    bridge_rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc bridge_pin {name layer x1 y1 x2 y2} {
    set x1 [bridge_grid $x1]
    set y1 [bridge_grid $y1]
    set x2 [bridge_grid $x2]
    set y2 [bridge_grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Places a kit device with the centre of its channel at (x, y), or with the top of
# its guard ring at y (anchor ring). Returns the contact strips from left to right,
# the gate contacts, the guard ring and the gate metal2 in the parent's coordinates.
proc bridge_mos {parent name type x y anchor args} {
    set saved_units [units]
    units microns
    set parameters [magic::gencell_defaults $type sg13g2 [dict create {*}$args]]
    set device ${type}_[magic::get_gencell_hash $parameters]
    if {[lsearch -exact [cellname list allcells] $device] < 0} {
        set device [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    set fingers [dict get [cellname list property $device parameters] nf]

    load $device
    set found {}
    foreach {key layers} {channel hvnfet,hvpfet,nfet,pfet contacts hvndiffc,hvpdiffc,ndiffc,pdiffc
            gates pc ring hvpsc,hvnsc gate_metal m2} {
        box values -100um -100um 100um 100um
        select area $layers
        dict set found $key [select bbox]
        select clear
    }
    load $parent

    lassign [dict get $found channel] cx1 cy1 cx2 cy2
    set ref_x [expr {($cx1 + $cx2) / 2.0}]
    set ref_y [expr {($cy1 + $cy2) / 2.0}]
    if {$anchor eq "ring"} {
        set ref_y [lindex [dict get $found ring] 3]
    }
    set dx [expr {$x - $ref_x}]
    set dy [expr {$y - $ref_y}]
    box values 0 0 0 0
    getcell $device child [bridge_grid $ref_x]um [bridge_grid $ref_y]um parent [bridge_grid $x]um [bridge_grid $y]um
    identify $name

    lassign [dict get $found contacts] sx1 sy1 sx2 sy2
    set pitch [expr {($sx2 - $sx1 - 0.16) / $fingers}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [bridge_grid [expr {$sx1 + $dx + 0.08 + $k * $pitch}]]
    }
    lassign [dict get $found gates] gx1 gy1 gx2 gy2
    set width [expr {$gx2 - $gx1 - ($fingers - 1) * $pitch}]
    set pads {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend pads [bridge_grid [expr {$gx1 + $dx + $width / 2.0 + $k * $pitch}]]
    }
    set result [dict create strips $strips strip_y1 [bridge_grid [expr {$sy1 + $dy}]] \
        strip_y2 [bridge_grid [expr {$sy2 + $dy}]] pads $pads pad_half [expr {$width / 2.0 + 0.05}] \
        pad_y1 [bridge_grid [expr {$gy1 + $dy}]] pad_y2 [bridge_grid [expr {$gy2 + $dy}]]]
    foreach key {ring gate_metal} {
        set shifted {}
        if {[llength [dict get $found $key]] == 4} {
            lassign [dict get $found $key] x1 y1 x2 y2
            set shifted [list [bridge_grid [expr {$x1 + $dx}]] [bridge_grid [expr {$y1 + $dy}]] \
                [bridge_grid [expr {$x2 + $dx}]] [bridge_grid [expr {$y2 + $dy}]]]
        }
        dict set result $key $shifted
    }
    units {*}$saved_units
    return $result
}

proc bridge_strip {device index} {
    return [lindex [dict get $device strips] $index]
}

# Joins every gate contact of a device with a metal1 bar
proc bridge_gate_bar {device} {
    set pads [dict get $device pads]
    set half [dict get $device pad_half]
    bridge_rect metal1 [expr {[lindex $pads 0] - $half}] [dict get $device pad_y1] \
        [expr {[lindex $pads end] + $half}] [dict get $device pad_y2]
}

# Runs a contact strip of metal1 on to a rail or a point
proc bridge_strip_to {device index y} {
    set x [bridge_strip $device $index]
    set y1 [dict get $device strip_y1]
    set y2 [dict get $device strip_y2]
    bridge_rect metal1 [expr {$x - 0.13}] [expr {min($y, $y1)}] [expr {$x + 0.13}] [expr {max($y, $y2)}]
}

# Via1 to via3 over one rectangle, with their metals, for a rail meeting a strap
proc bridge_stack {x1 y1 x2 y2 {top 3}} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4}
    for {set level 1} {$level <= $top} {incr level} {
        set below [lindex $layers [expr {2 * $level - 2}]]
        set above [lindex $layers [expr {2 * $level}]]
        bridge_rect $below $x1 $y1 $x2 $y2
        bridge_rect $above $x1 $y1 $x2 $y2
        bridge_rect [lindex $layers [expr {2 * $level - 1}]] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] \
            [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# Via1 over a stretch of each listed strip, joined by a metal2 bar
proc bridge_strip_bar {device indices y x1 x2} {
    foreach index $indices {
        set x [bridge_strip $device $index]
        bridge_rect via1 [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}]
    }
    bridge_rect metal2 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Metal2 landing of width 1 um on a metal3 bus
proc bridge_landing {x y_from y_bus} {
    bridge_vwire metal2 $x $y_from [expr {$y_bus - 0.5}] 1.0
    bridge_rect metal3 [expr {$x - 0.5}] [expr {$y_bus - 0.5}] [expr {$x + 0.5}] [expr {$y_bus + 0.5}]
    bridge_rect via2 [expr {$x - 0.4}] [expr {$y_bus - 0.4}] [expr {$x + 0.4}] [expr {$y_bus + 0.4}]
}

