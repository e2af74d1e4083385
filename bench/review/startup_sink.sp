startup_sink: from 0 V, a constant 5 mA sink that pgood switches on, 100 us
.param code=8
.param load_ohm=0
.param sink_ma=5
.param sink_gated=1
.include bench/review/startup_heavy.inc
.end
