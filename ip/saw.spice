.subckt saw saw clk ibias vdd vss

* BIAS MIRRORS
xnref1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA reference diode, two units
xnref2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpb bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half, 1 uA into the pmos diode
xpref bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA pmos reference

* RAMP
xpchg1 saw bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 2 uA charge current
xpchg2 saw bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcramp saw vss sky130_fd_pr__cap_mim_m3_1 w=34.15 l=34.8 $ 2.4 pF, 0.955 MHz at tt with the pulse

* TOP DETECTOR
xnfol vdd saw follow vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ level shift down by one vgs
xnfols follow ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.25 uA
xpsrc stack_top bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA into the local rail
xpshunt stack_top vss vss stack_top sky130_fd_pr__pfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, holds the local rail one vsg up
xpst1 stack1 follow stack_top stack_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ short, trip point follows the pmos corner
xpst2 trip_n follow stack1 stack_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xpst1
xpfb vss trip_n stack1 stack_top sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak hysteresis feedback
* Clear the detector as soon as the pulse starts so that trip has fallen before done
* releases the latch. The follower sink alone takes tens of ns to pull follow down.
xnfclr follow reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnsch trip_n ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.25 uA sink
xntr trip trip_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptr trip trip_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, trip_n sags near the top

* PULSE LATCH
xnq1 pulse done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, internal loads only
xnq2 pulse pulse_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpq1 qmid done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq2 pulse pulse_n qmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 pulse_n trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb2 pulse_n pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb1 bmid trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb2 pulse_n pulse bmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PULSE TIMER
* The timer restarts only once pulse is well below mid-rail, so done holds the latch
* until it has flipped. Restarting on the first movement of pulse gave runt resets.
* The pulse is timed by transistors alone, a long NMOS on vdd into a gate capacitor. It
* lengthens at the slow corner, and with it the ramp's reset settles lower, which holds the
* clock inside its window where low passives meet slow transistors. A timer on the bias current
* and a MIM capacitor followed the ramp's R times C.
xnla pulse_low pulse vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ strong pull-down, low threshold
xpla pulse_low pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up
xnti timer_in pulse_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpti timer_in pulse_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdl delay timer_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ recharges the timing node in about 1 ns
xndl delay timer_in dtail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndls dtail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a few uA, 41 ns pulse at tt
xcdl vss delay vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 210 fF gate capacitor
* A Schmitt inverter reads the timing node. A plain inverter lets the latch, the
* timer and done settle at a midpoint for tens of ns.
xpdn1 dsp delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x pmos, balanced thresholds
xpdn2 done delay dsp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpdn3 vss done dsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hysteresis feedback
xndn1 dsn delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn2 done delay dsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn3 vdd done dsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT BUFFERS
xnbf pulse_b pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpbf pulse_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnck clk pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x, about 10 fF of cell inputs
xpck clk pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrb reset pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ separate from clk so the load cannot slow the reset
xprb reset pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* RAMP FLOOR
* The sink discharges the ramp directly, so the reset does not depend on the switch
* overdrive at low vdd. During the ramp its gate rests at the 0.2 V shift, which
* keeps the shift capacitor charged.
xnfl saw floor_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ dumps 2.4 pF in about 15 ns
xrfl floor_gate floor vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kOhm, 0.2 V shift
xcfl floor_gate floor sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds the shift while the ramp dumps
xpfl floor_gate bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA shift current
xnrst saw reset floor vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the sink loop, carries the shift current only
xnoff floor pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks the floor at 0 V, sinks the shift current

.ends saw
