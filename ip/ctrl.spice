.include ctrl_gates.spice

* TIME STEP
* With any XSPICE device in the circuit ngspice lowers trtol to 1 for every device, which nearly
* doubles the timepoints of a whole-circuit run. signoff/lskrect.toml and bench/common.tcl keep
* trtol=3 by "set xtrtol=3" in .spiceinit, because an .option here is dropped with the rest of
* the cell file's options.

.subckt ctrl clk pwm ready ovp p_off n_force pgood dropout vdd vss

* LOGIC
* rtl/lskrect_ctrl.sv as routed by flow/run.sh, event-driven at gate level. q is the analog copy
* of the PWM latch's state, which the benches probe. An .ic on q does not reach the latch, so a
* bench presets it through the stopped_ic parameter of lskrect_ctrl (alterparam, then reset).
xlogic clk pwm ready ovp late short p_off n_force pgood dropout q vdd vss lskrect_ctrl

* NON-OVERLAP
* One RC delay serves both edges. p_off is short OR late and n_force is short AND late, so a
* short or a gap briefer than the delay never brings late across and no edge order can join
* vout to ground.
xdelay short late vdd vss deadtime

.ends ctrl
