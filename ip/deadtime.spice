.subckt deadtime in out vdd vss

* RC DRIVER
xpdrv charge in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm, small beside xrdelay
xndrv charge in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xpdrv

* DELAY
* res_high_po rather than res_xhigh_po, whose temperature coefficient is five times larger.
xrdelay charge ramp vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80 kOhm, sets about 4.4 ns at tt
xcdelay ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, large against the trigger gates

* SCHMITT TRIGGER
* Weak long feedback devices keep the thresholds near 0.76 and 1.04 V at tt. A wider
* hysteresis put them further from mid-rail, where the delay follows the device corner more.
xp1 ptap ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice xn1, balanced thresholds
xp2 out ramp ptap vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ matched to xp1
xp3 vss out ptap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, sets the lower threshold (0.76 V at tt)
xn1 ntap ramp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives out into two gate inputs
xn2 out ramp ntap vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matched to xn1
xn3 vdd out ntap vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, sets the upper threshold (1.04 V at tt)

.ends deadtime
