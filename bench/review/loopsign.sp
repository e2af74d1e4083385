loopsign: preset, 2 mA, vout stepped up by 20 mV at 30 us, short time before and after
.param code=8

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

* LOAD AND STEP
* 2 nC pushed into the 100 nF output in 1 us lifts vout by 20 mV.
iload vout 0 dc 2m
istep 0 vout pwl(0 0 30u 0 30.05u 2m 31u 2m 31.05u 0)

.control
set num_threads=1
save v(vout) v(xdut.xctrl.q)
tran 5n 40u 0 5n
meas tran before avg v(xdut.xctrl.q) from=25u to=30u
meas tran after avg v(xdut.xctrl.q) from=31u to=36u
meas tran vbefore avg v(vout) from=29u to=30u
meas tran vafter avg v(vout) from=31u to=32u
let short_before_pct = 100 * before / 1.8
let short_after_pct = 100 * after / 1.8
let step_mv = 1000 * (vafter - vbefore)
echo "short_before_pct = $&short_before_pct"
echo "short_after_pct = $&short_after_pct"
echo "step_mv = $&step_mv"
.endc
.end
