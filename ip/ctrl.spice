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
* One delay chain serves both edges. p_off = short OR late: the PMOS gates go to vout as the
* short begins and return one chain delay after it ends. n_force = short AND late: the NMOS
* close one chain delay after the short begins and open as it ends. A short or a gap briefer
* than the chain keeps p_off high throughout, so no edge order can join vout to ground.
xpoff short late vss vss vdd vdd poff sky130_fd_sc_hd__or2_1
xnf short late vss vss vdd vdd nforce sky130_fd_sc_hd__and2_1
xd1 short vss vss vdd vdd d1 sky130_fd_sc_hd__dlygate4sd3_1 $ twelve cells: ten gave 3.3 ns at tt but 2.0 ns at ss_cold, see doc/design_notes.rst
xd2 d1 vss vss vdd vdd d2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 d2 vss vss vdd vdd d3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 d3 vss vss vdd vdd d4 sky130_fd_sc_hd__dlygate4sd3_1
xd5 d4 vss vss vdd vdd d5 sky130_fd_sc_hd__dlygate4sd3_1
xd6 d5 vss vss vdd vdd d6 sky130_fd_sc_hd__dlygate4sd3_1
xd7 d6 vss vss vdd vdd d7 sky130_fd_sc_hd__dlygate4sd3_1
xd8 d7 vss vss vdd vdd d8 sky130_fd_sc_hd__dlygate4sd3_1
xd9 d8 vss vss vdd vdd d9 sky130_fd_sc_hd__dlygate4sd3_1
xd10 d9 vss vss vdd vdd d10 sky130_fd_sc_hd__dlygate4sd3_1
xd11 d10 vss vss vdd vdd d11 sky130_fd_sc_hd__dlygate4sd3_1
xd12 d11 vss vss vdd vdd late sky130_fd_sc_hd__dlygate4sd3_1

* OUTPUTS
xbpoff poff vss vss vdd vdd p_off sky130_fd_sc_hd__buf_2
xbnf nforce vss vss vdd vdd n_force sky130_fd_sc_hd__buf_2
xbpg ready vss vss vdd vdd pgood sky130_fd_sc_hd__buf_2
xdrop vss vss vdd vdd tie_hi dropout sky130_fd_sc_hd__conb_1 $ held low until the dropout monitor exists

.ends ctrl
