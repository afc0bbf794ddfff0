# ---------------------------------------------------------------------------
# constraint.sdc  Clock, ports and derates of the trim search
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period 20.0 [get_ports clk]

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------

set inputs       [get_ports {rst_n clear load code_n_in[*] code_p_in[*]}]
set async_inputs [get_ports {test det_n det_p}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------------------
# Port delays
# ---------------------------------------------------------------------------

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 4.0 $inputs
set_input_delay  {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# test, det_n and det_p have no clock of their own and each enters a
# two-flop synchroniser, so they get no hold check. The 2 ns bound replaces
# the cycle and keeps the wire to the first stage short. Their input delay
# names the clock alone, because a reference pin would add the tree's
# latency at launch that the bound leaves out at capture.
set_input_delay  0.0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
