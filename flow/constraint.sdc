set macro_setup 0.5                     ;# macro input pins, ns
set macro_hold 0.5

set derate 0.05

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay [expr {1.0 - $derate}]
set_timing_derate -late -cell_delay [expr {1.0 + $derate}]
set_timing_derate -early -net_delay [expr {1.0 - $derate}]
set_timing_derate -late -net_delay [expr {1.0 + $derate}]

# DRIVE AND LOAD
set macro_outputs [get_ports {we waddr[*] wdata[*] re raddr[*] trim[*]}]
set test_outputs [get_ports {done flag}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# PORT DELAYS
# Budgets count from the mean clock arrival at the registers, which stands in for the macro's own clock pin.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The macro holds rdata until its next read, and its fastest access is above 1.7 ns.
set_input_delay {*}$outside -max 3.5 [get_ports {rdata[*]}]
set_input_delay {*}$outside -min 1.5 [get_ports {rdata[*]}]
set_input_delay {*}$outside -max 1.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

set_output_delay {*}$outside -max $macro_setup $macro_outputs
set_output_delay {*}$outside -min [expr {-$macro_hold}] $macro_outputs
set_output_delay {*}$outside -max 1.0 $test_outputs
set_output_delay {*}$outside -min 0.0 $test_outputs
