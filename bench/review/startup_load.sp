startup_load: from 0 V into 360 Ohm, 100 us
.param code=8
.param load_ohm=360
.param sink_ma=0
.param sink_gated=1
.include bench/review/startup_heavy.inc
.end
