tune_hi: all 16 codes of the high range in one transient
.param lo_level=0 step_time=150n
.csparam tune_stop=2.4e-6
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/tune.inc
.end
