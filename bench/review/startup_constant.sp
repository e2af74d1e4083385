startup_constant: from 0 V into a constant sink that is on from the start and ignores pgood, 100 us
.param code=8
.param load_ohm=0
.param sink_ma=5
.param sink_gated=0
.include bench/review/startup_heavy.inc
.end
