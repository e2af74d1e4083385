drive: rectifier alone in conduction, 5 mA into 100 nF, for the amplitude search
* vdrv is set by drive.tcl, which also loads the tt models and the blocks

* LINK
.include link.inc
vamp lk_amp 0 {vdrv}

* RECTIFIER
* Controller supply from the bench, both gate multiplexers and NMOS drivers held in conduction.
xbridge rfp rfn vout gp1 gp2 gn1 gn2 nw1 nw2 0 bridge
xgmux1 hold_low rfn gp1 vout nw2 vdd 0 gmux
xgmux2 hold_low rfp gp2 vout nw1 vdd 0 gmux
xndrv1 rfp gn1 hold_low ib5 vdd 0 ndrv
xndrv2 rfn gn2 hold_low ib6 vdd 0 ndrv
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
rib1 ib1 0 100k
rib2 ib2 0 100k
rib3 ib3 0 100k
rib4 ib4 0 100k
vsup sup 0 1.8
rsup sup vdd 10
vrefsrc vref_src 0 0.9
rref vref_src vref 10k
rhold hold_low 0 1k

* LOAD
cout vout 0 100n
iload vout 0 pwl(0 0 100n 5m)
.ic v(vout)={vout_start}

.control
set num_threads=1
tran 2n 60u 0 5n uic
let vsec = v(rfp) - v(rfn)
meas tran peak_pos max vsec from=56u to=60u
meas tran peak_neg min vsec from=56u to=60u
meas tran vout_end avg v(vout) from=58u to=60u
meas tran vout_mid avg v(vout) from=48u to=50u
echo "peak_v = $&peak_pos"
echo "peak_neg_v = $&peak_neg"
echo "vout_v = $&vout_end"
let slope = (vout_end - vout_mid) / 0.01
echo "vout_slope_v_per_ms = $&slope"
.endc
.end
