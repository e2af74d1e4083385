loadstep: preset, 0.5 mA to 40 us, 5 mA to 175 us, 0.5 mA to 183 us
.param code=8

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 {vdrv}
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc
.param preset_amp={amp}
.param preset_ma=0.5
.include bench/presets.inc
.include bench/preset.inc

* LOAD
iload vout 0 pwl(0 0.5m 40u 0.5m 40.1u 5m 175u 5m 175.1u 0.5m)

.control
set num_threads=1
save v(vout) v(xdut.ready) v(rfp) v(rfn) i(vinp) i(vinn)
tran 5n 183u 0 5n
wrdata loadstep_wave.txt v(vout)

* LEVELS
meas tran vlight avg v(vout) from=30u to=40u
meas tran vheavy avg v(vout) from=155u to=175u
meas tran vheavy_max max v(vout) from=155u to=175u
meas tran vheavy_min min v(vout) from=155u to=175u
meas tran vpeak max v(vout) from=175u to=183u

* DRIFT
* Mean of the last third of each level window less that of its first third, the larger kept.
meas tran light_first avg v(vout) from=30u to=33.333u
meas tran light_last avg v(vout) from=36.667u to=40u
meas tran heavy_first avg v(vout) from=155u to=161.667u
meas tran heavy_last avg v(vout) from=168.333u to=175u
let drift_light = light_last - light_first
let drift_heavy = heavy_last - heavy_first
let drift = drift_light
if abs(drift_heavy) gt abs(drift_light)
  let drift = drift_heavy
end
meas tran ready_min min v(xdut.ready) from=0 to=183u

* STEP RESPONSE
* vout averaged over 1 us, one PWM period, in 0.5 us steps after the 0.5 to 5 mA step.
let steps = 268
let smooth = vector(steps)
let k = 0
while k < steps
  let t0 = 40u + k * 0.5u
  let t1 = t0 + 1u
  meas tran window avg v(vout) from=$&t0 to=$&t1
  let smooth[k] = window
  let k = k + 1
end
let first = vecmin(smooth)
let kmin = 0
let k = 0
while k < steps
  if smooth[k] eq first
    let kmin = k
  end
  let k = k + 1
end
let second = vheavy
let k = kmin
while k < steps
  if smooth[k] gt second
    let second = smooth[k]
  end
  let k = k + 1
end
let ringing = 100 * (second - vheavy) / (vheavy - first)

* RECOVERY
* Time from the step to the end of the last 1 us average more than 10 mV from the heavy level.
let recovery = 0
let k = 0
while k < steps
  if abs(smooth[k] - vheavy) gt 0.01
    let recovery = (k * 0.5u) + 1u
  end
  let k = k + 1
end

* EFFICIENCY
* Input power at rfp and rfn over 135 whole carrier periods at 5 mA.
let pin = v(rfp) * i(vinp) + v(rfn) * i(vinn)
let t_end = 155u + 135 / 6.78meg
meas tran pin_avg avg pin from=155u to=$&t_end
meas tran vout_pce avg v(vout) from=155u to=$&t_end
let pce = 100 * vout_pce * 5m / pin_avg

let fig_ripple_mv = 1000 * (vheavy_max - vheavy_min)
echo "ripple_mv = $&fig_ripple_mv"
let fig_load_reg_mv_per_ma = 1000 * (vlight - vheavy) / 4.5
echo "load_reg_mv_per_ma = $&fig_load_reg_mv_per_ma"
echo "ringing_pct = $&ringing"
echo "pce_pct = $&pce"
echo "vout_peak_v = $&vpeak"
echo "ready_min_v = $&ready_min"
let fig_drift_mv = 1000 * drift
echo "drift_mv = $&fig_drift_mv"
let fig_drift_light_mv = 1000 * drift_light
echo "drift_light_mv = $&fig_drift_light_mv"
let fig_drift_heavy_mv = 1000 * drift_heavy
echo "drift_heavy_mv = $&fig_drift_heavy_mv"
let fig_recovery_us = 1e6 * recovery
echo "recovery_us = $&fig_recovery_us"
let fig_dip_mv = 1000 * (vheavy - first)
echo "dip_mv = $&fig_dip_mv"
.endc
.end
