# =====================================================================
# constraint.sdc         Sequencer timing at 250 MHz
# =====================================================================

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------
create_clock -name clk -period 4.0 [get_ports clk]

# ---------------------------------------------------------------------
# Ports and derate
# ---------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------
# Port budgets
# ---------------------------------------------------------------------
# en, rst_n and sleep come from host registers on clk. pd goes to the
# analog blocks through the level shifters, and rx_valid to a host
# register. Each side of a port path gets 1.6 ns of the 4 ns period,
# counted from the registers' mean clock arrival once the tree is built.
# en may also change at any phase, which the two-flop synchroniser
# covers. sleep and rst_n act asynchronously and are timed here for
# their release.

set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 1.6 [get_ports {en rst_n sleep}]
set_input_delay  {*}$outside -min 0.1 [get_ports {en rst_n sleep}]
set_output_delay {*}$outside -max 1.6 [get_ports {pd rx_valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {pd rx_valid}]
