mc: whole spurquad with device mismatch at one code of the serving band, which each sample finds, high range code 8 unless --at sets lo_level and code
.param lo_level=0 code=8
.csparam tran_stop={20e-9 + 40e-9*lo_level}
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/tran.inc
.end
