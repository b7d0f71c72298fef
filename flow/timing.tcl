# worst slacks of one die at one corner; one corner a session, so that no latency mixes corners
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
source $::env(PLATFORM_DIR)/setRC.tcl

# routed: extracted and with the tree; placed: estimated, with ideal clocks
if {$::env(TIMING_STAGE) eq "routed"} {
  extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
  set ::clock_tree_built 1
} else {
  estimate_parasitics -placement
  set ::clock_tree_built 0
}
read_sdc $::env(TIMING_SDC)
source [file join [file dirname [info script]] derate.tcl]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

set registers [llength [all_registers]]
set clocked [llength [all_registers -clock [all_clocks]]]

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
puts "figure unclocked_registers = [expr {$registers - $clocked}]"
puts "figure cells = $cells"
puts "figure area_um2 = [format %.2f $area]"
