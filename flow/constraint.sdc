current_design lskrect_ctrl

# CLOCK
# The saw's reset pulse, 34 to 56 ns high once a period. The period reaches 0.72 us at ff, -20 C
# and low passives, under the 0.80 us below, but every path is a few ns long, so no check moves
# with it. Every register takes the falling edge.
set clock_period 800
create_clock -name clk -period $clock_period -waveform {0 56} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# DRIVERS AND LOADS
# The inputs come from the comparators and the saw's trigger, and the outputs drive the gate
# multiplexers, the NMOS drivers and the non-overlap delay.
set async_inputs [get_ports {pwm ready ovp late}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk pwm ready ovp late}]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# OUTPUTS
# The analog blocks sample nothing, so the clocked outputs need only settle within the period they
# start. The small external delay stands for the wiring to those blocks.
set_output_delay -clock clk -clock_fall -max 1.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# pwm, ready, ovp and late change at any time. A zero input delay gives them an arrival, and the
# max delay below replaces every clocked check from them. 5 ns is half a percent of the period,
# below the duty resolution that the loop needs, and bounds pwm to the short through the latch's
# asynchronous set.
set async_max_delay 5.0
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay $async_max_delay -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
