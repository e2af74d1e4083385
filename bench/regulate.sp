regulate: preset at the corner's amplitude, 2 mA, 120 us, window 100 to 120 us
.param code=8

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 {vdrv}
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc
.include bench/preset.inc
.ic v(xdut.vea)=0.65 v(xdut.xea.integrator)=0.65

* LOAD
iload vout 0 pwl(0 0 1u 0 1.1u 2m)

.control
set num_threads=1
save v(vout) v(xdut.p_off) v(xdut.xctrl.q) v(xdut.ovp) v(xdut.ready) v(xdut.vea) v(xdut.saw) v(rfp) v(rfn) i(vprim) i(vjoin)
tran 0.5n 120u 0 0.5n uic

* MEASURES
meas tran vout_avg avg v(vout) from=100u to=120u
meas tran vout_max max v(vout) from=100u to=120u
meas tran vout_min min v(vout) from=100u to=120u
* The PWM latch's own duty, so that a short forced by ovp does not count as regulation.
meas tran pwm_avg avg v(xdut.xctrl.q) from=100u to=120u
meas tran ovp_avg avg v(xdut.ovp) from=100u to=120u
meas tran ready_min min v(xdut.ready) from=100u to=120u
let tank = abs(v(rfp) - v(rfn))
meas tran tank_peak max tank from=100u to=120u
let short = v(xdut.p_off) gt 0.9
let conducting = 1 - short
let iprim = abs(i(vprim))
let iprim_short = iprim * short
let iprim_conducting = iprim * conducting
meas tran share_short avg short from=100u to=120u
meas tran ishort avg iprim_short from=100u to=120u
meas tran iconducting avg iprim_conducting from=100u to=120u
let i_in_short = ishort / share_short
let i_in_conduction = iconducting / (1 - share_short)
let depth = 200 * abs(i_in_short - i_in_conduction) / (i_in_short + i_in_conduction + abs(i_in_short - i_in_conduction))

echo "vout_v = $&vout_avg"
let fig_off_duty_pct = 100 * pwm_avg / 1.8
echo "off_duty_pct = $&fig_off_duty_pct"
echo "lsk_depth_pct = $&depth"
let fig_ripple_mv = 1000 * (vout_max - vout_min)
echo "ripple_mv = $&fig_ripple_mv"
echo "tank_peak_v = $&tank_peak"
echo "ready_min_v = $&ready_min"
let fig_ovp_duty_pct = 100 * ovp_avg / 1.8
echo "ovp_duty_pct = $&fig_ovp_duty_pct"
.endc
.end
