# times in ps, loads in fF

# clocks
set ck2_period 500
create_clock -name ck2 -period $ck2_period [get_ports ck2]
create_clock -name word_clk -period [expr {4 * $ck2_period}] [get_ports word_clk]
create_clock -name clk_cfg -period 8000 [get_ports clk_cfg]

# The word clock is ck2 divided by four in the top's die_clocks, and it reaches this block's
# pin later than ck2 by the divider's clock to output, its inverter and the difference of the
# two trees. That offset lies between 0 and 300 ps in the top at both corners. It is set as
# the midpoint and an uncertainty of the crossings between the two clocks, so that the
# held-word crossing in rx4to16 is timed over the whole range. An early and late source
# latency would also count the range against every word clock path, which shares its source.
set_clock_latency -source 150 [get_clocks word_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_groups -asynchronous -group {ck2 word_clk} -group clk_cfg

set_clock_uncertainty -setup 10 [get_clocks {ck2 word_clk}]
foreach {from to} {ck2 word_clk word_clk ck2} {
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] -setup 160
  set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] -hold 150
}

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [delete_from_list [all_inputs] [get_ports {ck2 word_clk clk_cfg}]]
set_load 2 [all_outputs]

source /opt/signoff/sdc.tcl

# The deserialiser's held words change on one ck2 fall in four, the one before the word clock
# rises (rx4to16), so the next change reaches a word register three ck2 cycles after the one
# that the default hold check assumes.
set_multicycle_path 3 -hold -from [get_cells {deserialiser.held_*}]

# top's registers on the word clock: synchronised requests, reset and reference setting
set word_inputs [get_ports {word_rst train_request arm_request clear reference_setting*}]
set_input_delay {*}[at_mean_arrival word_clk] -max 300 $word_inputs
set_input_delay {*}[at_mean_arrival word_clk] -min 0 $word_inputs

# divider phase, from the top's ck2 registers to the block's own on the next ck2 rise
set_input_delay {*}[at_mean_arrival ck2] -max 300 [get_ports ck2_phase*]
set_input_delay {*}[at_mean_arrival ck2] -min 0 [get_ports ck2_phase*]

# deserialiser outputs, as in rx.sdc with room for the top's wires
set_input_delay {*}[at_mean_arrival ck2] -max 40 [get_ports {q_a* q_b*}]
set_input_delay {*}[at_mean_arrival ck2] -min 10.7 [get_ports {q_a* q_b*}]

# register block on clk_cfg
set cfg_inputs [get_ports {cfg_rst timeouts* train_written count_select*}]
set_input_delay -clock clk_cfg -max 2000 $cfg_inputs
set_input_delay -clock clk_cfg -min 0 $cfg_inputs
set cfg_outputs [get_ports -filter "direction == output" {status* count*}]
set_output_delay -clock clk_cfg -max 2000 $cfg_outputs
set_output_delay -clock clk_cfg -min 0 $cfg_outputs

# mission data and comparator controls, with room for the top's wires to its ports
set_output_delay {*}[at_mean_arrival word_clk] -max 700 [get_ports {data_a* data_b* data_valid}]
set_output_delay {*}[at_mean_arrival word_clk] -min 0 [get_ports {data_a* data_b* data_valid}]
set controls [get_ports -filter "direction == output" {cal mode* reference* trim* phase*}]
set_output_delay {*}[at_mean_arrival word_clk] -max 200 $controls
set_output_delay {*}[at_mean_arrival word_clk] -min 0 $controls
