loadstep: preset, 0.5 mA to 30 us, 5 mA to 165 us, 0.5 mA to 173 us
.param code=8

* CTRL VIEW
* Gate level (ip/ctrl.spice). Every row reads levels, ripple and power in regulation, which the
* loop and the power stage set, and the logic's delays of under a nanosecond in a 1 us period
* do not move them.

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
iload vout 0 pwl(0 0.5m 30u 0.5m 30.1u 5m 165u 5m 165.1u 0.5m)

.control
set num_threads=1
save v(vout) v(xdut.ready) v(rfp) v(rfn) i(vinp) i(vinn)
save v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) v(xdut.clk)
tran 5n 173u 0 5n
wrdata loadstep_wave.txt v(vout)

* LEVELS
meas tran vlight avg v(vout) from=20u to=30u
meas tran vheavy avg v(vout) from=145u to=165u
meas tran vheavy_max max v(vout) from=145u to=165u
meas tran vheavy_min min v(vout) from=145u to=165u
meas tran vpeak max v(vout) from=165u to=173u

* DRIFT
* Mean of the last third of each level window less that of its first third, the larger kept.
meas tran light_first avg v(vout) from=20u to=23.333u
meas tran light_last avg v(vout) from=26.667u to=30u
meas tran heavy_first avg v(vout) from=145u to=151.667u
meas tran heavy_last avg v(vout) from=158.333u to=165u
let drift_light = light_last - light_first
let drift_heavy = heavy_last - heavy_first
let drift = drift_light
if abs(drift_heavy) gt abs(drift_light)
  let drift = drift_heavy
end
meas tran ready_min min v(xdut.ready) from=0 to=173u

* STEP RESPONSE
* vout averaged over 1 us, one PWM period, in 0.5 us steps after the 0.5 to 5 mA step.
let steps = 268
let smooth = vector(steps)
let k = 0
while k < steps
  let t0 = 30u + k * 0.5u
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
let t_end = 145u + 135 / 6.78meg
meas tran pin_avg avg pin from=145u to=$&t_end
meas tran vout_pce avg v(vout) from=145u to=$&t_end
let pce = 100 * vout_pce * 5m / pin_avg

* BRIDGE OVERLAP
* Gate drive of each PMOS (vout less its gate) while the NMOS on the same terminal is on, over
* the whole 5 mA hold, so that the load step's recovery and every phase of the PWM against the
* carrier are seen. 0.66 and 0.83 V are the lowest thresholds of nfet_g5v0d10v5 and
* pfet_g5v0d10v5 over the three corners (100 nA W/L at 0.1 V, w=125 l=0.5).
let vtn = 0.66
let vtp = 0.83
let samples = length(time)
let hold = (time ge 31u) * (time le 165u)
let nmos1_on = hold * (v(xdut.gn1) gt vtn)
let nmos2_on = hold * (v(xdut.gn2) gt vtn)
let drive1 = nmos1_on * (v(vout) - v(xdut.gp1)) - 10 * (1 - nmos1_on)
let drive2 = nmos2_on * (v(vout) - v(xdut.gp2)) - 10 * (1 - nmos2_on)
let clock = v(xdut.clk)

* Stays undefined when a node is missing, and then every overlap figure reads none.
let nodes_seen = (vecmax(nmos1_on) * vecmax(nmos2_on) gt 0) * (vecmax(clock) gt 0.9) * (length(drive1) + length(drive2) eq 2 * samples)

let overlap = vecmax(drive1)
if vecmax(drive2) gt overlap
  let overlap = vecmax(drive2)
end

* A PMOS whose gate sits at or above vout is off, so the figure is floored at 0 V.
if overlap lt 0
  let overlap = 0
end

* PWM periods of the hold, from one falling clk edge to the next, in which a diagonal conducts.
let diagonal = ((drive1 gt vtp) + (drive2 gt vtp)) gt 0
let k = floor(mean(time lt 31u) * samples)
let k_end = floor(mean(time le 165u) * samples)
let periods = 0
let overlap_periods = 0
let flagged = 0
if nodes_seen gt 0
  while k < k_end
    if clock[k] lt 0.9
      if clock[k - 1] ge 0.9
        let periods = periods + 1
        let flagged = 0
      end
    end
    if diagonal[k] gt 0
      if flagged eq 0
        let overlap_periods = overlap_periods + 1
        let flagged = 1
      end
    end
    let k = k + 1
  end
end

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
if nodes_seen gt 0
  echo "overlap_v = $&overlap"
  echo "overlap_periods = $&overlap_periods"
  echo "hold_periods = $&periods"
else
  echo "overlap_v = none"
  echo "overlap_periods = none"
  echo "hold_periods = none"
end
.endc
.end
