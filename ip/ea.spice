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
xrz1 vea rz1 vss sky130_fd_pr__res_high_po w=1 l=191 $ Rz 250k in four segments
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po w=1 l=191
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po w=1 l=191
xrz4 rz3 integrator vss sky130_fd_pr__res_high_po w=1 l=191
xcz1 integrator plate sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ Cz 80 pF in four plates
xcz2 integrator plate sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcz3 integrator plate sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcz4 integrator plate sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcp vea vfb sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ Cp 4 pF

* INTEGRATOR BOOST
* The voltage across Rz is 1.25 times the output error, whatever the trim code. Beyond about
* 25 mV across Rz (20 mV of output) a dead-zone transconductor adds up to about 0.4 uA across
* Cz, in at one plate and out at the other, so the integral catches up faster while the
* proportional path is left alone. Inside the dead zone it carries nothing, so the
* small-signal loop is unchanged. It is off while ready is low.
xmbn pboost ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of ibias into the pmos unit
xmbp pboost pboost vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, about 0.35 uA
xmben pboost ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every unit off until ready
* The PWM ripple on vea is filtered off the pair's input. Rectified by the dead zone it
* would otherwise leave a net current across Cz and shift the output by 10 to 15 mV.
xrbf vea vea_slow vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kOhm
xcbf vea_slow vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ 4 pF, 2 us against 1 MHz ripple
xmbt btail pboost vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=23.2 ps=23.2 $ nine units, 3 uA tail
xmba sdown vea_slow btail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ deep weak inversion, tanh of vea - integrator
xmbb sup integrator btail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ matched to xmba
xmbda sdown sdown vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbdb sup sup vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each side is compared with 5/9 of the tail, drawn from the same unit so that the ratio holds.
xmbua xdown sdown vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbub xup sup vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbta xdown pboost vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=14.1 ps=14.1 $ five units, 5/9 of the tail
xmbtb xup pboost vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=14.1 ps=14.1 $ five units, 5/9 of the tail
xmbxa xdown xdown vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the excess only
xmbxb xup xup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Up: into the integrator side, out of the plate side. Down: the reverse. One unit in series
* with each output caps the boost near 0.4 uA. Uncapped, the integrator outran the output after
* a 0.5 to 5 mA step at 2.4 V and the recovery overshot.
xmblu1 lup pboost vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, the cap
xmbou integrator xup lup vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x excess
xmblu2 lcu pboost vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, the cap
xmbcu kup xup lcu vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbku kup kup vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbsu plate kup vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbld1 ldown pboost vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, the cap
xmbod plate xdown ldown vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x excess
xmbld2 lcd pboost vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, the cap
xmbcd kdown xdown lcd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbkd kdown kdown vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbsd integrator kdown vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATOR CLAMP
* While ready is low Cz is held between a stiff vdd/2 and the preset level, which is the state
* it must have at release. Left on vfb, the 80 pF would lag the ramping output by 8 us and
* release the loop with a large false error. The string draws 45 uA during start-up only.
xmhalf halftop ready vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off once ready
xrhalf1 halftop half vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kOhm, 0.8 us against Cz
xrhalf2 half low vss sky130_fd_pr__res_high_po w=0.35 l=7.56 $ 8.7 kOhm
xrhalf3 low vss vss sky130_fd_pr__res_high_po w=0.35 l=10.48 $ 11.3 kOhm, low = 0.283 vdd = the preset
xmczn plate ready vfb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with Rz 250k
xmczp plate hold vfb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmchn plate hold half vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmchp plate ready half vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcln integrator hold low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclp integrator ready low vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* READY INVERTER
xmholdn hold ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmholdp hold ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT SELECT
xmfbn vfb ready minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, gate load only
xmfbp vfb hold minus vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtapn tap hold minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtapp tap ready minus vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRESET DIVIDER
* While ready is low the amplifier servos a tap 0.288 of the way from vea to vdd onto vref,
* so vea settles at (vref - 0.288 vdd) / 0.712, 0.52 V at release (vdd 1.84 V). The pair
* never has to work at a 0.52 V common mode this way. The level sits between the needs of
* the corners at 1 mA (0.43 V at ff_hot to 0.56 V at ss_cold), and the integrator boost
* takes out the rest after release.
xmdivider top ready vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider off once ready
xrtop top tap vss sky130_fd_pr__res_high_po w=1 l=875 $ 285k
xrbottom tap vea vss sky130_fd_pr__res_high_po w=1 l=354 $ 115k
xcspeedup vea tap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, cancels the tap pole against the input gate

.ends ea
