.subckt bias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* OTA TAIL
* The tail runs from its own resistor, so there is no zero-current state to start from.
xrt vdd nt vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ about 2 Mohm, 0.2 uA at vdd 1.0 V
xmt0 nt nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail reference diode
xmt1 tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA
* Native input pair, so the tail keeps 0.18 V or more with both inputs at 0.5 V.
xm1 d1 vset tail vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resistor side, on the load diode
xm2 pb vref tail vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xm1
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, low vsg
xm4 pb d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xm3

* VREF ACROSS THE RESISTOR
* The OTA drives the mirror gate and the reference copy feeds the resistor, so nothing is
* stacked under the mirror and vset can sit within 0.2 V of vdd.
xmp0 vset pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low threshold, 0.70 V at 2 uA at ss_cold
xrs vset vss vss sky130_fd_pr__res_high_po w=0.35 l=448 $ 450 kOhm, 2 uA at vref 0.90 V
xcc pb vset sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF Miller, splits the pb and vset poles

* OUTPUT MIRROR
xmo1 ib1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA to ea
xmo2 ib2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA to the PWM comparator
xmo3 ib3 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA to the ready comparator
xmo4 ib4 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA to saw
xmo5 ib5 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA to ndrv 1
xmo6 ib6 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA to ndrv 2

.ends bias
