* All 16 codes stepped in one transient, one code each step_time. A bank unit
* that turns on waits for its weak pull-down to drain its inner nodes, which
* takes more than 100 ns at ss_cold, so each step waits 135 ns before it is
* measured.
.param en_start=1 en_at=1n

* code bits as a binary count, 100 ps edges at the step boundaries
.param edge=100p
vcode0 code0_src 0 pulse(0 {vdd} {step_time} {edge} {edge} {step_time-edge} {2*step_time})
vcode1 code1_src 0 pulse(0 {vdd} {2*step_time} {edge} {edge} {2*step_time-edge} {4*step_time})
vcode2 code2_src 0 pulse(0 {vdd} {4*step_time} {edge} {edge} {4*step_time-edge} {8*step_time})
vcode3 code3_src 0 pulse(0 {vdd} {8*step_time} {edge} {edge} {8*step_time-edge} {16*step_time})

ikick 0 xdut.ta pwl(0 0 0.5n 0 0.6n 50u 0.9n 50u 1n 0)

.control
tran 20p $&tune_stop
write tune.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
