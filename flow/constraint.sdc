current_design sequencer

# tester clock, 100 MHz at most
set clock_period 10.0
set port_share 0.2
create_clock -name tester_clock -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks tester_clock]
set_clock_uncertainty -hold 0.05 [get_clocks tester_clock]

# the tester drives start and releases rst_n on its own clock
set inputs [get_ports {rst_n start}]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_input_delay [expr {$clock_period * $port_share}] -clock tester_clock $inputs

# sel drives the monitor's select inverters
set_load 0.01 [all_outputs]
set_output_delay [expr {$clock_period * $port_share}] -clock tester_clock [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
