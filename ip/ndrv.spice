.subckt ndrv term gate force ibias vdd vss

* BIAS
xnbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA reference diode
xnmirror pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xnbias, 4 uA into xpbias
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 4 uA, the unit for every pbias mirror

* COMMON-GATE COMPARATOR
xpref cgate pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ one unit, 4 uA
xnref cgate cgate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA, the unit for xnin
* Six input units against six load units, so the trip is set by xroffset alone.
xnin1 sense cgate input vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 24 uA in all, separate copies for own mismatch draws
xnin2 sense cgate input vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnin3 sense cgate input vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnin4 sense cgate input vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnin5 sense cgate input vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnin6 sense cgate input vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xroffset input term vss sky130_fd_pr__res_high_po w=1.41 l=2.5 $ 24 uA x 0.85 kOhm puts the trip about 20 mV below vss, and the bias current tracks this resistor
xpload1 sense pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 24 uA in all, only drawn while term is low
xpload2 sense pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xpload3 sense pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xpload4 sense pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xpload5 sense pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xpload6 sense pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xcgate cgate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, keeps the input gate still against sense and term
xcpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds the load current while sense slews

* HYSTERESIS
xphyst1 hyst pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 8 uA extra pull-up while off
xphyst2 hyst pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xphswitch sense drive hyst vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only, thick oxide as sense swings below vss

* UNDERVOLTAGE LOCKOUT
* The thick-oxide pull-down has the lower threshold and wins at low supply, while the
* thin-oxide pull-up is four times wider and takes over near 1 V. No bias current is needed.
xpgood good vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ length sets the 1 V release
xngood good vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, under 1 uA at 1.8 V
xcgood good vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, outweighs the well coupling to vdd during a fast ramp
xpdisable disable good vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xndisable disable good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FORCE INPUT
xpforce force_bar force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnforce force_bar force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE LOGIC
* drive = not (disable or (force_bar and sense)), thick oxide on sense because it follows term below vss
xpenable top disable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, in series with the pull-up
xpsense drive sense top vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, to keep sense light
xpforced drive force_bar top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpsense drive
xnsense drive sense middle vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, to keep sense light
xnforced middle force_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, twice xnsense
xndisabled drive disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static hold only

* GATE DRIVER
xppre predrive drive vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ fanout 10 from the logic, PMOS twice NMOS
xnpre predrive drive vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout gate predrive vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=12.3 as=12.3 pd=89.9 ps=89.9 $ fanout 10 from predrive, turn-on in about 1 ns
xnout gate predrive vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.5 as=6.5 pd=47.6 ps=47.6 $ fast turn-off into 2 pF, holds the gate against drain coupling

.ends ndrv
