bias testbench: reference loop, 10 mV steps of vref

* SUPPLY
* The reference is min(vdd/2, 0.9 V), as the macro's at this supply.
.param vr = {min(vdd/2, 0.9)}
vsup vdd 0 {vdd}

* STEP
vstep vref 0 pwl(0 {vr} 2u {vr} 2.001u {vr+0.01} 8u {vr+0.01} 8.001u {vr})

* DEVICE UNDER TEST
xdut vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias

* LOADS
* Reference diodes of the receiving blocks, each read through its own 0 V source.
vload1 ib1 d1 0
vload2 ib2 d2 0
vload3 ib3 d3 0
vload4 ib4 d4 0
vload5 ib5 d5 0
vload6 ib6 d6 0
xload1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ea
xload2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_pwm
xload3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_rdy
xload4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ saw
xload5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ndrv 1
xload6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ndrv 2

.control
set num_threads=1
save v(xdut.vset) i(vload1)
tran 1n 14u 0 2n

* OVERSHOOT OF THE RESISTOR VOLTAGE
* Each peak is taken over a window that ends at the settled level, so neither overshoot is
* negative. step_mv shows whether the loop follows vref at all.
meas tran before_up find v(xdut.vset) at=1.99u
meas tran after_up find v(xdut.vset) at=7.99u
meas tran peak_up max v(xdut.vset) from=2u to=7.99u
meas tran after_down find v(xdut.vset) at=13.99u
meas tran peak_down min v(xdut.vset) from=8u to=13.99u
let overshoot = max(peak_up - after_up, after_down - peak_down)
let ringing_pct = 100 * overshoot / abs(after_up - before_up)
let step_mv = 1000 * (after_up - before_up)
let vset_v = before_up

* OUTPUT CURRENT
meas tran ib avg i(vload1) from=1u to=1.99u
let ib_ua = 1e6 * ib
echo "ringing_pct = $&ringing_pct"
echo "step_mv = $&step_mv"
echo "vset_v = $&vset_v"
echo "ib_ua = $&ib_ua"
.endc
.end
