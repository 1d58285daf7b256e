current_design sequencer

# CLOCK
# 36 MHz, the 3 MS/s mode
create_clock -name clk -period 27.778 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT DELAYS
# Delays count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparators decide after the falling edge and their latches hold the
# decision until the next one, so the decisions arrive 3 ns after mid-period
# at the slow corner and change no earlier than mid-period.
set_input_delay {*}$outside -max 17.0 [get_ports {cmp_hi cmp_lo}]
set_input_delay {*}$outside -min 13.889 [get_ports {cmp_hi cmp_lo}]

# The reset is asserted asynchronously and released through the synchroniser,
# so a modest delay serves for its recovery and removal checks.
set_input_delay {*}$outside 2.0 [get_ports rst_n]

# The phase generator registers the state at the next rising edge, where the
# code is read too. The 2 ns cover its setup and the wiring to it.
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
