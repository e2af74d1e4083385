.subckt divider top vfb tap_hi tap_lo trim3 trim2 trim1 trim0 vss

* FEEDBACK STRING
* vfb = top/2 at code 8. The segments are sized for 8 mV a code, and a set bit shorts its segment.
xrt top vfb vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm
xrb vfb s8 vss sky130_fd_pr__res_high_po w=0.35 l=187.5 $ 200 kOhm less seven steps
xr8 s8 s4 vss sky130_fd_pr__res_high_po w=0.35 l=13.32 $ 8 steps of 1.78 kOhm
xr4 s4 s2 vss sky130_fd_pr__res_high_po w=0.35 l=6.18 $ 4 steps
xr2 s2 s1 vss sky130_fd_pr__res_high_po w=0.35 l=2.61 $ 2 steps
xr1 s1 vss vss sky130_fd_pr__res_high_po w=0.35 l=0.82 $ 1 step

* TRIM SWITCHES
* Placed at the bottom of the string, so each source sits below 0.12 V and gets the full gate drive.
xm8 s8 trim3 s4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 Ohm, 6% of a step
xm4 s4 trim2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 s2 trim1 s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 s1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* READY AND OVERVOLTAGE STRING
* Kept apart from vfb, which the error amplifier holds at vref through its network.
xrh top tap_hi vss sky130_fd_pr__res_high_po w=0.35 l=505.6 $ tap_hi at 0.495 of top
xrm tap_hi tap_lo vss sky130_fd_pr__res_high_po w=0.35 l=20.1 $ tap_lo at 0.474 of top
xrl tap_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=474.5

.ends divider
