* SOURCES
.include bench/drive.inc
.include bench/link.inc
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc

* LOAD
* A sink of load_ma that gives way below 0.1 V, so the empty output is not pulled negative.
bload vout 0 i = {load_ma * 1e-3} * min(max(v(vout), 0) / 0.1, 1)

.control
set num_threads=1
save v(vout) v(vref) v(xdut.ready)
tran 5n 100u 0 5n uic
wrdata startup_wave.txt v(vout) v(xdut.ready)

* SETTLED LEVEL
* The mean of the last 20 us is the regulated level of this circuit, and its drift, the mean of
* the last third less that of the first, shows whether it has settled.
meas tran final avg v(vout) from=80u to=100u
meas tran final_first avg v(vout) from=80u to=86.667u
meas tran final_last avg v(vout) from=93.333u to=100u
meas tran vpeak max v(vout) from=0 to=100u
let t_ready = -1
meas tran t_ready when v(xdut.ready)=0.9 rise=1

* READY
* vref when ready rises, and the lowest ready from 1 us later to the end.
let vref_at_ready = 0
let ready_low = 0
if t_ready > 0
  meas tran vref_at_ready find v(vref) at=$&t_ready
  let t_after = t_ready + 1u
  meas tran ready_low min v(xdut.ready) from=$&t_after to=100u
end

* SETTLING
* End of the last 1 us average, in 0.5 us steps, outside 20 mV of the settled level.
let steps = 198
let settle = 0
let k = 0
while k < steps
  let t0 = k * 0.5u
  let t1 = t0 + 1u
  meas tran window avg v(vout) from=$&t0 to=$&t1
  if abs(window - final) gt 0.02
    let settle = t1
  end
  let k = k + 1
end

let fig_settle_us = settle * 1e6
let fig_ready_us = -1
if t_ready > 0
  let fig_ready_us = t_ready * 1e6
end
let fig_drift_mv = 1000 * (final_last - final_first)
echo "settle_us = $&fig_settle_us"
echo "vout_v = $&final"
echo "drift_mv = $&fig_drift_mv"
echo "ready_us = $&fig_ready_us"
echo "vout_peak_v = $&vpeak"
echo "vref_ready_v = $&vref_at_ready"
echo "ready_low_v = $&ready_low"
.endc
