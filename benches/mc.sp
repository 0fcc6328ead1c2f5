mc: whole spurquad with device mismatch, high range, code 8
.param lo_level=0 en_start=1 en_at=1n
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
* code 8
.param code_level0=0 code_level1=0 code_level2=0 code_level3={vdd}

ikick 0 xdut.ta pwl(0 0 0.5n 0 0.6n 50u 0.9n 50u 1n 0)

.control
tran 10p 60n
write tran_c8.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vsup)
.endc
.end
