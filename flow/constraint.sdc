# ------------------------------------------------------------------------------
# constraint.sdc  TCK domain of the test logic, 125 MHz
# ------------------------------------------------------------------------------
current_design salfa_test

set clk_period 8.0

create_clock -name tck -period $clk_period [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold  0.05 [get_clocks tck]

# tester pins
set tester_inputs [get_ports {test_en tdump trst_n}]
set_input_delay  [expr 0.2 * $clk_period] -clock tck $tester_inputs
set_output_delay [expr 0.2 * $clk_period] -clock tck [get_ports tdo]

# held word from cml2cmos
# The capture loads its register two to three CLK periods after a TCK rising
# edge and cml2cmos adds up to 0.7 ns, so the word settles about 3 ns after
# the edge and then holds for the rest of the TCK period.
set_input_delay -max 3.0 -clock tck [get_ports {q[*] valid}]
set_input_delay -min 0.5 -clock tck [get_ports {q[*] valid}]

set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
