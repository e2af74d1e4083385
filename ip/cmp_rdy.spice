.subckt cmp_rdy inp inn out ibias vdd vss

* BIAS
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA reference diode
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 uA tail

* INPUT STAGE
* NMOS pair, because both inputs sit near 0.9 V and the thin-oxide NMOS has the lowest
* threshold mismatch of the kit (a third of the low-threshold PMOS of cmp).
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=4 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ 120 um2, weak inversion
xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=4 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ matched to xm1

* LOAD MIRROR
* Each side is two devices in series. The mirror's share of the offset falls with its length,
* and its width sets the gate voltage that it needs. Two 4/10 devices needed 1.24 V at ss and
* 85 C, which starved the pair below vdd 1.6 V while vref still tracked, and the output read
* high. Two 6/7 devices keep the trip within 1 mV of vref from vdd 1.3 V at every corner and
* crossing.
* No single device is longer than 10 um, because a 20 um PMOS stopped the model at ss_cold.
xm3a d1s d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3b d1 d1 d1s vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4a d2s d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xm3a
xm4b d2 d1 d2s vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xm3b

* GAIN STAGE
xm5 d5 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 2 uA at the mirror's gate voltage, no systematic offset
xm6 d5 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA load

* OUTPUT
xm7 out d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 out d5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends cmp_rdy
