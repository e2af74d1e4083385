.subckt hold cmpo tap_hi tap_lo tap ready ovp vdd vss

* POWER-ON DETECTOR
* xmdet trips at a gate voltage near 0.87 V, close to its zero-temperature-coefficient point
* for the current of xrload, so the threshold follows mostly the process corner. The divider
* is of equal units, and xmhys shorts its top 3.5 units once pn falls, which raises pa from
* 0.58 to 0.82 vdd and gives the falling threshold.
xrd1 vdd div1 vss sky130_fd_pr__res_high_po w=0.35 l=300 $ units of 280 kOhm
xrd2 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd3 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd4a div3 hys vss sky130_fd_pr__res_high_po w=0.35 l=150
xrd4b hys div4 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrd5 div4 pa vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd6 pa div6 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd7 div6 div7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd8 div7 div8 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd9 div8 div9 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd10 div9 div10 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd11 div10 div11 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd12 div11 vss vss sky130_fd_pr__res_high_po w=0.35 l=300
xmhys hys pn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ not minimum length, its leakage at ff_hot pulled the rising threshold down 170 mV
xmdet pn pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, about 0.3 V overdrive at the trip
xrload vdd pn vss sky130_fd_pr__res_high_po w=0.35 l=2400 $ 2.2 Mohm, 0.3 uA at the trip
xcld pn vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ pn starts at vdd on a fast ramp
xmp1p por_ok pn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1n por_ok pn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2p rst por_ok vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2n rst por_ok vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COMPARATOR BUFFER
xmb1p cb cmpo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1n cb cmpo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2p set cb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2n set cb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* READY LATCH
* Reset-dominant NOR latch, cleared only by the power-on detector.
xml1a ready_n1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1b readyq readyb ready_n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1c readyq rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xml1d readyq readyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xml2a readyb_n1 set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2b readyb readyq readyb_n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2c readyb set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xml2d readyb readyq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The capacitors tie the latch to its last state within a simulator step and make it power
* up cleared. Without them a 10 ns step at tt flipped it with both inputs low.
xclq readyq vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, powers up low
xclqb readyb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, powers up high

* OUTPUT BUFFERS
xmo1p nready readyq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1n nready readyq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo2p ready nready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ctrl and ea
xmo2n ready nready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OVERVOLTAGE
* ovp = ready and the comparator, once the tap has moved to tap_lo. The comparator still reads
* tap_hi for up to 0.2 us after ready rises, so ovp_on follows ready about 0.5 us late, and
* ovp does not pulse as ready sets. ready itself still clears ovp at once.
xrovp ready ovp_rc vss sky130_fd_pr__res_high_po w=0.35 l=480 $ 480 kOhm
xcovp ovp_rc vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, 0.6 us
xmvd1p ovp_on_n ovp_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmvd1n ovp_on_n ovp_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmvd2p ovp_on ovp_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmvd2n ovp_on ovp_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmv1a ovp_n set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmv1b ovp_n ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmv1e ovp_n ovp_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmv1c ovp_n set ovp_s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xmv1d ovp_s ready ovp_t vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmv1f ovp_t ovp_on vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmv2p ovp ovp_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmv2n ovp ovp_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAP SELECT
* tap_hi (0.495) until ready, tap_lo (0.474) after it.
xmth tap nready tap_hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmthp tap ready tap_hi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtl tap ready tap_lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtlp tap nready tap_lo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hold
