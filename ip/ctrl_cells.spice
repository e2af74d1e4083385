.include ctrl_logic.spice

.subckt ctrl_cells clk pwm ready ovp p_off n_force pgood dropout vdd vss

* LOGIC
* The routed kit cells at transistor level, with their own delays and thresholds at every corner.
* The ports and the probe q are those of ctrl, so a bench swaps one view for the other by name.
xlogic clk pwm ready ovp late short p_off n_force pgood dropout q vdd vss lskrect_ctrl_cells

* NON-OVERLAP
xdelay short late vdd vss deadtime

.ends ctrl_cells
