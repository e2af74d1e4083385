bias testbench: output currents against supply, 0.9 to 1.95 V

* SUPPLY AND REFERENCE
* The reference follows the supply as the macro's does, min(vdd/2, 0.9 V).
vsup vdd 0 {vdd}
bref vref 0 v = min(max(v(vdd), 0) / 2, 0.9)

* DEVICE UNDER TEST
xdut vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias

* LOADS
* Reference diodes of the receiving blocks, each read through its own 0 V source.
vload1 ib1 d1 0
vload2 ib2 d2 0
vload3 ib3 d3 0
vload4 ib4 d4 0
vload5 ib5 d5 0
vload6 ib6 d6 0
xload1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ea
xload2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_pwm
xload3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_rdy
xload4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ saw
xload5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ndrv 1
xload6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ndrv 2

* TARGET CURRENT
* A copy of the bias resistor across the same reference gives the level at each supply.
vtarget vref target 0
xrtarget target 0 0 sky130_fd_pr__res_high_po w=0.35 l=448

.control
set num_threads=1
save i(vload1) i(vload2) i(vload3) i(vload4) i(vload5) i(vload6) i(vtarget) i(vsup)
dc vsup 0.9 1.95 0.01

* SHARES OF THE TARGET
let share1 = 100 * i(vload1) / i(vtarget)
let share2 = 100 * i(vload2) / i(vtarget)
let share3 = 100 * i(vload3) / i(vtarget)
let share4 = 100 * i(vload4) / i(vtarget)
let share5 = 100 * i(vload5) / i(vtarget)
let share6 = 100 * i(vload6) / i(vtarget)

* LOWEST AND HIGHEST OUTPUT
let low12 = (share1 lt share2) * share1 + (share1 ge share2) * share2
let low34 = (share3 lt share4) * share3 + (share3 ge share4) * share4
let low56 = (share5 lt share6) * share5 + (share5 ge share6) * share6
let low1234 = (low12 lt low34) * low12 + (low12 ge low34) * low34
let lowest = (low1234 lt low56) * low1234 + (low1234 ge low56) * low56
let high12 = (share1 gt share2) * share1 + (share1 le share2) * share2
let high34 = (share3 gt share4) * share3 + (share3 le share4) * share4
let high56 = (share5 gt share6) * share5 + (share5 le share6) * share6
let high1234 = (high12 gt high34) * high12 + (high12 le high34) * high34
let highest = (high1234 gt high56) * high1234 + (high1234 le high56) * high56

* FIGURES
* Each measure starts from a value that no share can take, and a figure is printed only
* once its measure has replaced it. A missing figure fails its row.
let low_supply = -1
let level_min = -1
let level_max = -1
meas dc low_supply find lowest at=1.0
meas dc level_min min lowest from=1.4 to=1.95
meas dc level_max max highest from=1.4 to=1.95
if low_supply ge 0 and level_min ge 0 and level_max ge 0
  echo "low_supply_pct = $&low_supply"
  echo "level_min_pct = $&level_min"
  echo "level_max_pct = $&level_max"
else
  echo "error: a share of the target was not measured"
end

* CURRENT AT EACH SUPPLY
let target_ua = 1e6 * i(vtarget)
let ib1_ua = 1e6 * i(vload1)
let overhead_ua = -1e6 * (i(vsup) + i(vload1) + i(vload2) + i(vload3) + i(vload4) + i(vload5) + i(vload6))
meas dc ib_1v0 find ib1_ua at=1.0
meas dc ib_1v2 find ib1_ua at=1.2
meas dc ib_1v4 find ib1_ua at=1.4
meas dc ib_1v8 find ib1_ua at=1.8
meas dc ib_1v95 find ib1_ua at=1.95
meas dc overhead_1v8 find overhead_ua at=1.8
echo "ib_1v0_ua = $&ib_1v0"
echo "ib_1v2_ua = $&ib_1v2"
echo "ib_1v4_ua = $&ib_1v4"
echo "ib_1v8_ua = $&ib_1v8"
echo "ib_1v95_ua = $&ib_1v95"
echo "overhead_1v8_ua = $&overhead_1v8"
.endc
.end
