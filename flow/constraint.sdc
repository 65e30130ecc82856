# ============================================================================
# constraint.sdc  Timing constraints of savor_ctrl
# ============================================================================

current_design savor_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 25.0

create_clock -name clk -period $period [get_ports clk_i]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set requests [get_ports {gain_req_i[*] load_req_i lo_req_i}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 10.0 $requests
set_input_delay  {*}$outside -min 0.5  $requests
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------

# rst_ni reaches only the reset synchroniser, which owns its release, so the
# path keeps a bound and no hold check. The zero input delay only marks the
# port as constrained, and the bound counts from the pin.
set_input_delay  {*}$outside 0.0 [get_ports rst_ni]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_ni]
set_false_path -hold -from [get_ports rst_ni]
