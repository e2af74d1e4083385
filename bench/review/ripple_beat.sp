ripple_beat: preset, 5 mA, PWM clock pulled to 6.78 MHz / 7, ripple over 25 to 85 us
.param code=8

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 {vdrv}
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc
* vea that holds 5 mA: 0.82 V at 3.3 V and 0.99 V at 2.4 V, averaged over 15 to 20 us of a 20 us
* scratch copy of this deck at tt (preset 0.78 and 0.95 V, pull 0.29 uA), linear in amplitude.
.param vea_pre={0.99 + (0.82 - 0.99) * (amp - 2.4) / 0.9}
* The first stage and the integrator are estimates (0.60 V and vea), not settled levels.
vstart_vout pre_vout 0 1.8
vstart_vea pre_vea 0 {vea_pre}
vstart_first pre_first 0 0.60
vstart_integrator pre_integrator 0 {vea_pre}
.include bench/preset.inc

* CLOCK PULL
* A bench current added to ib4 at the bias input of saw, which runs near 0.81 MHz at tt on the
* bias block alone. At tt 0.455 uA gave 0.976 MHz (beats of 18 and 20 us) and 0.443 uA 0.970
* to 0.972 MHz, just above 6.78 MHz / 7 (beats of 104 us at 2.4 V and 42 us at 3.3 V). Closer
* to the subharmonic the beat outgrows the window.
.param pull_ua=0.443
ipull 0 xdut.ib4 {pull_ua * 1u}

* LOAD
iload vout 0 5m

.control
set num_threads=1
save v(vout) v(xdut.vea) v(xdut.clk)
tran 5n 85u 0 5n

* CLOCK
meas tran t_first when v(xdut.clk)=0.9 rise=1 td=25u
meas tran t_last when v(xdut.clk)=0.9 rise=51 td=25u
let clock = 50 / (t_last - t_first)

* LEVELS
meas tran vmean avg v(vout) from=25u to=85u
meas tran vmax max v(vout) from=25u to=85u
meas tran vmin min v(vout) from=25u to=85u
meas tran vea_mean avg v(xdut.vea) from=25u to=85u
meas tran v_start avg v(vout) from=25u to=29u
meas tran v_end avg v(vout) from=81u to=85u

* BEAT
* Peak to peak and mean of each PWM period in the window. The spread of the means is the slow
* wander of the output.
let period = 1 / clock
let slices = floor(60u / period)
let ripple_low = 1
let ripple_high = 0
let mean_low = 10
let mean_high = 0
let k = 0
while k < slices
  let t0 = 25u + k * period
  let t1 = t0 + period
  meas tran slice_max max v(vout) from=$&t0 to=$&t1
  meas tran slice_min min v(vout) from=$&t0 to=$&t1
  meas tran slice_avg avg v(vout) from=$&t0 to=$&t1
  let slice = slice_max - slice_min
  if slice lt ripple_low
    let ripple_low = slice
  end
  if slice gt ripple_high
    let ripple_high = slice
  end
  if slice_avg lt mean_low
    let mean_low = slice_avg
  end
  if slice_avg gt mean_high
    let mean_high = slice_avg
  end
  let k = k + 1
end

let fig_ripple_mv = 1000 * (vmax - vmin)
let fig_clock_mhz = 1e-6 * clock
let fig_beat_us = 1e6 / abs(7 * clock - 6.78meg)
let fig_period_low_mv = 1000 * ripple_low
let fig_period_high_mv = 1000 * ripple_high
let fig_wander_mv = 1000 * (mean_high - mean_low)
let fig_drift_mv = 1000 * (v_end - v_start)
echo "ripple_mv = $&fig_ripple_mv"
echo "clock_mhz = $&fig_clock_mhz"
echo "beat_us = $&fig_beat_us"
echo "period_ripple_low_mv = $&fig_period_low_mv"
echo "period_ripple_high_mv = $&fig_period_high_mv"
echo "wander_mv = $&fig_wander_mv"
echo "vout_v = $&vmean"
echo "drift_mv = $&fig_drift_mv"
echo "vea_v = $&vea_mean"
.endc
.end
