* PRESET
* Regulating at 1.80 V with ready set. Each bench sets vea and the network near its own duty.
.ic v(vout)=1.8 v(vdd)=1.8 v(ref_peak)=1.8 v(ref_src)=0.9 v(vref)=0.9
.ic v(xdut.xhold.readyq)=1.8 v(xdut.xhold.readyb)=0 v(xdut.xhold.nready)=0 v(xdut.ready)=1.8
.ic v(xdut.xhold.por_ok)=1.8 v(xdut.xhold.rst)=0 v(xdut.xhold.pn)=0
.ic v(xdut.vfb)=0.9 v(xdut.xea.plate)=0.9
