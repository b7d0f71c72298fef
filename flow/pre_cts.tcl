source $::env(FLOW_DERATE)

# The tree builder skips a clock net that already has a buffer, and port buffering has put
# one between the word clock's inverter and the word_clk port.
set port_driver [get_cells -of_objects [get_pins -of_objects [get_nets word_clk] -filter "direction == output"]]
if {[string match BUF* [get_property $port_driver ref_name]]} {
  remove_buffers $port_driver
}

# The inverter cloning ahead of the tree builder would split the word clock's inverter, and
# the generated clock would then reach only part of its registers. It is kept whole, at a
# size that drives the tree's root quickly.
set ::word_gate [get_cells -of_objects [get_property [get_clocks word_clk] sources]]
replace_cell $::word_gate INVx4_ASAP7_75t_R
set_dont_touch $::word_gate
