vgs: from 0 V, amplitude 3.3 V, 0.5 mA, 40 us
.param code=8

* CTRL VIEW
* Gate level (ip/ctrl.spice). The largest gate-source voltage is set by the link and the passive
* start-up of the bridge, before ready releases the logic.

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

* GROUND PROBE
* The stress table names ground as zero, since v(0) is not a vector in the control language.
rzero zero 0 1

.control
set num_threads=1
save v(zero) v(rfn) v(rfp) v(vdd) v(vout) v(xdut.gn1) v(xdut.gn2) v(xdut.gp1) v(xdut.gp2) v(xdut.nw1) v(xdut.nw2) v(xdut.p_off) v(xdut.xgmux1.selb) v(xdut.xgmux1.short_b_hv) v(xdut.xgmux1.short_hv) v(xdut.xgmux2.selb) v(xdut.xgmux2.short_b_hv) v(xdut.xgmux2.short_hv) v(xdut.xndrv1.cgate) v(xdut.xndrv1.drive) v(xdut.xndrv1.good) v(xdut.xndrv1.hyst) v(xdut.xndrv1.input) v(xdut.xndrv1.middle) v(xdut.xndrv1.pbias) v(xdut.xndrv1.sense) v(xdut.xndrv1.top) v(xdut.xndrv2.cgate) v(xdut.xndrv2.drive) v(xdut.xndrv2.good) v(xdut.xndrv2.hyst) v(xdut.xndrv2.input) v(xdut.xndrv2.middle) v(xdut.xndrv2.pbias) v(xdut.xndrv2.sense) v(xdut.xndrv2.top)
tran 5n 40u 0 5n uic

