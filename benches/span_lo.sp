span_lo: codes 0 and 15 of the four bands of the low range, each from its own operating point
.param lo_level=1
.csparam target_low=0.45e9 target_high=0.55e9
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/tune.inc
.param edges_only=1
.end
