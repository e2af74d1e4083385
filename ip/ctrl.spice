.subckt ctrl clk pwm ready ovp p_off n_force pgood dropout vdd vss

* PWM LATCH
* Reset-dominant NOR latch. A clock starts conduction only while the ramp is below vea, so a
* vea under the ramp skips the period and the output can regulate with no load.
xnrdy ready vss vss vdd vdd nready sky130_fd_sc_hd__inv_1
xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xstart clkb pwm vss vss vdd vdd start sky130_fd_sc_hd__nor2_1
xrst start nready vss vss vdd vdd rst sky130_fd_sc_hd__or2_1
xlq rst qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
xlqb pwm q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1

* OVERVOLTAGE
xshort q ovp vss vss vdd vdd short sky130_fd_sc_hd__or2_1

* NON-OVERLAP
* One RC delay (deadtime) serves both edges. p_off = short OR late: the PMOS gates go to vout
* as the short begins and return one delay after it ends. n_force = short AND late: the NMOS
* close one delay after the short begins and open as it ends. A short or a gap briefer than
* the delay never brings late across, so p_off stays high throughout and no edge order can
* join vout to ground.
xpoff short late vss vss vdd vdd poff sky130_fd_sc_hd__or2_1
xnf short late vss vss vdd vdd nforce sky130_fd_sc_hd__and2_1
xdelay short late vdd vss deadtime

* OUTPUTS
xbpoff poff vss vss vdd vdd p_off sky130_fd_sc_hd__buf_2
xbnf nforce vss vss vdd vdd n_force sky130_fd_sc_hd__buf_2
xbpg ready vss vss vdd vdd pgood sky130_fd_sc_hd__buf_2
xdrop vss vss vdd vdd tie_hi dropout sky130_fd_sc_hd__conb_1 $ held low until the dropout monitor exists

.ends ctrl
