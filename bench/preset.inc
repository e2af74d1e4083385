* PRESET
* Regulating with ready set. The benches that include this run without uic, so every node not
* held here starts at its DC level with these held: bias and comparator nodes start settled, and
* vfb and the Cz plate follow vout through the divider. vout, vea, the amplifier's first stage
* and the integrator come from pre_vout, pre_vea, pre_first and pre_integrator (bench/presets.inc,
* or a bench's own sources) through switches, because .ic takes no parameter. vdd is not held: it
* is joined to vout by vjoin, and a second held level across that source spoils the operating
* point. The bench reference starts settled at 0.90 V.
.ic v(ref_peak)=1.8
* The ramp starts low, ovp clear and the coil terminals at rest, as the carrier starts from zero.
* Left free, the operating point can park the ramp at its top (no clock, so the latch never
* conducts) or ovp at mid-rail, and with the terminals floating on leakage gmin stepping fails on
* some mismatch samples and leaves every logic node at mid-rail.
.ic v(xdut.saw)=0.45 v(xdut.ovp)=0 v(rfp)=0 v(rfn)=0
.ic v(xdut.xhold.readyq)=1.8 v(xdut.xhold.readyb)=0 v(xdut.xhold.nready)=0 v(xdut.ready)=1.8
.ic v(xdut.xhold.por_ok)=1.8 v(xdut.xhold.rst)=0 v(xdut.xhold.pn)=0
* The switches open at 12 us. The carrier starts from rest and the link takes about 10 us to ring
* up, and released at once the output sagged 44 mV and the loop spent 40 us recovering from it.
* The first stage and the integrator are held too, because at DC they settle 65 mV and 18 mV
* away from their running levels, and released alone they kicked vea by 50 mV (scratch runs of
* the settle deck at tt, 2.85 V and 2 mA).
vpre_ctl pre_ctl 0 pwl(0 1 12u 1 12.001u 0)
spre_vout vout pre_vout pre_ctl 0 sw_preset
spre_vea xdut.vea pre_vea pre_ctl 0 sw_preset
spre_first xdut.xea.first pre_first pre_ctl 0 sw_preset
spre_integrator xdut.xea.integrator pre_integrator pre_ctl 0 sw_preset
.model sw_preset sw vt=0.5 vh=0 ron=1 roff=1e12
