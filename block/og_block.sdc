# Spec of the OGLE test block (og_block). The flow reads these numbers from here
# only; corners and their RC rules come from corners.rules.
# Units are those of the sky130_fd_sc_hd Liberty: ns, pF.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_input_delay 2.0 -clock [get_clocks clk] [all_inputs -no_clocks]
set_output_delay 2.0 -clock [get_clocks clk] [all_outputs]
set_input_transition 0.10 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]
