tune_lo: all 16 codes of the low range in one transient
.param lo_level=1 step_time=60n
.csparam tune_stop=960e-9
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/tune.inc
.end
