# Constraints of the sequencer, in ns and pF

set clk_period 5000.0
set clk_port [get_ports clk]

create_clock -name clk -period $clk_period $clk_port
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers, loads and derates
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Each output drives a control line of the stage through 1 kOhm, which hides the line's
# capacitance from the pin, so the pin sees only its wire to the resistor.
set_load 0.01 $outputs

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port delays
# The inputs come from the chip's logic on the same clock, and the outputs settle through
# 1 kOhm into the control lines. The inputs get a quarter period, because rst_n also
# releases the register of hold_reset, which is clocked on the falling edge. The outputs
# get half a period. The delays count from the registers' mean clock arrival once the
# tree is built (::clock_tree_built).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {0.25 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.5 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# hold_reset is launched on the falling edge, half a period after the others, so it gets
# the quarter period before the next rising edge.
set_output_delay {*}$outside -max [expr {0.25 * $clk_period}] [get_ports hold_reset]
