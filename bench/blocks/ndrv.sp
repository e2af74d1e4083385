ndrv unit testbench

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vref reference 0 0.9
ehalf half 0 vdd 0 0.5

* BIAS BLOCK
* ib5 feeds the driver and the other outputs their reference diodes. The driver's own
* supply and ib5 are each read through a 0 V source, so iq_ua leaves out the bias block.
xbias reference ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
vbias ib5 ibias 0
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ea
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_pwm
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_rdy
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ saw
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ndrv 2
vdriver vdd vdd_driver 0

* COIL SOURCE
* The dc value only sets the operating point, so the quiescent current is taken with term at 1 V.
vcoil coil 0 dc 1 sin(0 3 6.78meg)
rcoil coil term 100

* FORCE INPUT
vforce force_source 0 pulse(0 {vdd} 760n 1n 1n 1 2)
rforce force_source force 1k

* DEVICE UNDER TEST AND BRIDGE SWITCH
xdut term gate force ibias vdd_driver 0 ndrv
vsense term drain 0
xswitch drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=148 as=148 pd=1035 ps=1035

.control
set num_threads=1

* QUIESCENT CURRENT
op
let iq = (i(vdriver) + i(vbias))*1e6
let bias_ua = i(vbias)*1e6
echo "bias_ua = $&bias_ua"
echo "iq_ua = $&iq"

* SWITCHING
tran 0.05n 1030n 0 0.05n

* Fourth period, reversal near 590 ns and next fall of term near 664 ns.
let reversal = -1
let turn_off = -1
let term_fall = -1
let turn_on = -1
meas tran reversal when i(vsense)=0 rise=1 td=560n
meas tran turn_off when v(gate)=v(half) fall=1 td=540n
meas tran term_fall when v(term)=0 fall=1 td=640n
meas tran turn_on when v(gate)=v(half) rise=1 td=640n
if reversal > 0 and turn_off > 0
  let toff = (turn_off - reversal)*1e9
  echo "toff_ns = $&toff"
end
if term_fall > 0 and turn_on > 0
  let ton = (turn_on - term_fall)*1e9
  echo "ton_ns = $&ton"
end

* Channel current into term while the gate is still up
let reverse = i(vsense)*(i(vsense) gt 0)*(v(gate) gt 0.3)
meas tran reverse_charge integ reverse from=516n to=664n
let qrev = reverse_charge*1e12
echo "reverse_charge_pc = $&qrev"

meas tran force_gate min v(gate) from=800n to=1030n
echo "force_gate_v = $&force_gate"
.endc

.end
