current_design sequencer

# CLOCK
set clk_period 2000
create_clock -name clk -period $clk_period [get_ports clk]

# The duty cycle is 50 +-5 %, so a transfer between opposite edges loses 100 ns.
set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] [expr {0.05 * $clk_period}]
set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] [expr {0.05 * $clk_period}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ENVIRONMENT
# A 5 ns ramp is 3 ns between the Liberty's 20 % and 80 % thresholds. clk and en are driven by
# the macro's input buffers, whose slowest edge the inbuf_edge row holds to 2.0 ns.
set_input_transition 3.0 [all_inputs]
set_input_transition 2.0 [get_ports {clk en}]
set_load 0.02 [all_outputs]

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# en is asynchronous: the synchroniser and the clock gate take it at any time, so its paths keep
# their setup and recovery bound and have no hold or removal check.
set_false_path -hold -from [get_ports en]
