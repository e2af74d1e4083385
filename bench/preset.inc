* PRESET
* Regulating with ready set. The benches that include this run without uic, so every node not
* held here starts at its DC level with these held: bias, amplifier and comparator nodes start
* settled, vfb and the Cz plate follow vout through the divider, and the integrator follows vea
* through Rz. vout and vea come from pre_vout and pre_vea (bench/presets.inc, or a bench's own
* sources) through switches that open in the first nanosecond, because .ic takes no parameter.
* vdd is not held: it is joined to vout by vjoin, and a second held level across that source
* spoils the operating point. The bench reference starts settled at 0.90 V.
.ic v(ref_peak)=1.8
* The ramp starts low, ovp clear and the coil terminals at rest, as the carrier starts from zero.
* Left free, the operating point can park the ramp at its top (no clock, so the latch never
* conducts) or ovp at mid-rail, and with the terminals floating on leakage gmin stepping fails on
* some mismatch samples and leaves every logic node at mid-rail.
.ic v(xdut.saw)=0.45 v(xdut.ovp)=0 v(rfp)=0 v(rfn)=0
.ic v(xdut.xhold.readyq)=1.8 v(xdut.xhold.readyb)=0 v(xdut.xhold.nready)=0 v(xdut.ready)=1.8
.ic v(xdut.xhold.por_ok)=1.8 v(xdut.xhold.rst)=0 v(xdut.xhold.pn)=0
vpre_ctl pre_ctl 0 pwl(0 1 1n 0)
spre_vout vout pre_vout pre_ctl 0 sw_preset
spre_vea xdut.vea pre_vea pre_ctl 0 sw_preset
.model sw_preset sw vt=0.5 vh=0 ron=1 roff=1e12
