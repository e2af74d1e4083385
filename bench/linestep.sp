linestep: preset, 2 mA, amplitude 2.4 V to 40 us, 2.85 V to 105 us, 3.3 V to 170 us
.param code=8

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 pwl(0 {drive_2p40} 40u {drive_2p40} 41u {drive_2p85} 105u {drive_2p85} 106u {drive_3p30})
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc
* vea that holds 2 mA at 2.4 V, from bench/vea_2ma.inc.
.param vea_pre=0.680
.include bench/preset.inc

* LOAD
iload vout 0 dc 2m

.control
set num_threads=1
save v(vout)
tran 5n 170u 0 5n
meas tran v24 avg v(vout) from=25u to=40u
meas tran v285 avg v(vout) from=90u to=105u
meas tran v33 avg v(vout) from=155u to=170u
meas tran v285_early avg v(vout) from=65u to=80u
meas tran v33_early avg v(vout) from=130u to=145u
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
echo "vout_2p40_v = $&v24"
echo "vout_2p85_v = $&v285"
echo "vout_3p30_v = $&v33"
echo "vout_2p85_early_v = $&v285_early"
echo "vout_3p30_early_v = $&v33_early"
.endc
.end
