cmp_offset: ready comparator alone, trip point against vref 0.90 V, rising and falling ramps
* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vrefsrc ref_src 0 0.9
rref ref_src vref 10k
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
rib1 ib1 0 100k
rib2 ib2 0 100k
rib4 ib4 0 100k
rib5 ib5 0 100k
rib6 ib6 0 100k

* TAP
* 250 kOhm like the divider's tap, ramped 15 mV either side of vref in 20 us each way,
* then stepped to 10 mV past vref and back for the delay.
vtap tap_src 0 pwl(0 0.885 2u 0.885 22u 0.915 24u 0.915 44u 0.885 45u 0.89 46u 0.89 46.001u 0.91 50u 0.91 50.001u 0.89)
rtap tap_src tap 250k

* DEVICE UNDER TEST
vcmp vdd vdd_cmp 0
xcmp tap vref out ib3 vdd_cmp 0 cmp_rdy
cload out 0 10f

.control
set num_threads=1
tran 5n 54u
meas tran t_rise when v(out)=0.9 rise=1
meas tran t_fall when v(out)=0.9 fall=1 td=22u
let trip_up = 0.885 + 0.03 * (t_rise - 2u) / 20u
let trip_down = 0.915 - 0.03 * (t_fall - 24u) / 20u
let offset_mv = 1000 * ((trip_up + trip_down) / 2 - 0.9)
let hysteresis_mv = 1000 * (trip_up - trip_down)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
meas tran t_up when v(out)=0.9 rise=1 td=46u
meas tran t_down when v(out)=0.9 fall=1 td=50u
let delay_rise_ns = 1e9 * (t_up - 46u)
let delay_fall_ns = 1e9 * (t_down - 50u)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
meas tran supply avg i(vcmp) from=40u to=44u
let supply_ua = 1e6 * supply
echo "supply_ua = $&supply_ua"
.endc
.end
