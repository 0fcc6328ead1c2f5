tran_hi: whole spurquad on the high range, codes 0, 8 and 15 of the serving band
.param lo_level=0 code=-1
.csparam tran_stop=30e-9
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/tran.inc
.end
