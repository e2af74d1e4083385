.subckt bias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* OTA TAIL
* The tail runs from its own resistor, so there is no zero-current state to start from.
xrt vdd nt vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 Mohm, 1 uA at vdd 1.8 V
xmt0 nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference diode
xmt1 tail nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA tail

* OTA
xm1 d1 vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference side, sets the mirror diode
xm2 gate vset tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm1
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xm4 gate d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm3
xcc gate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF dominant pole, source-follower node far above

* VREF ACROSS THE RESISTOR
xmf pb gate vset vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source follower keeps the second pole high
xrs vset vss vss sky130_fd_pr__res_high_po w=0.35 l=448 $ 450 kOhm, 2 uA at vref 0.90 V

* OUTPUT MIRROR
xmp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA reference diode
xmo1 ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA to ea
xmo2 ib2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA to the PWM comparator
xmo3 ib3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA to the ready comparator
xmo4 ib4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA to saw
xmo5 ib5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA to ndrv 1
xmo6 ib6 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA to ndrv 2

.ends bias
