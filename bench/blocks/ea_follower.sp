ea follower testbench: Miller loop in unity gain, 10 mV steps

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
vstep vref 0 pwl(0 {vr} 2u {vr} 2.001u {vr+0.01} 6u {vr+0.01} 6.001u {vr})
vready ready 0 {vdd}

* DEVICE UNDER TEST
* vfb joined to vea shorts Cp and the Rz Cz branch, which leaves the amplifier as a follower.
xdut vref vea vea ready ib1 vdd 0 ea
cload vea 0 0.2p $ input of cmp_pwm and its wire, upper estimate

.control
set num_threads=1
save v(vea) v(vref)
tran 1n 10u 0 2n

* OVERSHOOT
* Each peak is taken over a window that ends at the settled level, so it cannot be negative.
meas tran before_up find v(vea) at=1.99u
meas tran after_up find v(vea) at=5.99u
meas tran peak_up max v(vea) from=2u to=5.99u
meas tran after_down find v(vea) at=9.99u
meas tran peak_down min v(vea) from=6u to=9.99u
let up_pct = 100 * (peak_up - after_up) / (after_up - before_up)
let down_pct = 100 * (after_down - peak_down) / (after_up - after_down)
let ringing_pct = max(up_pct, down_pct)
let step_mv = 1000 * (after_up - before_up)
meas tran vref_before find v(vref) at=1.99u
let offset_mv = 1000 * (before_up - vref_before)
echo "ringing_pct = $&ringing_pct"
echo "step_mv = $&step_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
