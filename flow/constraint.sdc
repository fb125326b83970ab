# CLOCK
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# INPUTS
# enable and ctrl are asynchronous and enter two-stage synchronisers, and
# rst_sw_n comes from aon_ctrl without regard to the clock. The delays keep
# the paths to the first stages timed. The reset release is not timed, because
# the registers that rst_sw_n clears either start a synchroniser or load their
# reset value again on the first edges after it.
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {enable ctrl rst_sw_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk enable ctrl rst_sw_n}]
set_false_path -from [get_ports rst_sw_n]

# OUTPUTS
# The outputs drive the isolation gates on vdd and the analog switches.
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
