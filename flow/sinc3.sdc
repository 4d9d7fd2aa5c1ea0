# ============================================================================
# sinc3.sdc    Timing constraints for the sinc3 decimator
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 62500.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive, load and design rules
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports {rst_n dout}]
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout     16  [current_design]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# The modulator's bit latch opens on the falling clock edge, so dout is
# timed from that edge (half a period ahead of the sampling edge). The
# maximum covers the latch, the DOUT driver and the level shifter.
set_input_delay -clock clk -clock_fall -max 2000.0 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0.0    [get_ports dout]

set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0                    [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]
