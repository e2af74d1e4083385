vgs: from 0 V, amplitude 3.3 V, 0.5 mA, 40 us
.param code=8

* SOURCES
.include bench/drive.inc
.include bench/link.inc
vamp lk_amp 0 {vdrv}
* Carrier phase against the PWM clock, swept outside CI with --at carrier_deg=...
.param carrier_rad={carrier_deg * 3.14159265 / 180}
.include bench/vref.inc
.include bench/dut.inc
.include bench/trim_pins.inc

* LOAD
* A 0.5 mA sink that gives way below 0.1 V, so the empty output is not pulled negative.
bload vout 0 i = 0.5m * min(max(v(vout), 0) / 0.1, 1)

.control
set num_threads=1
save v(rfn) v(rfp) v(vdd) v(vout) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(xdut.nw1) v(xdut.nw2) v(xdut.p_off) v(xdut.xgmux1.selb) v(xdut.xgmux1.short_b_hv) v(xdut.xgmux1.short_hv) v(xdut.xgmux2.selb) v(xdut.xgmux2.short_b_hv) v(xdut.xgmux2.short_hv) v(xdut.xndrv1.cgate) v(xdut.xndrv1.drive) v(xdut.xndrv1.good) v(xdut.xndrv1.hyst) v(xdut.xndrv1.input) v(xdut.xndrv1.middle) v(xdut.xndrv1.pbias) v(xdut.xndrv1.sense) v(xdut.xndrv1.top) v(xdut.xndrv2.cgate) v(xdut.xndrv2.drive) v(xdut.xndrv2.good) v(xdut.xndrv2.hyst) v(xdut.xndrv2.input) v(xdut.xndrv2.middle) v(xdut.xndrv2.pbias) v(xdut.xndrv2.sense) v(xdut.xndrv2.top)
tran 5n 40u 0 5n uic

* GATE STRESS
* Largest gate voltage against either channel terminal of every 5 V device.
let stress = vector(44)
let gate_0 = vecmax(abs(v(xdut.gp1) - v(rfp)))
let other = vecmax(abs(v(xdut.gp1) - v(vout)))
if other gt gate_0
  let gate_0 = other
end
let stress[0] = gate_0
echo "mp1 gate stress $&gate_0 V"
let gate_1 = vecmax(abs(v(xdut.gp2) - v(rfn)))
let other = vecmax(abs(v(xdut.gp2) - v(vout)))
if other gt gate_1
  let gate_1 = other
end
let stress[1] = gate_1
echo "mp2 gate stress $&gate_1 V"
let gate_2 = vecmax(abs(v(xdut.gn1) - v(rfp)))
let other = vecmax(abs(v(xdut.gn1) - 0))
if other gt gate_2
  let gate_2 = other
end
let stress[2] = gate_2
echo "mn1 gate stress $&gate_2 V"
let gate_3 = vecmax(abs(v(xdut.gn2) - v(rfn)))
let other = vecmax(abs(v(xdut.gn2) - 0))
if other gt gate_3
  let gate_3 = other
end
let stress[3] = gate_3
echo "mn2 gate stress $&gate_3 V"
let gate_4 = vecmax(abs(v(vout) - v(xdut.nw1)))
let other = vecmax(abs(v(vout) - v(rfp)))
if other gt gate_4
  let gate_4 = other
end
let stress[4] = gate_4
echo "mp3 gate stress $&gate_4 V"
let gate_5 = vecmax(abs(v(rfp) - v(xdut.nw1)))
let other = vecmax(abs(v(rfp) - v(vout)))
if other gt gate_5
  let gate_5 = other
end
let stress[5] = gate_5
echo "mp4 gate stress $&gate_5 V"
let gate_6 = vecmax(abs(v(vout) - v(xdut.nw2)))
let other = vecmax(abs(v(vout) - v(rfn)))
if other gt gate_6
  let gate_6 = other
end
let stress[6] = gate_6
echo "mp5 gate stress $&gate_6 V"
let gate_7 = vecmax(abs(v(rfn) - v(xdut.nw2)))
let other = vecmax(abs(v(rfn) - v(vout)))
if other gt gate_7
  let gate_7 = other
end
let stress[7] = gate_7
echo "mp6 gate stress $&gate_7 V"
let gate_8 = vecmax(abs(v(xdut.p_off) - v(xdut.xgmux1.short_b_hv)))
let other = vecmax(abs(v(xdut.p_off) - 0))
if other gt gate_8
  let gate_8 = other
