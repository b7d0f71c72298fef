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

# word clock against ck2 at each pair's pins, which rx_pair.sdc bounds
set pair_pins [get_pins -quiet -of_objects [get_cells -quiet -filter "ref_name == rx_pair" *] -filter "name == ck2"]
if {[llength $pair_pins]} {
  set early inf
  set late -inf
  foreach ck2_pin $pair_pins {
    set word_pin [get_pins [get_full_name [$ck2_pin instance]]/word_clk]
    set ck2_times [list]
    set word_times [list]
    foreach side {min max} {
      dict for {key time} [::clock_arrival::edges [lindex [$ck2_pin vertices] 0] rise $side] {
        if {[lindex $key 0] eq "ck2" && [lindex $key 2] eq "rise"} { lappend ck2_times $time }
      }
      dict for {key time} [::clock_arrival::edges [lindex [$word_pin vertices] 0] rise $side] {
        if {[lindex $key 0] eq "word_clk" && [lindex $key 2] eq "rise"} { lappend word_times $time }
      }
    }
    set early [expr {min($early, [tcl::mathfunc::min {*}$word_times] - [tcl::mathfunc::max {*}$ck2_times])}]
    set late [expr {max($late, [tcl::mathfunc::max {*}$word_times] - [tcl::mathfunc::min {*}$ck2_times])}]
  }
  puts "figure pair_word_offset_early_ps = [format %.2f [sta::time_sta_ui $early]]"
  puts "figure pair_word_offset_late_ps = [format %.2f [sta::time_sta_ui $late]]"
}
