current_design test_decoder

# soc register that drives TEST, EN and LOW_GAIN, 32 MHz
create_clock -name soc_clock -period 31.25
set_clock_uncertainty -setup 0.2 [get_clocks soc_clock]
set_clock_uncertainty -hold 0.05 [get_clocks soc_clock]

set test_inputs [get_ports {TEST0 TEST1 EN LOW_GAIN}]
set enables [get_ports {EN_REP EN_DET EN_CLAMP}]
set enables_b [get_ports {EN_REP_B}]
set power_controls [get_ports {ON ON_B}]
set gain_controls [get_ports {LOW LOW_B}]

# The inputs are driven through 1 kohm, as in the analog benches.
set_drive 1.0 $test_inputs

# test bus gates at their on-state gate capacitance
set_load 0.02 $enables
set_load 0.07 $enables_b

# power-down switches of the reference and the mirror
set_load 0.05 $power_controls

# gate-line switches of the cascode
set_load 0.02 $gain_controls

# port budgets
set_input_delay -clock soc_clock -max 10.0 $test_inputs
set_input_delay -clock soc_clock -min 0.5 $test_inputs
set_output_delay -clock soc_clock -max 10.0 [all_outputs]
set_output_delay -clock soc_clock -min 0.0 [all_outputs]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
