hold testbench: power-on thresholds with vdd ramped up and down

* SUPPLY
* Up to 1.8 V in 60 us, down to 1.5 V, 10 us of 40 mV ripple at the PWM period there, then
* down to 0.8 V in 70 us. pn settles through 2.2 Mohm in about 0.5 us, so the slow fall keeps
* the falling threshold within 5 mV of its static value.
vramp ramp 0 pwl(0 0 60u 1.8 65u 1.8 70u 1.5 80u 1.5 150u 0.8)
bsup vdd 0 v = v(ramp) + 0.02 * sin(6.2832e6 * time) * (time > 70u) * (time < 80u)

* INPUTS
* The taps as divided off vout (0.495 and 0.474), and the ready comparator idle.
rtaphi1 vdd tap_hi 505k
rtaphi2 tap_hi 0 495k
rtaplo1 vdd tap_lo 526k
rtaplo2 tap_lo 0 474k
vcmp cmpo 0 0

* DEVICE UNDER TEST
vsense vdd vhold 0
xdut cmpo tap_hi tap_lo tap ready ovp vhold 0 hold
cready ready 0 20f $ ctrl and ea inputs with their wire
covp ovp 0 5f

.control
set num_threads=1
save v(vdd) v(ready) v(xdut.rst) i(vsense)
tran 10n 150u 0 20n

* THRESHOLDS
* rst is judged against half of vdd, from 0.6 V on the way up.
let above = v(xdut.rst) - 0.5 * v(vdd)
meas tran t_start when v(vdd)=0.6 rise=1
meas tran t_off when above=0 fall=1 td=$&t_start
meas tran t_on when above=0 rise=1 td=65u
meas tran rise_v find v(vdd) at=$&t_off
meas tran fall_v find v(vdd) at=$&t_on
let hysteresis_mv = 1000 * (rise_v - fall_v)

* EDGES OF RST
* Every change of side after 0.6 V counts, so a glitch or a chatter shows as more than two.
let side = above gt 0
let points = length(side)
let first = side[0, points - 2]
let second = side[1, points - 1]
let late = time[1, points - 1] gt t_start
let rst_edges = mean(abs(second - first) * late) * (points - 1)

* READY AND RIPPLE
meas tran ready_max max v(ready) from=$&t_start to=150u
meas tran rst_ripple_v max v(xdut.rst) from=70u to=80u

* SUPPLY CURRENT
meas tran supply_a avg i(vsense) from=63u to=65u
let iq_ua = 1e6 * supply_a

echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "rst_edges = $&rst_edges"
echo "rst_ripple_v = $&rst_ripple_v"
echo "ready_max_v = $&ready_max"
echo "iq_ua = $&iq_ua"
.endc
.end
