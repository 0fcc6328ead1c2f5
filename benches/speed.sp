speed: whole spurquad at code 0 with kit cmim added at the drains, across the timing nodes or from them to ground
.param lo_level=0 code=0
.param drain_side=0.01u float_side=0.01u ground_side=0.01u
.csparam tran_stop={60e-9 + 30e-9*lo_level}
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
.include $ROOT/benches/tran.inc

* A side of 0.01 um is 0.002 fF, the run without the capacitor.
* each drain to ground, bottom plate grounded
xadd_dip xdut.dip 0 cap_cmim w={drain_side} l={drain_side}
xadd_din xdut.din 0 cap_cmim w={drain_side} l={drain_side}
xadd_dqp xdut.dqp 0 cap_cmim w={drain_side} l={drain_side}
xadd_dqn xdut.dqn 0 cap_cmim w={drain_side} l={drain_side}

* across each core's timing nodes
xadd_i xdut.ta xdut.tb cap_cmim w={float_side} l={float_side}
xadd_q xdut.qa xdut.qb cap_cmim w={float_side} l={float_side}

* each timing node to ground
xadd_ta xdut.ta 0 cap_cmim w={ground_side} l={ground_side}
xadd_tb xdut.tb 0 cap_cmim w={ground_side} l={ground_side}
xadd_qa xdut.qa 0 cap_cmim w={ground_side} l={ground_side}
xadd_qb xdut.qb 0 cap_cmim w={ground_side} l={ground_side}
.end
