# DRIVER
# Draws every cell and writes its GDS into build/gds, or into the folder named by LAYOUT_GDS.
# Generated devices live in memory only, so everything is drawn and written in one session.
# A cell comes after the cells that it places. The bridge is drawn straight after the level
# shifter, because its pin look-ups need the box left where the level shifter leaves it.

set cells {level_shifter h_bridge current_dac boost_amp output_mirror vddl_monitor compliance_monitor stim_core bias_splitter stim_channel}
set layout_dir [file dirname [file normalize [info script]]]

proc draw_all {folder} {
    global cells layout_dir
    drc off
    source [file join $layout_dir helpers.tcl]
    foreach cell $cells {
        source [file join $layout_dir $cell.tcl]
        draw_$cell
    }
    file mkdir $folder
    foreach cell $cells {
        load $cell
        gds write [file join $folder $cell.gds]
    }

    # ABSTRACT
    # pins as drawn at the boundary, every other shape an obstruction
    set lef_folder [file join [file dirname $folder] lef]
    file mkdir $lef_folder
    load stim_channel
    lef write [file join $lef_folder stim_channel.lef] -pinonly
}

if {[catch {draw_all [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/gds"}]} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
