tune_lo: all 16 codes of the low range in one transient
.param lo_level=1 step_time=45n
.csparam tune_stop=720e-9
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/tune.inc
.end
