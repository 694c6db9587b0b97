# ----------------------------------------------------------------------------
# constraint.sdc               controller clock, ports and derate
# ----------------------------------------------------------------------------
current_design sunretainsram_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# clk is the macro's user clock, 5 MHz at most. Calibration and the bypass
# run on the 250 kHz start-up clock, which the Liberty views above 1.28 V
# cannot time at 0.8 V, but the reset synchroniser, the clock gate and
# cal_sel also take the user clock after ready.
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# The macro's input latches need address and data 40 ns before clk rises,
# and every other port gets the same budget. rst_n is timed as well, although
# its release is synchronised, so that its recovery checks are reported.
set port_budget 40.0
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  $port_budget -clock clk $inputs
set_output_delay $port_budget -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
