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
* The PMOS gates go to vout before the NMOS close, and the NMOS open before the PMOS gates return.
xpoff short nforce_late vss vss vdd vdd poff sky130_fd_sc_hd__or2_1
xnf short poff_late vss vss vdd vdd nforce sky130_fd_sc_hd__and2_1
xdp1 poff vss vss vdd vdd pd1 sky130_fd_sc_hd__dlygate4sd3_1 $ about 0.35 ns each at tt by estimate, not yet measured at ten
xdp2 pd1 vss vss vdd vdd pd2 sky130_fd_sc_hd__dlygate4sd3_1
xdp3 pd2 vss vss vdd vdd pd3 sky130_fd_sc_hd__dlygate4sd3_1
xdp4 pd3 vss vss vdd vdd pd4 sky130_fd_sc_hd__dlygate4sd3_1
xdp5 pd4 vss vss vdd vdd pd5 sky130_fd_sc_hd__dlygate4sd3_1
xdp6 pd5 vss vss vdd vdd pd6 sky130_fd_sc_hd__dlygate4sd3_1
xdp7 pd6 vss vss vdd vdd pd7 sky130_fd_sc_hd__dlygate4sd3_1
xdp8 pd7 vss vss vdd vdd pd8 sky130_fd_sc_hd__dlygate4sd3_1
xdp9 pd8 vss vss vdd vdd pd9 sky130_fd_sc_hd__dlygate4sd3_1
xdp10 pd9 vss vss vdd vdd poff_late sky130_fd_sc_hd__dlygate4sd3_1
xdn1 nforce vss vss vdd vdd nd1 sky130_fd_sc_hd__dlygate4sd3_1
xdn2 nd1 vss vss vdd vdd nd2 sky130_fd_sc_hd__dlygate4sd3_1
xdn3 nd2 vss vss vdd vdd nd3 sky130_fd_sc_hd__dlygate4sd3_1
xdn4 nd3 vss vss vdd vdd nd4 sky130_fd_sc_hd__dlygate4sd3_1
xdn5 nd4 vss vss vdd vdd nd5 sky130_fd_sc_hd__dlygate4sd3_1
xdn6 nd5 vss vss vdd vdd nd6 sky130_fd_sc_hd__dlygate4sd3_1
xdn7 nd6 vss vss vdd vdd nd7 sky130_fd_sc_hd__dlygate4sd3_1
xdn8 nd7 vss vss vdd vdd nd8 sky130_fd_sc_hd__dlygate4sd3_1
xdn9 nd8 vss vss vdd vdd nd9 sky130_fd_sc_hd__dlygate4sd3_1
xdn10 nd9 vss vss vdd vdd nforce_late sky130_fd_sc_hd__dlygate4sd3_1

* OUTPUTS
xbpoff poff vss vss vdd vdd p_off sky130_fd_sc_hd__buf_2
xbnf nforce vss vss vdd vdd n_force sky130_fd_sc_hd__buf_2
xbpg ready vss vss vdd vdd pgood sky130_fd_sc_hd__buf_2
xdrop vss vss vdd vdd tie_hi dropout sky130_fd_sc_hd__conb_1 $ held low until the dropout monitor exists

.ends ctrl
