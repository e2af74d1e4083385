loadstep: preset, 0.5 mA to 80 us, 5 mA to 200 us, 0.5 mA to 240 us
.param code=8

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 {vdrv}
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc
.include bench/preset.inc
.ic v(xdut.vea)=0.5 v(xdut.xea.integrator)=0.5

* LOAD
iload vout 0 pwl(0 0 1u 0 1.1u 0.5m 80u 0.5m 80.1u 5m 200u 5m 200.1u 0.5m)

.control
set num_threads=1
save v(vout) v(xdut.ready) v(rfp) v(rfn) i(vinp) i(vinn)
tran 0.5n 240u 0 0.5n uic

* LEVELS
meas tran vlight avg v(vout) from=60u to=80u
meas tran vheavy avg v(vout) from=180u to=200u
meas tran vheavy_max max v(vout) from=180u to=200u
meas tran vheavy_min min v(vout) from=180u to=200u
meas tran vpeak max v(vout) from=200u to=240u
meas tran ready_min min v(xdut.ready) from=2u to=240u

* STEP RESPONSE
* vout averaged over 1 us, one PWM period, in 0.5 us steps after the 0.5 to 5 mA step.
let steps = 240
let smooth = vector(steps)
let k = 0
while k < steps
  let t0 = 80u + k * 0.5u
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

* EFFICIENCY
* Input power at rfp and rfn over 135 whole carrier periods at 5 mA.
let pin = v(rfp) * i(vinp) + v(rfn) * i(vinn)
let t_end = 180u + 135 / 6.78meg
meas tran pin_avg avg pin from=180u to=$&t_end
meas tran vout_pce avg v(vout) from=180u to=$&t_end
let pce = 100 * vout_pce * 5m / pin_avg

let fig_ripple_mv = 1000 * (vheavy_max - vheavy_min)
echo "ripple_mv = $&fig_ripple_mv"
let fig_load_reg_mv_per_ma = 1000 * (vlight - vheavy) / 4.5
echo "load_reg_mv_per_ma = $&fig_load_reg_mv_per_ma"
echo "ringing_pct = $&ringing"
echo "pce_pct = $&pce"
echo "vout_peak_v = $&vpeak"
echo "ready_min_v = $&ready_min"
let fig_dip_mv = 1000 * (vheavy - first)
echo "dip_mv = $&fig_dip_mv"
.endc
.end
