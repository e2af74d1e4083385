startup_wrong: the startup bench with the level shifters and the PWM latch preset to the short
.param code=8
.param load_ma=1
vamp lk_amp 0 {vdrv}

* WRONG STATE
* Both level shifters in the short position and the PWM latch set at power-up.
.ic v(xdut.xgmux1.short_hv)=1 v(xdut.xgmux1.short_b_hv)=0
.ic v(xdut.xgmux2.short_hv)=1 v(xdut.xgmux2.short_b_hv)=0
* The latch is the slave stage of the dfbbn_1 that holds the short (a_1415_315# follows Q).
.ic v(xdut.xctrl.q)=1
.ic v(xdut.xctrl.xlogic.xstopped__dffsr_npn.a_1415_315#)=1 v(xdut.xctrl.xlogic.xstopped__dffsr_npn.a_1256_413#)=0
.include bench/startup.inc
.end
