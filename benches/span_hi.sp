span_hi: codes 0 and 15 of the four bands of the high range, each from its own operating point
.param lo_level=0
.csparam target_low=0.9e9 target_high=1.1e9
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/tune.inc
.param edges_only=1
.end
