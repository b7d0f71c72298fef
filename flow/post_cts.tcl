if {[info exists ::word_gate]} {
  unset_dont_touch $::word_gate
}

# The word clock's register takes ck2 from the port, ahead of the ck2 tree, so that the word
# clock's own insertion delay (register, inverter and tree) overlaps the ck2 tree's. Without
# this the word clock reaches its registers about 0.37 ns after ck2 at the slow corner, and
# the words miss the serialiser's load one ck2 cycle later. A pair's block takes its word
# clock from a port and has no such register.
set word_registers [get_cells -quiet -filter "ref_name =~ DFF*" {clocks.word_clk$*}]
if {[llength $word_registers]} {
  set block [ord::get_db_block]
  set word_register [$block findInst [get_full_name $word_registers]]
  set word_register_clock [$word_register findITerm CLK]
  $word_register_clock disconnect
  $word_register_clock connect [$block findNet ck2]
  estimate_parasitics -placement
}

set ::clock_tree_built 1
read_sdc $::env(FLOW_CONSTRAINTS)
source $::env(FLOW_DERATE)
repair_timing_helper
detailed_placement
