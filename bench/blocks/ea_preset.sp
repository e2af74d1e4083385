ea preset testbench: tap servo while ready is low, 10 mV steps of vref

* SUPPLY AND BIAS
* The reference is min(vdd/2, 0.9 V), as the macro's at this supply.
.param vr = {min(vdd/2, 0.9)}
vsup vdd 0 {vdd}
vbiasref biasref 0 {vr}
xbias biasref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
rib2 ib2 0 100k
rib3 ib3 0 100k
rib4 ib4 0 100k
rib5 ib5 0 100k
rib6 ib6 0 100k

* STEP
vstep vref 0 pwl(0 {vr} 2u {vr} 2.001u {vr+0.01} 10u {vr+0.01} 10.001u {vr})
vready ready 0 0

* DEVICE UNDER TEST
xdut vref vfb vea ready ib1 vdd 0 ea
cload vea 0 0.2p $ input of cmp_pwm and its wire, upper estimate

* DIVIDER
* Thevenin of the feedback string at mid-code, from vdd as in the macro
rtop vdd vfb 200k
rbottom vfb 0 200k

.control
set num_threads=1
save v(vea)
tran 1n 18u 0 2n

* OVERSHOOT
* Each peak is taken over a window that ends at the settled level, so it cannot be negative.
meas tran before_up find v(vea) at=1.99u
meas tran after_up find v(vea) at=9.99u
meas tran peak_up max v(vea) from=2u to=9.99u
meas tran after_down find v(vea) at=17.99u
meas tran peak_down min v(vea) from=10u to=17.99u
let up_pct = 100 * (peak_up - after_up) / (after_up - before_up)
let down_pct = 100 * (after_down - peak_down) / (after_up - after_down)
let ringing_pct = max(up_pct, down_pct)
let step_mv = 1000 * (after_up - before_up)
echo "ringing_pct = $&ringing_pct"
echo "preset_v = $&before_up"
echo "step_mv = $&step_mv"
.endc
.end
