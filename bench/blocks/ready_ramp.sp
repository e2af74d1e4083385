ready testbench: supply at which ready sets on a slow ramp, with the reference tracking the supply

* SUPPLY AND REFERENCE
* vdd rises from 0 to 2 V in 200 us, slower than any start-up of the macro, and the reference is
* min(vdd/2, 0.90 V) through 10 kOhm and 5 pF as the whole-circuit benches give it.
vramp vdd 0 pwl(0 0 200u 2.0)
bref ref_src 0 v = min(max(v(vdd), 0) / 2, 0.9)
rref ref_src vref 10k
cref vref 0 5p

* TRIM PINS
* Mid-code 8 through 1 kOhm, as in the whole-circuit benches
.param code=8
bcode3 trim3_src 0 v = {floor(code / 8)} * v(vdd)
rtrim3 trim3_src trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* BLOCKS AS WIRED IN LSKRECT
xdivider vdd vfb tap_hi tap_lo trim3 trim2 trim1 trim0 0 divider
xea vref vfb vea ready ib1 vdd 0 ea
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
xcmp_rdy tap vref cmp_rdy ib3 vdd 0 cmp_rdy
xhold cmp_rdy tap_hi tap_lo tap ready ovp vdd 0 hold

* LOADS
* Reference diodes of cmp_pwm, saw and the two ndrv, and the gates that ready, ovp and vea drive
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cready ready 0 20f
covp ovp 0 5f
cvea vea 0 0.2p

.control
set num_threads=1
save v(vdd) v(vref) v(ready) v(ovp)
tran 20n 200u 0 50n

* READY
* ready is judged against half of vdd from 0.6 V on. The first rise is the decision.
let ready_above = v(ready) - 0.5 * v(vdd)
let ovp_above = v(ovp) - 0.5 * v(vdd)
meas tran t_start when v(vdd)=0.6 rise=1
meas tran t_ready when ready_above=0 rise=1 td=$&t_start
meas tran ready_vdd find v(vdd) at=$&t_ready
meas tran ready_vref find v(vref) at=$&t_ready

* OVERVOLTAGE
* The ramp ends above the 1.90 V trip, so ovp rises once, and any earlier rise is false.
meas tran t_ovp when ovp_above=0 rise=1 td=$&t_start
meas tran ovp_vdd find v(vdd) at=$&t_ovp

echo "ready_vdd_v = $&ready_vdd"
echo "ready_vref_v = $&ready_vref"
echo "ovp_vdd_v = $&ovp_vdd"
.endc
.end
