* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 {vdrv}
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc

* LOAD
* A resistor from the start, or a constant sink that the system switches on with pgood, or one that
* is on from the start (sink_gated 0). The sink gives way below 0.1 V so that the empty output is
* not pulled negative.
rload vout 0 {load_ohm > 0 ? load_ohm : 1e9}
bsink vout 0 i = {sink_ma * 1e-3} * min(max(v(vout), 0) / 0.1, 1) * ({sink_gated} > 0.5 ? min(max((v(pgood) - 0.6) / 0.6, 0), 1) : 1)

.control
set num_threads=1
save v(vout) v(xdut.ready)
tran 5n 100u 0 5n uic

* READY AND LEVEL
let t_ready = -1
meas tran t_ready when v(xdut.ready)=0.9 rise=1
meas tran final avg v(vout) from=90u to=100u
meas tran vpeak max v(vout) from=0 to=100u
let fig_ready_us = 1e6 * t_ready
echo "ready_us = $&fig_ready_us"
meas tran vout_first avg v(vout) from=90u to=93.333u
meas tran vout_last avg v(vout) from=96.667u to=100u
let fig_drift_mv = 1000 * (vout_last - vout_first)
echo "drift_mv = $&fig_drift_mv"
echo "vout_v = $&final"
echo "vout_peak_v = $&vpeak"

* DIP AFTER READY
* Lowest 1 us average after ready, against the final level.
if t_ready > 0
  let t0 = t_ready
  let low = final
  while t0 < 99u
    let t1 = t0 + 1u
    meas tran window avg v(vout) from=$&t0 to=$&t1
    if window lt low
      let low = window
    end
    let t0 = t0 + 0.5u
  end
  let fig_dip_mv = 1000 * (final - low)
  echo "dip_mv = $&fig_dip_mv"
end
.endc
