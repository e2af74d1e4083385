.include ctrl_logic.spice

.subckt ctrl clk pwm ready ovp p_off n_force pgood dropout vdd vss

* LOGIC
* rtl/lskrect_ctrl.sv as routed by flow/run.sh. q is the PWM latch's own short, which the
* benches probe and preset.
xlogic clk pwm ready ovp late short p_off n_force pgood dropout q vdd vss lskrect_ctrl

* NON-OVERLAP
* One RC delay serves both edges. p_off is short OR late and n_force is short AND late, so a
* short or a gap briefer than the delay never brings late across and no edge order can join
* vout to ground.
xdelay short late vdd vss deadtime

.ends ctrl
