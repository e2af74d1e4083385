loadstep: preset, 0.5 mA to 25 us, 5 mA to 160 us, 0.5 mA to 168 us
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
* The 0.5 mA level is read from 15 us, 3 us after the preset opens, as in regulate. The 5 mA level
* is read from 115 us after the step, 26.5 us past the slowest recovery (88.5 us at ss_cold and
* 2.4 V); from 95 us after the step, 13 us past a recovery of 82 us, its drift read 3.5 mV (see
* doc/design_notes.rst, Drift after a kick).
iload vout 0 pwl(0 0.5m 25u 0.5m 25.1u 5m 160u 5m 160.1u 0.5m)

.control
set num_threads=1
save v(vout) v(xdut.ready) v(rfp) v(rfn) i(vinp) i(vinn)
save v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) v(xdut.clk)
tran 5n 168u 0 5n
wrdata loadstep_wave.txt v(vout)

* LEVELS
meas tran vlight avg v(vout) from=15u to=25u
meas tran vheavy avg v(vout) from=140u to=160u
meas tran vheavy_max max v(vout) from=140u to=160u
meas tran vheavy_min min v(vout) from=140u to=160u
meas tran vpeak max v(vout) from=160u to=168u

* DRIFT
* Mean of the last third of each level window less that of its first third, the larger kept.
meas tran light_first avg v(vout) from=15u to=18.333u
meas tran light_last avg v(vout) from=21.667u to=25u
meas tran heavy_first avg v(vout) from=140u to=146.667u
meas tran heavy_last avg v(vout) from=153.333u to=160u
let drift_light = light_last - light_first
let drift_heavy = heavy_last - heavy_first
let drift = drift_light
if abs(drift_heavy) gt abs(drift_light)
  let drift = drift_heavy
end
meas tran ready_min min v(xdut.ready) from=0 to=168u

* STEP RESPONSE
* vout averaged over 1 us, one PWM period, in 0.5 us steps after the 0.5 to 5 mA step.
let steps = 268
let smooth = vector(steps)
let k = 0
while k < steps
  let t0 = 25u + k * 0.5u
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
let t_end = 140u + 135 / 6.78meg
meas tran pin_avg avg pin from=140u to=$&t_end
meas tran vout_pce avg v(vout) from=140u to=$&t_end
let pce = 100 * vout_pce * 5m / pin_avg

* BRIDGE OVERLAP
* Gate drive of each PMOS (vout less its gate) while the NMOS on the same terminal is on, over
* the whole 5 mA hold, so that the load step's recovery and every phase of the PWM against the
* carrier are seen. 0.66 and 0.83 V are the lowest thresholds of nfet_g5v0d10v5 and
* pfet_g5v0d10v5 over the three corners (100 nA W/L at 0.1 V, w=125 l=0.5).
let vtn = 0.66
let vtp = 0.83
let samples = length(time)
let hold = (time ge 26u) * (time le 160u)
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
* A falling edge is a sample of clk under 0.9 V after one that is not, counted over the samples
* of 26 to 160 us with vector operations. Each edge is then found by meas, and a period counts
* when diagonal is 1 at any of its samples; the first runs from 26 us to the first edge and the
* last from the last edge to 160 us. A sample-by-sample loop gave the same counts, on test
* signals and on the run at tt and 3.3 V, and cost about 30 s of a run.
let periods = 0
let overlap_periods = 0
let lost = 0
if nodes_seen gt 0
  let diagonal = ((drive1 gt vtp) + (drive2 gt vtp)) gt 0
  let k0 = floor(mean(time lt 26u) * samples)
  let k1 = floor(mean(time le 160u) * samples) - 1
  let k0p = k0 - 1
  let k1p = k1 - 1
  let below = clock lt 0.9
  let now = below[k0, k1]
  let before = below[k0p, k1p]
  let edges = floor(mean(now * (1 - before)) * length(now) + 0.5)
  let t_first = time[k0p]
  let t_start = time[k0]
  let n = 0
  while n le edges
    let t_stop = time[k1]
    if n lt edges
      let m = n + 1
      let t_edge = -1
      meas tran t_edge when v(xdut.clk)=0.9 fall=$&m td=$&t_first
      if t_edge lt t_first
        let lost = 1
      end
      let t_stop = t_edge
      let periods = periods + 1
    end
    if t_stop gt t_start
      let segment = 0
      meas tran segment max diagonal from=$&t_start to=$&t_stop
      if segment ge 1
        let overlap_periods = overlap_periods + 1
      end
    end
    let t_start = t_stop
    let n = n + 1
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
if nodes_seen * (1 - lost) gt 0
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
