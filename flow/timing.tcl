# worst slacks of one die at one corner, one corner a session
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)

set ::clock_tree_built $::env(TIMING_TREE)
read_sdc $::env(TIMING_SDC)
source [file join [file dirname [info script]] derate.tcl]
source $::env(PLATFORM_DIR)/setRC.tcl

if {$::env(TIMING_TREE)} {
  estimate_parasitics -placement
} else {
  estimate_parasitics -placement
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

set endpoints [llength [sta::endpoints]]
set unclocked 0
if 0 {
foreach pin [sta::all_registers -clock_pins] {
  if {[llength [sta::clocks_on_pin $pin]] == 0} { incr unclocked }
}

}
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

puts "figure setup_slack_ps = [format %.2f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "figure hold_slack_ps = [format %.2f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "figure endpoints = $endpoints"
puts "figure unclocked_registers = $unclocked"
puts "figure cells = $cells"
puts "figure area_um2 = [format %.2f $area]"