* GATE STRESS
* Largest gate voltage against either channel terminal of every 5 V device. Each row of the
* table is a device, its gate and its two channel terminals.
set stress_table = ( )
set stress_table = ( $stress_table mp1 xdut.gp1 rfp vout )
set stress_table = ( $stress_table mp2 xdut.gp2 rfn vout )
set stress_table = ( $stress_table mn1 xdut.gn1 rfp zero )
set stress_table = ( $stress_table mn2 xdut.gn2 rfn zero )
set stress_table = ( $stress_table mp3 vout xdut.nw1 rfp )
set stress_table = ( $stress_table mp4 rfp xdut.nw1 vout )
set stress_table = ( $stress_table mp5 vout xdut.nw2 rfn )
set stress_table = ( $stress_table mp6 rfn xdut.nw2 vout )
set stress_table = ( $stress_table xgmux1.xmls1 xdut.p_off xdut.xgmux1.short_b_hv zero )
set stress_table = ( $stress_table xgmux1.xmls2 xdut.xgmux1.selb xdut.xgmux1.short_hv zero )
set stress_table = ( $stress_table xgmux1.xmlp1 xdut.xgmux1.short_hv xdut.xgmux1.short_b_hv xdut.nw2 )
set stress_table = ( $stress_table xgmux1.xmlp2 xdut.xgmux1.short_b_hv xdut.xgmux1.short_hv xdut.nw2 )
set stress_table = ( $stress_table xgmux1.xmlk xdut.nw2 xdut.xgmux1.short_hv zero )
set stress_table = ( $stress_table xgmux1.xmtp xdut.xgmux1.short_hv xdut.gp1 rfn )
set stress_table = ( $stress_table xgmux1.xmtn xdut.xgmux1.short_b_hv xdut.gp1 rfn )
set stress_table = ( $stress_table xgmux1.xmop xdut.xgmux1.short_b_hv xdut.gp1 vout )
set stress_table = ( $stress_table xgmux2.xmls1 xdut.p_off xdut.xgmux2.short_b_hv zero )
set stress_table = ( $stress_table xgmux2.xmls2 xdut.xgmux2.selb xdut.xgmux2.short_hv zero )
set stress_table = ( $stress_table xgmux2.xmlp1 xdut.xgmux2.short_hv xdut.xgmux2.short_b_hv xdut.nw1 )
set stress_table = ( $stress_table xgmux2.xmlp2 xdut.xgmux2.short_b_hv xdut.xgmux2.short_hv xdut.nw1 )
set stress_table = ( $stress_table xgmux2.xmlk xdut.nw1 xdut.xgmux2.short_hv zero )
set stress_table = ( $stress_table xgmux2.xmtp xdut.xgmux2.short_hv xdut.gp2 rfp )
set stress_table = ( $stress_table xgmux2.xmtn xdut.xgmux2.short_b_hv xdut.gp2 rfp )
set stress_table = ( $stress_table xgmux2.xmop xdut.xgmux2.short_b_hv xdut.gp2 vout )
set stress_table = ( $stress_table xndrv1.xpbias xdut.xndrv1.pbias xdut.xndrv1.pbias vdd )
set stress_table = ( $stress_table xndrv1.xpref xdut.xndrv1.pbias xdut.xndrv1.cgate vdd )
set stress_table = ( $stress_table xndrv1.xnref xdut.xndrv1.cgate xdut.xndrv1.cgate zero )
set stress_table = ( $stress_table xndrv1.xnin xdut.xndrv1.cgate xdut.xndrv1.sense xdut.xndrv1.input )
set stress_table = ( $stress_table xndrv1.xpload xdut.xndrv1.pbias xdut.xndrv1.sense vdd )
set stress_table = ( $stress_table xndrv1.xphyst xdut.xndrv1.pbias xdut.xndrv1.hyst vdd )
set stress_table = ( $stress_table xndrv1.xphswitch xdut.xndrv1.drive xdut.xndrv1.sense xdut.xndrv1.hyst )
set stress_table = ( $stress_table xndrv1.xngood vdd xdut.xndrv1.good zero )
set stress_table = ( $stress_table xndrv1.xpsense xdut.xndrv1.sense xdut.xndrv1.drive xdut.xndrv1.top )
set stress_table = ( $stress_table xndrv1.xnsense xdut.xndrv1.sense xdut.xndrv1.drive xdut.xndrv1.middle )
set stress_table = ( $stress_table xndrv2.xpbias xdut.xndrv2.pbias xdut.xndrv2.pbias vdd )
set stress_table = ( $stress_table xndrv2.xpref xdut.xndrv2.pbias xdut.xndrv2.cgate vdd )
set stress_table = ( $stress_table xndrv2.xnref xdut.xndrv2.cgate xdut.xndrv2.cgate zero )
set stress_table = ( $stress_table xndrv2.xnin xdut.xndrv2.cgate xdut.xndrv2.sense xdut.xndrv2.input )
set stress_table = ( $stress_table xndrv2.xpload xdut.xndrv2.pbias xdut.xndrv2.sense vdd )
set stress_table = ( $stress_table xndrv2.xphyst xdut.xndrv2.pbias xdut.xndrv2.hyst vdd )
set stress_table = ( $stress_table xndrv2.xphswitch xdut.xndrv2.drive xdut.xndrv2.sense xdut.xndrv2.hyst )
set stress_table = ( $stress_table xndrv2.xngood vdd xdut.xndrv2.good zero )
set stress_table = ( $stress_table xndrv2.xpsense xdut.xndrv2.sense xdut.xndrv2.drive xdut.xndrv2.top )
set stress_table = ( $stress_table xndrv2.xnsense xdut.xndrv2.sense xdut.xndrv2.drive xdut.xndrv2.middle )

let rows = $#stress_table / 4
let worst = 0
let k = 0
while k < rows
  let at = 4 * k + 1
  set device = $stress_table[$&at]
  let at = at + 1
  set gate = $stress_table[$&at]
  let at = at + 1
  set first = $stress_table[$&at]
  let at = at + 1
  set second = $stress_table[$&at]
  let stress = max(vecmax(abs(v($gate) - v($first))), vecmax(abs(v($gate) - v($second))))
  echo "$device gate stress $&stress V"
  if stress gt worst
    let worst = stress
  end
  let k = k + 1
end

meas tran vpeak max v(vout) from=0 to=40u
meas tran vfinal avg v(vout) from=30u to=40u
echo "vgs_max_v = $&worst"
echo "vout_peak_v = $&vpeak"
echo "vout_v = $&vfinal"
.endc
.end
