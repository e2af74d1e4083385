.subckt gmux sel in out vout well vdd vss

* SELECT INVERTER
xmip selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LEVEL SHIFTER
* short_hv follows the well in the short state, and short_b_hv in conduction.
xmls1 short_b_hv sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=1.45 pd=20.58 ps=10.29 $ overpowers xmlp1 at vdd 1.6 V
xmls2 short_hv selb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=1.45 pd=20.58 ps=10.29 $ matched to xmls1, shares its source strip
xmlp1 short_b_hv short_hv well well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ weak load, well swings to 3.5 V
xmlp2 short_hv short_b_hv well well sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ matched to xmlp1, shares its source strip

* Pulls short_hv low while vdd is absent, so the unpowered state is conduction.
xmlk short_hv well vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA, loses to xmlp2

* PASS GATES
xmtp out short_hv in well sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ tracks the opposite terminal within 2 ns; outer fingers of the xmtp xmop xmop xmtp row
xmtn out short_b_hv in vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ passes the low part of the swing
xmop out short_b_hv vout well sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate to vout in the short state; inner fingers, matched to xmtp

.ends gmux
