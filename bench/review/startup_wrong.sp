startup_wrong: the startup bench with the level shifters preset to the short
.param code=8
.param load_ma=1
vamp lk_amp 0 {vdrv}

* WRONG STATE
* Both level shifters in the short position at power-up. The PWM latch of the gate-level ctrl
* takes no .ic, and ready, low from 0 V, clears it as it would in the cells.
.ic v(xdut.xgmux1.short_hv)=1 v(xdut.xgmux1.short_b_hv)=0
.ic v(xdut.xgmux2.short_hv)=1 v(xdut.xgmux2.short_b_hv)=0
.include bench/startup.inc
.end
