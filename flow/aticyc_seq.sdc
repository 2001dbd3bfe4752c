# ----------------------------------------------------------------------------
# aticyc_seq.sdc : timing constraints of the sequencer
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ports
set outside [at_mean_arrival clk]
set digits  [get_ports {cmp_hi cmp_lo}]
set control [get_ports {slow rst_n}]

# The digit latches settle by the last boundary step, 40 ns after the rising
# edge, and are read at the falling edge.
set_input_delay  {*}$outside -max 50  $digits
set_input_delay  {*}$outside -min 0   $digits

# slow passes a two-stage synchroniser. rst_n is released in step with the
# rising edge, half a period away from the falling-edge registers.
set_input_delay  {*}$outside -max 100 $control
set_input_delay  {*}$outside -min 0   $control

# The step latches take a role at the first boundary step after the rising
# edge, so every output must settle 20 ns before it.
set_output_delay {*}$outside -max 20  [all_outputs]
set_output_delay {*}$outside -min 0   [all_outputs]
