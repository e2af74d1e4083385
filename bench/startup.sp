startup: from 0 V, amplitude 2.4 V, 1 mA, 70 us
.param code=8
.param load_ma=1
vamp lk_amp 0 {vdrv}
.include bench/startup.inc
.end
