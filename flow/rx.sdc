# times in ps, loads in fF

# clocks
create_clock -name ck2 -period 500 [get_ports ck2]
create_clock -name clk_cfg -period 8000 [get_ports clk_cfg]

# The word clock is ck2 divided by four in die_clocks. It is defined on the inverter after
# its register (named after word_clk by synthesis), because the tree builder crashes on a
# clock defined on a register's own output. The register's other load is its toggle logic.
set word_register [get_cells -filter "ref_name =~ DFF*" {clocks.word_clk$*}]
set word_gate [get_cells -filter "ref_name =~ INV*" -of_objects \
  [get_pins -of_objects [get_nets -of_objects [get_pins -of_objects $word_register -filter "direction == output"]]]]
create_generated_clock -name word_clk -source [get_ports ck2] -divide_by 4 \
  [get_pins -of_objects $word_gate -filter "direction == output"]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# clk_cfg has its own source. Every crossing to or from ck2 and the word clock goes
# through a synchroniser or carries a value that is static while it is read.
set_clock_groups -asynchronous -group {ck2 word_clk} -group clk_cfg

set_clock_uncertainty -setup 10 [get_clocks {ck2 word_clk}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [delete_from_list [all_inputs] [get_ports {ck2 clk_cfg}]]
set_load 2 [all_outputs]

# interface delays count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl

# reset: asserted at once, released through each clock's synchroniser
set_false_path -from [get_ports rst_n]

# register port, timed by the host on clk_cfg
set_input_delay -clock clk_cfg -max 2000 [get_ports {cfg_address* cfg_write_data* cfg_write}]
set_input_delay -clock clk_cfg -min 0 [get_ports {cfg_address* cfg_write_data* cfg_write}]
set_output_delay -clock clk_cfg -max 2000 [get_ports cfg_read_data*]
set_output_delay -clock clk_cfg -min 0 [get_ports cfg_read_data*]

# mission data, captured by the host on the word clock that it takes from word_clk
set_output_delay {*}[at_mean_arrival word_clk] -max 500 [get_ports {data_a* data_b* data_valid*}]
set_output_delay {*}[at_mean_arrival word_clk] -min 0 [get_ports {data_a* data_b* data_valid*}]

# comparator, ladder and trim controls, static while the comparators decide
set_output_delay -clock word_clk 0 [get_ports {cal* mode* reference* trim* phase*}]

# Deserialiser outputs: launched on ck2 rising and captured by the logic on ck2 falling. The
# delays are the deserialiser bench's clock-to-output, longest at the slow corner (22.3 ps)
# and shortest at the fast corner (10.7 ps).
set_input_delay {*}[at_mean_arrival ck2] -max 22.3 [get_ports {q_a* q_b*}]
set_input_delay {*}[at_mean_arrival ck2] -min 10.7 [get_ports {q_a* q_b*}]
