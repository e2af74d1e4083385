linestep: preset, 2 mA, amplitude 2.4 V to 30 us, 2.85 V to 95 us, 3.3 V to 160 us
.param code=8

* CTRL VIEW
* Gate level (ip/ctrl.spice). The rows read regulated levels, which the loop sets.

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 pwl(0 {drive_2p40} 30u {drive_2p40} 31u {drive_2p85} 95u {drive_2p85} 96u {drive_3p30})
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc
.param preset_amp=2.4
.param preset_ma=2
.include bench/presets.inc
.include bench/preset.inc

* LOAD
iload vout 0 dc 2m

.control
set num_threads=1
save v(vout)
tran 5n 160u 0 5n
meas tran v24 avg v(vout) from=15u to=30u
meas tran v285 avg v(vout) from=80u to=95u
meas tran v33 avg v(vout) from=145u to=160u
meas tran v285_early avg v(vout) from=55u to=70u
meas tran v33_early avg v(vout) from=120u to=135u

* DRIFT
* Mean of the last third of each level window less that of its first third, the largest kept.
meas tran v24_first avg v(vout) from=15u to=20u
meas tran v24_last avg v(vout) from=25u to=30u
meas tran v285_first avg v(vout) from=80u to=85u
meas tran v285_last avg v(vout) from=90u to=95u
meas tran v33_first avg v(vout) from=145u to=150u
meas tran v33_last avg v(vout) from=155u to=160u
let drift = v24_last - v24_first
if abs(v285_last - v285_first) gt abs(drift)
  let drift = v285_last - v285_first
end
if abs(v33_last - v33_first) gt abs(drift)
  let drift = v33_last - v33_first
end
let high = v24
let low = v24
if v285 gt high
  let high = v285
end
if v33 gt high
  let high = v33
end
if v285 lt low
  let low = v285
end
if v33 lt low
  let low = v33
end
let fig_line_reg_mv = 1000 * (high - low)
echo "line_reg_mv = $&fig_line_reg_mv"
let fig_drift_mv = 1000 * drift
echo "drift_mv = $&fig_drift_mv"
echo "vout_2p40_v = $&v24"
echo "vout_2p85_v = $&v285"
echo "vout_3p30_v = $&v33"
echo "vout_2p85_early_v = $&v285_early"
echo "vout_3p30_early_v = $&v33_early"
.endc
.end
