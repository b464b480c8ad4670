# DESIGN
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PARASITICS OF THE ROUTED WIRES
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# SLACK
# A design with no timed path gives an infinite slack, which must not read as a pass.
foreach {kind flag} {setup -max hold -min} {
  set slack [worst_slack $flag]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "no $kind path timed at the $::env(CORNER) corner"
    exit 1
  }
  puts [format "%s_slack_ns = %.4f" $kind $slack]
}
report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded
check_setup -verbose

# AREA
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set die [$block getDieArea]
puts [format "cell_count = %d" $cells]
puts [format "cell_area_um2 = %.1f" $cell_area]
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]]
