startup_mismatch: from 0 V, amplitude 3.3 V, 2 mA, code 3, 100 us
.param code=3
.param load_ma=2

* The drive is held at 3.3 V whatever amp the corner sets.
vamp lk_amp 0 {drive_3p30}
.include bench/startup.inc
.end
