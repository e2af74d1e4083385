.subckt bridge rfp rfn vout gp1 gp2 gn1 gn2 nw1 nw2 vss

* HIGH SIDE
xmp1 vout gp1 rfp nw1 sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=30 m=2 ad=90 as=90 pd=630 ps=630 $ 6 Ohm at 3 V drive, half the 0.25 V drop at 26 mA; m=2 because one device stops at 1 mm
xmp2 vout gp2 rfn nw2 sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=30 m=2 ad=90 as=90 pd=630 ps=630 $ matched to xmp1

* LOW SIDE
xmn1 rfp gn1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=150 as=150 pd=1050 ps=1050 $ 4 Ohm at 1.8 V drive
xmn2 rfn gn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=150 as=150 pd=1050 ps=1050 $ matched to xmn1

* BODY TIES
xmp3 nw1 vout rfp nw1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ well to rfp when rfp is highest
xmp4 nw1 rfp vout nw1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ well to vout when vout is highest
xmp5 nw2 vout rfn nw2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matched to xmp3
xmp6 nw2 rfn vout nw2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matched to xmp4

.ends bridge
