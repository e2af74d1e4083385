regulate: preset at the corner's amplitude, 2 mA, 45 us, window 15 to 45 us
.param code=8

* CTRL VIEW
* Gate level (ip/ctrl.spice). The output, duty and LSK depth are set by the loop, not by the logic's
* timing. The non-overlap rows are set by the transistor-level deadtime delay, to which the gate
* delays add 0.2 to 0.6 ns more than the cells do at tt (doc/design_notes.rst).

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 {vdrv}
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc
.param preset_amp={amp}
.param preset_ma=2
.include bench/presets.inc
.include bench/preset.inc

* LOAD
iload vout 0 dc 2m

.control
set num_threads=1
save v(vout) v(xdut.p_off) v(xdut.n_force) v(xdut.xctrl.q) v(xdut.ovp) v(xdut.ready) v(xdut.vea) v(xdut.saw) v(rfp) v(rfn) i(vprim) i(vjoin)
tran 5n 45u 0 5n

* MEASURES
meas tran vout_avg avg v(vout) from=15u to=45u
meas tran vout_max max v(vout) from=15u to=45u
meas tran vout_min min v(vout) from=15u to=45u
meas tran vout_first avg v(vout) from=15u to=25u
meas tran vout_last avg v(vout) from=35u to=45u
* The PWM latch's own duty, so that a short forced by ovp does not count as regulation.
meas tran pwm_avg avg v(xdut.xctrl.q) from=15u to=45u
meas tran ovp_avg avg v(xdut.ovp) from=15u to=45u
meas tran ready_min min v(xdut.ready) from=15u to=45u
let tank = abs(v(rfp) - v(rfn))
meas tran tank_peak max tank from=15u to=45u
let short = v(xdut.p_off) gt 0.9
let conducting = 1 - short
let iprim = abs(i(vprim))
let iprim_short = iprim * short
let iprim_conducting = iprim * conducting
meas tran share_short avg short from=15u to=45u
meas tran ishort avg iprim_short from=15u to=45u
meas tran iconducting avg iprim_conducting from=15u to=45u
let i_in_short = ishort / share_short
let i_in_conduction = iconducting / (1 - share_short)
let depth = 200 * abs(i_in_short - i_in_conduction) / (i_in_short + i_in_conduction + abs(i_in_short - i_in_conduction))

* NON-OVERLAP
* Over ten periods from 15 us: entering the short, the time from the PMOS gates leaving to the
* NMOS being forced; leaving it, from the NMOS release to the PMOS gates' return. A negative
* figure is an overlap.
let gap_in = 1
let gap_out = 1
let k = 1
while k <= 10
  meas tran tn_rise when v(xdut.n_force)=0.9 rise=$&k td=15u
  let t0 = tn_rise - 30n
  meas tran tp_rise when v(xdut.p_off)=0.9 rise=1 td=$&t0
  if tn_rise - tp_rise lt gap_in
    let gap_in = tn_rise - tp_rise
  end
  meas tran tp_fall when v(xdut.p_off)=0.9 fall=$&k td=15u
  let t0 = tp_fall - 30n
  meas tran tn_fall when v(xdut.n_force)=0.9 fall=1 td=$&t0
  if tp_fall - tn_fall lt gap_out
    let gap_out = tp_fall - tn_fall
  end
  let k = k + 1
end
let fig_gap_in_ns = 1e9 * gap_in
let fig_gap_out_ns = 1e9 * gap_out

echo "vout_v = $&vout_avg"
let fig_drift_mv = 1000 * (vout_last - vout_first)
echo "drift_mv = $&fig_drift_mv"
let fig_off_duty_pct = 100 * pwm_avg / 1.8
echo "off_duty_pct = $&fig_off_duty_pct"
echo "lsk_depth_pct = $&depth"
let fig_ripple_mv = 1000 * (vout_max - vout_min)
echo "ripple_mv = $&fig_ripple_mv"
echo "tank_peak_v = $&tank_peak"
echo "ready_min_v = $&ready_min"
let fig_ovp_duty_pct = 100 * ovp_avg / 1.8
echo "ovp_duty_pct = $&fig_ovp_duty_pct"
echo "nonoverlap_in_ns = $&fig_gap_in_ns"
echo "nonoverlap_out_ns = $&fig_gap_out_ns"
.endc
.end
