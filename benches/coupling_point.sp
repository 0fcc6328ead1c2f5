coupling_point: whole spurquad on the high range at code 8, with a cmim across core Q's timing nodes
.param lo_level=0 code=8
.param mismatch_side=1.8u
.csparam tran_stop=60e-9
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/tran.inc

* About 5 fF on core Q alone (1.5 fF/um2 and 0.04 fF/um of edge), near 1% of
* C_d at code 8. The run without it sets mismatch_side=0.01u, 0.002 fF.
xmismatch xdut.qa xdut.qb cap_cmim w={mismatch_side} l={mismatch_side}

* signoff sets coupling_w after the deck, where it overrides the one in
* qcore_params.sp, but only passes it to a deck that names it.
.csparam coupling_width={coupling_w}
.end
