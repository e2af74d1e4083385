loopsign: preset, 2 mA, vout stepped up by 20 mV at 60 us, short time before and after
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

* LOAD AND STEP
* 2 nC pushed into the 100 nF output in 1 us lifts vout by 20 mV.
iload vout 0 pwl(0 0 1u 0 1.1u 2m)
istep 0 vout pwl(0 0 60u 0 60.05u 2m 61u 2m 61.05u 0)

.control
set num_threads=1
save v(vout) v(xdut.xctrl.q)
tran 0.5n 70u 0 0.5n uic
meas tran before avg v(xdut.xctrl.q) from=55u to=60u
meas tran after avg v(xdut.xctrl.q) from=61u to=66u
meas tran vbefore avg v(vout) from=59u to=60u
meas tran vafter avg v(vout) from=61u to=62u
let short_before_pct = 100 * before / 1.8
let short_after_pct = 100 * after / 1.8
let step_mv = 1000 * (vafter - vbefore)
echo "short_before_pct = $&short_before_pct"
echo "short_after_pct = $&short_after_pct"
echo "step_mv = $&step_mv"
.endc
.end
