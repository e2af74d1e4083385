startup: from 0 V, amplitude 2.4 V, 1 mA, 70 us
.param code=8
.include bench/startup.inc
.end
