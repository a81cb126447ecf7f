# Ready qualifier timing

# Clocks
create_clock -name clk_pin -period 20.0 [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk_pin]

# The flops are clocked behind the and2b_1 gate, so the gated clock is declared
# on its output as a combinational copy of CLK. Timing then follows the gate's
# own delay rather than a path through the enable.
create_generated_clock -name clk -source [get_ports CLK] -combinational \
  [get_pins clock_gate/X]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Asynchronous inputs
# PD and COMP come from the analog blocks with no relation to CLK. Their paths
# to the gate, the resets and the synchroniser are bounded instead of timed
# against the clock.
set_max_delay 5.0 -from [get_ports {PD COMP}]

# Output to the host
set_max_delay 5.0 -to [get_ports READY]
set_load 0.02 [get_ports READY]

# Pin drive
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK PD COMP}]