end
let stress[8] = gate_8
echo "xgmux1.xmls1 gate stress $&gate_8 V"
let gate_9 = vecmax(abs(v(xdut.xgmux1.selb) - v(xdut.xgmux1.short_hv)))
let other = vecmax(abs(v(xdut.xgmux1.selb) - 0))
if other gt gate_9
  let gate_9 = other
end
let stress[9] = gate_9
echo "xgmux1.xmls2 gate stress $&gate_9 V"
let gate_10 = vecmax(abs(v(xdut.xgmux1.short_hv) - v(xdut.xgmux1.short_b_hv)))
let other = vecmax(abs(v(xdut.xgmux1.short_hv) - v(xdut.nw2)))
if other gt gate_10
  let gate_10 = other
end
let stress[10] = gate_10
echo "xgmux1.xmlp1 gate stress $&gate_10 V"
let gate_11 = vecmax(abs(v(xdut.xgmux1.short_b_hv) - v(xdut.xgmux1.short_hv)))
let other = vecmax(abs(v(xdut.xgmux1.short_b_hv) - v(xdut.nw2)))
if other gt gate_11
  let gate_11 = other
end
let stress[11] = gate_11
echo "xgmux1.xmlp2 gate stress $&gate_11 V"
let gate_12 = vecmax(abs(v(xdut.nw2) - v(xdut.xgmux1.short_hv)))
let other = vecmax(abs(v(xdut.nw2) - 0))
if other gt gate_12
  let gate_12 = other
end
let stress[12] = gate_12
echo "xgmux1.xmlk gate stress $&gate_12 V"
let gate_13 = vecmax(abs(v(xdut.xgmux1.short_hv) - v(xdut.gp1)))
let other = vecmax(abs(v(xdut.xgmux1.short_hv) - v(rfn)))
if other gt gate_13
  let gate_13 = other
end
let stress[13] = gate_13
echo "xgmux1.xmtp gate stress $&gate_13 V"
let gate_14 = vecmax(abs(v(xdut.xgmux1.short_b_hv) - v(xdut.gp1)))
let other = vecmax(abs(v(xdut.xgmux1.short_b_hv) - v(rfn)))
if other gt gate_14
  let gate_14 = other
end
let stress[14] = gate_14
echo "xgmux1.xmtn gate stress $&gate_14 V"
let gate_15 = vecmax(abs(v(xdut.xgmux1.short_b_hv) - v(xdut.gp1)))
let other = vecmax(abs(v(xdut.xgmux1.short_b_hv) - v(vout)))
if other gt gate_15
  let gate_15 = other
end
let stress[15] = gate_15
echo "xgmux1.xmop gate stress $&gate_15 V"
let gate_16 = vecmax(abs(v(xdut.p_off) - v(xdut.xgmux2.short_b_hv)))
let other = vecmax(abs(v(xdut.p_off) - 0))
if other gt gate_16
  let gate_16 = other
end
let stress[16] = gate_16
echo "xgmux2.xmls1 gate stress $&gate_16 V"
let gate_17 = vecmax(abs(v(xdut.xgmux2.selb) - v(xdut.xgmux2.short_hv)))
let other = vecmax(abs(v(xdut.xgmux2.selb) - 0))
if other gt gate_17
  let gate_17 = other
end
let stress[17] = gate_17
echo "xgmux2.xmls2 gate stress $&gate_17 V"
let gate_18 = vecmax(abs(v(xdut.xgmux2.short_hv) - v(xdut.xgmux2.short_b_hv)))
let other = vecmax(abs(v(xdut.xgmux2.short_hv) - v(xdut.nw1)))
if other gt gate_18
  let gate_18 = other
end
let stress[18] = gate_18
echo "xgmux2.xmlp1 gate stress $&gate_18 V"
let gate_19 = vecmax(abs(v(xdut.xgmux2.short_b_hv) - v(xdut.xgmux2.short_hv)))
let other = vecmax(abs(v(xdut.xgmux2.short_b_hv) - v(xdut.nw1)))
if other gt gate_19
  let gate_19 = other
end
let stress[19] = gate_19
echo "xgmux2.xmlp2 gate stress $&gate_19 V"
let gate_20 = vecmax(abs(v(xdut.nw1) - v(xdut.xgmux2.short_hv)))
let other = vecmax(abs(v(xdut.nw1) - 0))
if other gt gate_20
  let gate_20 = other
