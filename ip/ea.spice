.subckt ea vref vfb vea ready ibias vdd vss

* BIAS
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA reference diode
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2x unit, 4 uA tail
xmsink vea ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 4x unit, 8 uA output sink

* INPUT PAIR
xmminus mirror minus tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 40 um2 for offset, weak inversion
xmplus first vref tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 40 um2 for offset, weak inversion

* LOAD MIRROR
xmload mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2, dominant offset term
xmout first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches diode side

* OUTPUT STAGE
xmdrive vea first vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 4x load, 8 uA, no systematic offset

* MILLER COMPENSATION
* Rc is held near 1/gm of the driver. A larger value puts a pole with the driver gate
* capacitance close to the unity-gain frequency and the amplifier rings.
xrc first zero vss sky130_fd_pr__res_high_po w=1 l=60 $ 20k
xcc zero vea sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF

* LOOP NETWORK
xrz1 vea rz1 vss sky130_fd_pr__res_high_po w=1 l=287 $ Rz 375k in four segments
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po w=1 l=287
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po w=1 l=287
xrz4 rz3 integrator vss sky130_fd_pr__res_high_po w=1 l=287
xcz1 integrator plate sky130_fd_pr__cap_mim_m3_1 w=115.3 l=115.3 $ Cz 53 pF in two plates, zero near 8 kHz
xcz2 integrator plate sky130_fd_pr__cap_mim_m3_1 w=115.3 l=115.3
xcp vea vfb sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ Cp 3 pF, pole near 140 kHz

* INTEGRATOR CLAMP
* While ready is low Cz is held between a stiff vdd/2 and the preset level, which is the state
* it must have at release. Left on vfb, the 53 pF would lag the ramping output by 5 us and
* release the loop with a large false error. The strings and the replica draw about 130 uA
* during start-up only.
xmhalf halftop ready vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off once ready
xrhalf1 halftop half vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kOhm, 0.5 us against Cz
xrhalf2 half vss vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kOhm, unloaded, so half is vdd/2
xmmid midtop ready vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off once ready
xrmid1 midtop mid vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kOhm
xrmid2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=14 $ 15 kOhm, mid near 0.35 vdd under load
* low = (floor + mid) / 2. Where the clock runs near 1 MHz the integrator's need moves about half
* as far as the ramp's floor over process and temperature, and low sits about 35 mV under it,
* because Cz lags its clamp while vdd ramps and gains about 17 mV at release. Far from 1 MHz (ss at
* 85 C, ff at -20 and 27 C) the need falls and the integrator leaves the clamp 70 to 100 mV over
* it, so start-up there misses 40 us (signoff/pending, startup_time_hot and startup_time_cold).
xrlow1 floor low vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kOhm
xrlow2 mid low vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kOhm
xmczn plate ready vfb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with Rz 375k
xmczp plate hold vfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmchn plate hold half vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmchp plate ready half vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcln integrator hold low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclp integrator ready low vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RAMP FLOOR REPLICA
* The saw's floor is the sink xnfl at 2.5 uA with its gate 0.2 V above its drain. This is the
* same device at the same current density, 16 times wider, with the same resistor ratio for the
* shift, so floor follows the ramp's floor over corners without loading the ramp.
xmrbn rbn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA from the reference diode
xmrbs pbr hold rbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once ready
xmrbp pbr pbr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit
xmrboff pbr hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmri1 floor pbr vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 28 uA, 32 uA less the share from low
xmri2 fgate pbr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA, 16 times the saw's shift current
xrshift fgate floor vss sky130_fd_pr__res_high_po w=0.35 l=24.06 $ 25 kOhm, 0.2 V, 1/16 of the saw's 400 kOhm
xmrn floor fgate vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ 16 times xnfl

* READY INVERTER
xmholdn hold ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdp hold ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT SELECT
xmfbn vfb ready minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, gate load only
xmfbp vfb hold minus vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtapn tap hold minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtapp tap ready minus vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRESET DIVIDER
* While ready is low the amplifier servos a tap 2/7 of the way from vea to vdd onto vref,
* so vea settles at (vref - 2/7 vdd) / (5/7), 0.54 V at 1.8 V. The pair never has to
* work at a 0.54 V common mode this way.
xmdivider top ready vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider off once ready
xrtop top tap vss sky130_fd_pr__res_high_po w=1 l=877.7 $ 286k, 5 of 7 parts
xrbottom tap vea vss sky130_fd_pr__res_high_po w=1 l=351.1 $ 114k, 2 of 7 parts
xcspeedup vea tap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, cancels the tap pole against the input gate

.ends ea
