# ------------------------------------------------------------------------------
# linetag_bist.sdc    Constraints of the self-test controller
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 8.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set data_inputs [get_ports {rst_n start mem_q[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X $data_inputs
set_load 0.005 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers, which stands for
# the macro's CLK pin once both hang on one balanced tree.
set outside [at_mean_arrival clk]

# Macro setup of 1.0 ns and hold of 0.6 ns
set macro_inputs [get_ports {mem_en mem_we mem_addr[*] mem_data[*]}]
set_output_delay {*}$outside -max  1.0 $macro_inputs
set_output_delay {*}$outside -min -0.6 $macro_inputs

# Macro access of 4.0 ns. Q is taken to change right at the edge, which is
# earlier than any read can move it.
set macro_outputs [get_ports {mem_q[*]}]
set_input_delay {*}$outside -max 4.0 $macro_outputs
set_input_delay {*}$outside -min 0.0 $macro_outputs

# Control and status, 20% of the period
set control_inputs [get_ports {rst_n start}]
set status_outputs [get_ports {done pass fail_addr[*] fail_bit[*]}]
set_input_delay  {*}$outside -max 1.6 $control_inputs
set_input_delay  {*}$outside -min 0.0 $control_inputs
set_output_delay {*}$outside -max 1.6 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs
