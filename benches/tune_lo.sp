tune_lo: the 16 codes of the low range, each from its own operating point
.param lo_level=1
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/tune.inc
.end
