linestep: preset, 2 mA, amplitude 2.4, 2.85 and 3.3 V for 80 us each
.param code=8

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 pwl(0 {drive_2p40} 80u {drive_2p40} 81u {drive_2p85} 160u {drive_2p85} 161u {drive_3p30})
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc
.include bench/preset.inc
.ic v(xdut.vea)=0.65 v(xdut.xea.integrator)=0.65

* LOAD
iload vout 0 pwl(0 0 1u 0 1.1u 2m)

.control
set num_threads=1
save v(vout)
tran 0.5n 240u 0 0.5n uic
meas tran v24 avg v(vout) from=60u to=80u
meas tran v285 avg v(vout) from=140u to=160u
meas tran v33 avg v(vout) from=220u to=240u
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
.endc
.end
