ea unit testbench with a behavioural rectifier plant

* SUPPLY
vsup vdd 0 {vdd}

* STIMULI
vrefsource vrefin 0 0.9
rref vrefin vref 1k
vreadysource readyin 0 dc {vdd} pwl(0 0 50u 0 50.001u {vdd})
rready readyin ready 1k

* BIAS BLOCK
* ib1 feeds the amplifier and the other outputs their reference diodes. The amplifier's own
* supply and ib1 are each read through a 0 V source, so iq_ua leaves out the bias block.
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
vbias ib1 ibias 0
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_pwm
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_rdy
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ saw
xload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ndrv 1
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ndrv 2
vamplifier vdd vdd_amplifier 0

* DEVICE UNDER TEST
xdut vref vfb vea ready ibias vdd_amplifier 0 ea
ccomparator vea 0 20f

* LOOP BREAK
vinject drive vea dc 0 ac 1

* PLANT
* The rectifier is replaced by its average model, 9 mA over the 0.8 V ramp from 0.4 V.
* Half of the 1.8 mA load is a 2k resistor, which keeps vout bounded while vea is held
* at the preset. The load needs vea near the preset, so the handover at ready is quiet.
vbottom bottom 0 0.4
gplant 0 vout drive bottom 11.25m
cout vout 0 100n
rload vout 0 2k
iload vout 0 pwl(0 0.9m 300u 0.9m 300.1u 1.2m)
rtop vout vfb 200k
rbottom vfb 0 200k
* Start the operating point near regulation. Without it the solver can settle in a
* false state with vout far above vdd and the input switches forward biased.
.nodeset v(vout)=1.8 v(vfb)=0.9 v(vea)=0.56

.control
set num_threads=1

* QUIESCENT POINT
op
let iq = (i(vamplifier) + i(vbias))*1e6
let bias_ua = i(vbias)*1e6
echo "bias_ua = $&bias_ua"
echo "iq_ua = $&iq"

* LOOP GAIN
ac dec 40 1 10meg
let loop = -v(vea)/v(drive)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let amp = -v(vea)/v(vfb)
let crossover = -1
meas ac gain find vdb(amp) at=1
meas ac crossover when loopdb=0
if crossover > 0
  meas ac phase find loopphase at=$&crossover
  let margin = 180 + phase
  let crossover_khz = crossover/1e3
  echo "loop_crossover_khz = $&crossover_khz"
  echo "phase_margin_deg = $&margin"
end
echo "gain_db = $&gain"

* PRESET AND LOAD STEP
tran 20n 600u 0 50n
meas tran preset find v(vea) at=45u
meas tran settled find v(vout) at=295u
echo "preset_v = $&preset"
let diptime = -1
meas tran diptime min_at v(vout) from=300u to=600u
if diptime > 0
  meas tran dip min v(vout) from=300u to=600u
  meas tran peak max v(vout) from=$&diptime to=600u
  let droop_mv = 1e3*(settled - dip)
  let ringing = 100*(peak - settled)/(settled - dip)
  echo "droop_mv = $&droop_mv"
  echo "ringing_pct = $&ringing"
end
.endc
.end
