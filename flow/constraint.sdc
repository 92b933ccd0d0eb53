# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the trim search
# ----------------------------------------------------------------------------

current_design alsib_trim_sar

set clk_period 20.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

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

set tester_inputs [get_ports {rst_n start}]
set macro_inputs  [get_ports cmp]
set outputs       [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $tester_inputs $macro_inputs]
set_load 0.010 $outputs

# Port delays count from the mean clock arrival at the registers once the
# tree is built, so the flow must source this file again after the tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# CMP leaves the macro's register on the falling edge, half a period after
# the rising edge that reads it.
set_input_delay  {*}$outside -max 12.0 $macro_inputs
set_input_delay  {*}$outside -min 10.5 $macro_inputs
set_input_delay  {*}$outside -max  4.0 $tester_inputs
set_input_delay  {*}$outside -min  0.5 $tester_inputs
set_output_delay {*}$outside -max  4.0 $outputs
set_output_delay {*}$outside -min  0.0 $outputs
