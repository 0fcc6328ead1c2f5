tune_hi: all 16 codes of the high range in one transient
.param lo_level=0 step_time=30n
.csparam tune_stop=480e-9
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/tune.inc
.end
