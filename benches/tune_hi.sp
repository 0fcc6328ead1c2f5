tune_hi: the 16 codes of the high range, each from its own operating point
.param lo_level=0
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/tune.inc
.end
