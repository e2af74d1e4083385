iq: preset, amplitude 2.85 V, no load, 35 us, whole PWM periods from 15 us
.param code=8

* CTRL VIEW
* Gate level (ip/ctrl.spice). Its outputs draw the current of their loads from vdd. The leakage of
* the 32 cells is not modelled and is not in this figure.

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 {vdrv}
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc
.param preset_amp=2.85
.param preset_ma=0
.include bench/presets.inc
.include bench/preset.inc

.control
set num_threads=1
save v(vout) v(xdut.clk) i(vjoin)
tran 5n 35u 0 5n

* WHOLE PWM PERIODS
* From the first clock after 15 us to the last clock of the run.
meas tran t_first when v(xdut.clk)=0.9 rise=1 td=15u
meas tran t_last when v(xdut.clk)=0.9 rise=last
meas tran idd avg i(vjoin) from=$&t_first to=$&t_last
meas tran vout_avg avg v(vout) from=$&t_first to=$&t_last
let t_third = t_first + (t_last - t_first) / 3
let t_two_thirds = t_last - (t_last - t_first) / 3
meas tran vout_first avg v(vout) from=$&t_first to=$&t_third
meas tran vout_last avg v(vout) from=$&t_two_thirds to=$&t_last

let fig_iq_ua = 1e6 * idd
let fig_window_us = 1e6 * (t_last - t_first)
echo "iq_ua = $&fig_iq_ua"
echo "window_us = $&fig_window_us"
echo "vout_v = $&vout_avg"
let fig_drift_mv = 1000 * (vout_last - vout_first)
echo "drift_mv = $&fig_drift_mv"
.endc
.end
