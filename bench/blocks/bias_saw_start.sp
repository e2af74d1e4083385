bias and saw testbench: start-up from a 0 V supply ramp

* SUPPLY
* 0 to 1.8 V in 20 us, about the fastest rise of the output in the start-up bench at
* amplitude 2.4 V, where ready comes 21 to 36 us after the start.
vsup vdd 0 pwl(0 0 20u {vdd})

* REFERENCE
* As the macro's reference: min(vdd/2, 0.9 V) through 10 kOhm and 5 pF.
bref ref_src 0 v = min(max(v(vdd), 0) / 2, 0.9)
rref ref_src vref 10k
cref vref 0 5p

* DEVICES UNDER TEST
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
xsaw saw clk saw_bias vdd 0 saw
csaw saw 0 0.1p $ input of cmp_pwm and its wire
cclk clk 0 10f

* BIAS LOADS
* Reference diodes of the receiving blocks, each read through its own 0 V source.
vload1 ib1 d1 0
vload2 ib2 d2 0
vload3 ib3 d3 0
vload4 ib4 saw_bias 0
vload5 ib5 d5 0
vload6 ib6 d6 0
xload1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ea
xload2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_pwm
xload3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmp_rdy
xload5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ndrv 1
xload6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ndrv 2

* TARGET CURRENT
* A copy of the bias resistor across the settled reference gives the level at this corner.
vtarget target 0 {min(vdd/2, 0.9)}
xrtarget target 0 0 sky130_fd_pr__res_high_po w=0.35 l=448

* INTEGRATION
* Gear, because the trapezoidal rule leaves every load current alternating by about 0.3 uA
* from one step to the next. The lowest of six such currents read up to 14 % low and crossed
* the start-up threshold up to 4 us early.
.option method=gear

.control
set num_threads=1
save v(vdd) v(clk) i(vload1) i(vload2) i(vload3) i(vload4) i(vload5) i(vload6) i(vtarget)
tran 1n 34u 0 1n

* LOWEST BIAS CURRENT
let i12 = (i(vload1) lt i(vload2)) * i(vload1) + (i(vload1) ge i(vload2)) * i(vload2)
let i34 = (i(vload3) lt i(vload4)) * i(vload3) + (i(vload3) ge i(vload4)) * i(vload4)
let i56 = (i(vload5) lt i(vload6)) * i(vload5) + (i(vload5) ge i(vload6)) * i(vload6)
let i1234 = (i12 lt i34) * i12 + (i12 ge i34) * i34
let ilow = (i1234 lt i56) * i1234 + (i1234 ge i56) * i56
meas tran final avg ilow from=32u to=34u
meas tran target_a avg i(vtarget) from=32u to=34u
let level_pct = -100 * final / target_a
let threshold = 0.9 * final
meas tran t_level when ilow=$&threshold rise=1
let start_us = 1e6 * t_level

* CLOCK
meas tran t_clock when v(clk)=0.9 rise=1
meas tran t_first when v(clk)=0.9 rise=1 td=24u
meas tran t_last when v(clk)=0.9 rise=4 td=24u
let clock_us = 1e6 * t_clock
let freq_mhz = 3 / (t_last - t_first) / 1e6

echo "level_pct = $&level_pct"
echo "start_us = $&start_us"
echo "clock_us = $&clock_us"
echo "freq_mhz = $&freq_mhz"
.endc
.end