end
let stress[20] = gate_20
echo "xgmux2.xmlk gate stress $&gate_20 V"
let gate_21 = vecmax(abs(v(xdut.xgmux2.short_hv) - v(xdut.gp2)))
let other = vecmax(abs(v(xdut.xgmux2.short_hv) - v(rfp)))
if other gt gate_21
  let gate_21 = other
end
let stress[21] = gate_21
echo "xgmux2.xmtp gate stress $&gate_21 V"
let gate_22 = vecmax(abs(v(xdut.xgmux2.short_b_hv) - v(xdut.gp2)))
let other = vecmax(abs(v(xdut.xgmux2.short_b_hv) - v(rfp)))
if other gt gate_22
  let gate_22 = other
end
let stress[22] = gate_22
echo "xgmux2.xmtn gate stress $&gate_22 V"
let gate_23 = vecmax(abs(v(xdut.xgmux2.short_b_hv) - v(xdut.gp2)))
let other = vecmax(abs(v(xdut.xgmux2.short_b_hv) - v(vout)))
if other gt gate_23
  let gate_23 = other
end
let stress[23] = gate_23
echo "xgmux2.xmop gate stress $&gate_23 V"
let gate_24 = vecmax(abs(v(xdut.xndrv1.pbias) - v(xdut.xndrv1.pbias)))
let other = vecmax(abs(v(xdut.xndrv1.pbias) - v(vdd)))
if other gt gate_24
  let gate_24 = other
end
let stress[24] = gate_24
echo "xndrv1.xpbias gate stress $&gate_24 V"
let gate_25 = vecmax(abs(v(xdut.xndrv1.pbias) - v(xdut.xndrv1.cgate)))
let other = vecmax(abs(v(xdut.xndrv1.pbias) - v(vdd)))
if other gt gate_25
  let gate_25 = other
end
let stress[25] = gate_25
echo "xndrv1.xpref gate stress $&gate_25 V"
let gate_26 = vecmax(abs(v(xdut.xndrv1.cgate) - v(xdut.xndrv1.cgate)))
let other = vecmax(abs(v(xdut.xndrv1.cgate) - 0))
if other gt gate_26
  let gate_26 = other
end
let stress[26] = gate_26
echo "xndrv1.xnref gate stress $&gate_26 V"
let gate_27 = vecmax(abs(v(xdut.xndrv1.cgate) - v(xdut.xndrv1.sense)))
let other = vecmax(abs(v(xdut.xndrv1.cgate) - v(xdut.xndrv1.input)))
if other gt gate_27
  let gate_27 = other
end
let stress[27] = gate_27
echo "xndrv1.xnin gate stress $&gate_27 V"
let gate_28 = vecmax(abs(v(xdut.xndrv1.pbias) - v(xdut.xndrv1.sense)))
let other = vecmax(abs(v(xdut.xndrv1.pbias) - v(vdd)))
if other gt gate_28
  let gate_28 = other
end
let stress[28] = gate_28
echo "xndrv1.xpload gate stress $&gate_28 V"
let gate_29 = vecmax(abs(v(xdut.xndrv1.pbias) - v(xdut.xndrv1.hyst)))
let other = vecmax(abs(v(xdut.xndrv1.pbias) - v(vdd)))
if other gt gate_29
  let gate_29 = other
end
let stress[29] = gate_29
echo "xndrv1.xphyst gate stress $&gate_29 V"
let gate_30 = vecmax(abs(v(xdut.xndrv1.drive) - v(xdut.xndrv1.sense)))
let other = vecmax(abs(v(xdut.xndrv1.drive) - v(xdut.xndrv1.hyst)))
if other gt gate_30
  let gate_30 = other
end
let stress[30] = gate_30
echo "xndrv1.xphswitch gate stress $&gate_30 V"
let gate_31 = vecmax(abs(v(vdd) - v(xdut.xndrv1.good)))
let other = vecmax(abs(v(vdd) - 0))
if other gt gate_31
  let gate_31 = other
end
let stress[31] = gate_31
echo "xndrv1.xngood gate stress $&gate_31 V"
let gate_32 = vecmax(abs(v(xdut.xndrv1.sense) - v(xdut.xndrv1.drive)))
let other = vecmax(abs(v(xdut.xndrv1.sense) - v(xdut.xndrv1.top)))
if other gt gate_32
  let gate_32 = other
