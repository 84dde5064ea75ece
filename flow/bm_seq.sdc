# bm_seq at 1 MHz
source /opt/signoff/sdc.tcl

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# interface cells
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# Budgets count from the mean clock arrival at the registers once the tree is built.
# The analog blocks take the outputs a fifth of a period after the clock.
set outside [at_mean_arrival clk]
set analog_inputs [get_ports {cmp por_ok ref_ok}]
set analog_outputs [get_ports {cal_en dac[*] cal_done}]
set_input_delay {*}$outside 0 $analog_inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# asynchronous inputs
# cmp, por_ok and ref_ok change at any time. cmp lands on the two-flop synchroniser, the
# resets release the search through release_sync, and cal_done's D input is still low when
# por_ok lets it go. We keep a 10 ns bound from each pin and drop the hold and removal checks.
set_max_delay -ignore_clock_latency -from $analog_inputs 10
set_false_path -hold -from $analog_inputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
