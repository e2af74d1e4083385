bridge drop testbench

* COIL
* Norton form of the secondary at resonance: the link current of amplitude 3.3 V (26 mA peak) in
* parallel with the coil and the tank capacitor. The 10 MOhm resistors only give the coil a dc level.
icoil rfn rfp sin(0 26m 6.78meg)
lcoil rfp coil_mid 4.7u
rcoil coil_mid rfn 6.992
ctank rfp rfn 117p
rdc_p rfp 0 10meg
rdc_n rfn 0 10meg

* GATE DRIVE
* PMOS gates follow the opposite terminal through the on-resistance of a gate multiplexer. The NMOS
* gates take 1.8 V pulses with 1 ns edges through 1 kOhm, each high while its own terminal is low.
rgp1 rfn gp1 1k
rgp2 rfp gp2 1k
vgn2 gn2_drive 0 pulse(0 1.8 0 1n 1n 72.7n 147.5n)
vgn1 gn1_drive 0 pulse(0 1.8 73.75n 1n 1n 72.7n 147.5n)
rgn1 gn1_drive gn1 1k
rgn2 gn2_drive gn2 1k

* WELLS
* Each well also biases the pass devices of the opposite gate multiplexer.
cnw1 nw1 0 1p
cnw2 nw2 0 1p

* OUTPUT
* 100 nF preset to 1.8 V, with a load that holds it near 1.75 V at tt.
vsense vout out 0
cout out 0 100n
rload out 0 {rload}
.param rload=180
.ic v(out)=1.8

xdut rfp rfn vout gp1 gp2 gn1 gn2 nw1 nw2 0 bridge

* DROP
* Terminal difference less vout, positive only while the bridge conducts into vout.
bdrop drop 0 v=abs(v(rfp)-v(rfn))-v(vout)
* Split between the conducting PMOS (high terminal less vout) and NMOS (low terminal below ground).
bhigh high_side 0 v=max(v(rfp),v(rfn))-v(vout)
blow low_side 0 v=-min(v(rfp),v(rfn))

.control
set num_threads=1
save v(rfp) v(rfn) v(vout) v(drop) v(high_side) v(low_side) i(vsense)
tran 0.2n 3u 0 0.5n

* Window of the last 1.5 us, ten carrier periods. The drop is read where the current into vout
* rises through 26 mA, in two successive half periods (one of each diagonal).
meas tran at_pos when i(vsense)=26m rise=1 from=1.5u
meas tran at_neg when i(vsense)=26m rise=2 from=1.5u
meas tran drop_pos find v(drop) at=at_pos
meas tran drop_neg find v(drop) at=at_neg
meas tran high_side find v(high_side) at=at_pos
meas tran low_side find v(low_side) at=at_pos
meas tran drop_max max v(drop) from=1.5u to=3u
meas tran peak max i(vsense) from=1.5u to=3u
meas tran vout_mean avg v(vout) from=1.5u to=3u
let drop = max(drop_pos, drop_neg)
let drop_peak = drop_max
let peak_ma = peak*1e3
let vout_v = vout_mean
echo "drop_v = $&drop"
echo "drop_peak_v = $&drop_peak"
let pmos_v = high_side
let nmos_v = low_side
echo "pmos_v = $&pmos_v"
echo "nmos_v = $&nmos_v"
echo "peak_ma = $&peak_ma"
echo "vout_v = $&vout_v"
.endc

.end
