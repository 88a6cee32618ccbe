# ------------------------------------------------------------------------------
# horvik_ctrl.sdc : controller clock, I/O delays and derate
# ------------------------------------------------------------------------------

current_design horvik_ctrl

# ------------------------------------------------------------------------------
# Clock, 100 kHz
# ------------------------------------------------------------------------------

set clk_period 10000

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# DOUT moves within the 20 ns delay limit after the rising edge and is read at
# the falling edge.
set_input_delay -max 20.0 -clock clk [get_ports dout]
set_input_delay -min 1.0  -clock clk [get_ports dout]

# RST_N is asynchronous. Its release is timed a quarter period after the rising
# edge, as in the whole-circuit bench, and the synchroniser takes the rest.
set_input_delay 2500.0 -clock clk [get_ports rst_n]

set_input_transition 1.0 [all_inputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# CODE, CAL and HALF leave 1 us of the half period for the DAC to settle before
# the next decision. The readback pins are held to the same budget.
set_output_delay -max 1000.0 -clock clk [all_outputs]
set_output_delay -min 0.0    -clock clk [all_outputs]

set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Derate, 5 %
# ------------------------------------------------------------------------------

set_timing_derate -late 1.05
set_timing_derate -early 0.95
