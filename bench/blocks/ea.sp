ea unit testbench with a behavioural rectifier plant

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd ibias 2u

* STIMULI
vrefsource vrefin 0 0.9
rref vrefin vref 1k
vreadysource readyin 0 dc {vdd} pwl(0 0 50u 0 50.001u {vdd})
rready readyin ready 1k

* DEVICE UNDER TEST
xdut vref vfb vea ready ibias vdd 0 ea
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
let iq = -i(vsup)*1e6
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
