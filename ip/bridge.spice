.subckt bridge rfp rfn vout gp1 gp2 gn1 gn2 nw1 nw2 vss

* HIGH SIDE
* Each PMOS is two instances of four 150 um fingers. MP1's halves sit either side of MP2 in separate wells.
xmp1 vout gp1 rfp nw1 sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=4 m=2 ad=130.5 as=87 pd=901.74 ps=601.16 $ 6 Ohm at 3 V drive; m=2 because one device stops at 1 mm, 150 um fingers for a short extracted netlist
xmp2 vout gp2 rfn nw2 sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=4 m=2 ad=108.75 as=87 pd=751.45 ps=601.16 $ matched to xmp1, one row of eight fingers in the layout

* LOW SIDE
xmn1 rfp gn1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=8 ad=145 as=181.25 pd=1002.32 ps=1253.9 $ 4 Ohm at 1.8 V drive, 125 um fingers, holds both end strips of the common-centroid row
xmn2 rfn gn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=8 ad=145 as=145 pd=1002.32 ps=1002.32 $ matched to xmn1

* BODY TIES
xmp3 nw1 vout rfp nw1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=2.9 pd=10.29 ps=20.58 $ well to rfp when rfp is highest
xmp4 nw1 rfp vout nw1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=2.9 pd=10.29 ps=20.58 $ well to vout when vout is highest
xmp5 nw2 vout rfn nw2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=2.9 pd=10.29 ps=20.58 $ matched to xmp3
xmp6 nw2 rfn vout nw2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=2.9 pd=10.29 ps=20.58 $ matched to xmp4

.ends bridge
