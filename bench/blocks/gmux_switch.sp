gmux switching testbench

* SUPPLIES
vsup vdd 0 {vdd}
* The output holds 100 nF preset to 1.8 V. The well follows it through the on-resistance of a body tie.
cout vout 0 100n
.ic v(vout)=1.8
rwell vout well 200
cwell well 0 1p

* COIL TERMINAL
* The opposite terminal is held low by its NMOS (10 Ohm) and carries the tank capacitor.
vterm term_source 0 0
rterm term_source in 10
ctank in 0 117p

* SELECT
* ctrl's p_off with 0.5 ns edges through 500 Ohm: short from 20 to 120 ns.
vsel sel_source 0 pulse(0 {vdd} 20n 0.5n 0.5n 100n 200n)
rsel sel_source sel 500

xdut sel in out vout well vdd 0 gmux

* BRIDGE GATE
* MP1 of the bridge with source and drain on vout, and the estimated wire of its gate line.
xgate vout out vout well sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=4 m=2 ad=130.5 as=87 pd=901.74 ps=601.16
cwire out 0 0.3p

.control
set num_threads=1
save v(sel) v(out) v(vout)
tran 0.05n 200n 0 0.1n

meas tran sel_up when v(sel)=0.9 rise=1
meas tran sel_down when v(sel)=0.9 fall=1
meas tran out_up when v(out)=1.62 rise=1
meas tran out_down when v(out)=0.18 fall=1 td=100n
let to_short = (out_up - sel_up)*1e9
let to_conduction = (out_down - sel_down)*1e9
let delay = max(to_short, to_conduction)
echo "to_short_ns = $&to_short"
echo "to_conduction_ns = $&to_conduction"
echo "delay_ns = $&delay"
.endc

.end
