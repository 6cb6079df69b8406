# ==============================================================================
# constraint.sdc  timing constraints of the calibration engine
# ==============================================================================
current_design calibration_engine

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clk_period    100.0
set io_delay      [expr {0.2 * $clk_period}]
set data_inputs   [get_ports {start thermo[*] backend[*]}]

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# A minimum input delay of zero holds each input register to its own clock
# latency, so the flow repairs hold on the input paths.
set_input_delay  -max $io_delay -clock clk $data_inputs
set_input_delay  -min 0.0       -clock clk $data_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0       -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The reset is released on a clock edge by the power-up logic, so its
# release is timed as recovery and removal against clk.
set_input_delay  -max $io_delay -clock clk [get_ports rst_n]
set_input_delay  -min 0.0       -clock clk [get_ports rst_n]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
