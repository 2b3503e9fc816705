current_design redac_logic

# Recovery and removal are timed on every asynchronous clear, so the release of the clk_bit reset, which
# comes just after a clk_bit edge, is checked against the same and the next edge.
set ::sta_recovery_removal_checks_enabled 1

# CLOCKS
set bit_period 625.0
set cal_period 62.5
create_clock -name clk_bit -period $bit_period [get_ports clk_bit]
create_clock -name clk_cal -period $cal_period [get_ports clk_cal]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SYNCHRONOUS PORTS
set asynchronous {cal_start comp_q rst_n}
set cal_outputs {sink_en}
set bit_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ni $asynchronous} { lappend bit_inputs $port }
}
set bit_outputs {}
foreach port [all_outputs] {
  if {[get_full_name $port] ni $cal_outputs} { lappend bit_outputs $port }
}
set_input_delay -clock clk_bit -max [expr {0.2 * $bit_period}] $bit_inputs
set_input_delay -clock clk_bit -min 0.0 $bit_inputs
set_output_delay -clock clk_bit -max [expr {0.2 * $bit_period}] $bit_outputs
set_output_delay -clock clk_bit -min 0.0 $bit_outputs
set_output_delay -clock clk_cal -max [expr {0.2 * $cal_period}] [get_ports $cal_outputs]
set_output_delay -clock clk_cal -min 0.0 [get_ports $cal_outputs]

# ASYNCHRONOUS INPUTS
# cal_start and comp_q enter through synchronisers and rst_n clears both domains at once. Each is bounded
# from the pin to its first register, with no hold check, because it can change at any time.
set_input_delay -clock clk_bit 0.0 [get_ports {cal_start rst_n}]
set_input_delay -clock clk_cal 0.0 [get_ports comp_q]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports $asynchronous]
set_false_path -hold -from [get_ports $asynchronous]

# CLOCK CROSSINGS
# The request, the done flag and the clock gate's enable cross between clk_bit and clk_cal, which are
# asynchronous. Each is bounded to half a clk_cal period, less any output delay, with no hold check.
set crossing [expr {$cal_period / 2.0}]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks clk_bit] -to [get_clocks clk_cal]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks clk_cal] -to [get_clocks clk_bit]
set_false_path -hold -from [get_clocks clk_bit] -to [get_clocks clk_cal]
set_false_path -hold -from [get_clocks clk_cal] -to [get_clocks clk_bit]
