# Trim controller, 32.768 kHz
current_design trim_sar

set period 30517.578
create_clock -name clk -period $period [get_ports clk]

set inputs [get_ports {rst_n start tone sign}]
set outputs [all_outputs]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 $outputs

# The inputs come from the test set-up and the outputs go to the trim pins,
# all on this clock. A fifth of the period each way leaves the logic most of
# the cycle, and a minimum of zero keeps a hold check at every port.
set port_delay [expr {0.2 * $period}]
set_input_delay -max $port_delay -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $port_delay -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
