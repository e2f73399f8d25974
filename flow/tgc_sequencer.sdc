current_design tgc_sequencer
source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set asynchronous [get_ports {start rst_n}]
set static [get_ports {dwell[*] first[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Each t line runs to the t pins of 16 channels (16 pins of about 17 fF and 1.6 mm of wire).
set_load 0.6 [all_outputs]
set_max_transition 1.5 [current_design]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5.0 $static
set_input_delay {*}$outside -min 0.5 $static
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# start and rst_n come from other clock domains into their synchronisers, so each keeps only a
# bound of 5 ns to its first flip-flop and has no hold check.
set_max_delay -ignore_clock_latency 5.0 -from $asynchronous
set_false_path -hold -from $asynchronous