end
let stress[32] = gate_32
echo "xndrv1.xpsense gate stress $&gate_32 V"
let gate_33 = vecmax(abs(v(xdut.xndrv1.sense) - v(xdut.xndrv1.drive)))
let other = vecmax(abs(v(xdut.xndrv1.sense) - v(xdut.xndrv1.middle)))
if other gt gate_33
  let gate_33 = other
end
let stress[33] = gate_33
echo "xndrv1.xnsense gate stress $&gate_33 V"
let gate_34 = vecmax(abs(v(xdut.xndrv2.pbias) - v(xdut.xndrv2.pbias)))
let other = vecmax(abs(v(xdut.xndrv2.pbias) - v(vdd)))
if other gt gate_34
  let gate_34 = other
end
let stress[34] = gate_34
echo "xndrv2.xpbias gate stress $&gate_34 V"
let gate_35 = vecmax(abs(v(xdut.xndrv2.pbias) - v(xdut.xndrv2.cgate)))
let other = vecmax(abs(v(xdut.xndrv2.pbias) - v(vdd)))
if other gt gate_35
  let gate_35 = other
end
let stress[35] = gate_35
echo "xndrv2.xpref gate stress $&gate_35 V"
let gate_36 = vecmax(abs(v(xdut.xndrv2.cgate) - v(xdut.xndrv2.cgate)))
let other = vecmax(abs(v(xdut.xndrv2.cgate) - 0))
if other gt gate_36
  let gate_36 = other
end
let stress[36] = gate_36
echo "xndrv2.xnref gate stress $&gate_36 V"
let gate_37 = vecmax(abs(v(xdut.xndrv2.cgate) - v(xdut.xndrv2.sense)))
let other = vecmax(abs(v(xdut.xndrv2.cgate) - v(xdut.xndrv2.input)))
if other gt gate_37
  let gate_37 = other
end
let stress[37] = gate_37
echo "xndrv2.xnin gate stress $&gate_37 V"
let gate_38 = vecmax(abs(v(xdut.xndrv2.pbias) - v(xdut.xndrv2.sense)))
let other = vecmax(abs(v(xdut.xndrv2.pbias) - v(vdd)))
if other gt gate_38
  let gate_38 = other
end
let stress[38] = gate_38
echo "xndrv2.xpload gate stress $&gate_38 V"
let gate_39 = vecmax(abs(v(xdut.xndrv2.pbias) - v(xdut.xndrv2.hyst)))
let other = vecmax(abs(v(xdut.xndrv2.pbias) - v(vdd)))
if other gt gate_39
  let gate_39 = other
end
let stress[39] = gate_39
echo "xndrv2.xphyst gate stress $&gate_39 V"
let gate_40 = vecmax(abs(v(xdut.xndrv2.drive) - v(xdut.xndrv2.sense)))
let other = vecmax(abs(v(xdut.xndrv2.drive) - v(xdut.xndrv2.hyst)))
if other gt gate_40
  let gate_40 = other
end
let stress[40] = gate_40
echo "xndrv2.xphswitch gate stress $&gate_40 V"
let gate_41 = vecmax(abs(v(vdd) - v(xdut.xndrv2.good)))
let other = vecmax(abs(v(vdd) - 0))
if other gt gate_41
  let gate_41 = other
end
let stress[41] = gate_41
echo "xndrv2.xngood gate stress $&gate_41 V"
let gate_42 = vecmax(abs(v(xdut.xndrv2.sense) - v(xdut.xndrv2.drive)))
let other = vecmax(abs(v(xdut.xndrv2.sense) - v(xdut.xndrv2.top)))
if other gt gate_42
  let gate_42 = other
end
let stress[42] = gate_42
echo "xndrv2.xpsense gate stress $&gate_42 V"
let gate_43 = vecmax(abs(v(xdut.xndrv2.sense) - v(xdut.xndrv2.drive)))
let other = vecmax(abs(v(xdut.xndrv2.sense) - v(xdut.xndrv2.middle)))
if other gt gate_43
  let gate_43 = other
end
let stress[43] = gate_43
echo "xndrv2.xnsense gate stress $&gate_43 V"

meas tran vpeak max v(vout) from=0 to=40u
meas tran vfinal avg v(vout) from=30u to=40u
let worst = vecmax(stress)
echo "vgs_max_v = $&worst"
echo "vout_peak_v = $&vpeak"
echo "vout_v = $&vfinal"
.endc
.end
