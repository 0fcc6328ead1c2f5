spurquad post test case: the tests run this deck and read the raw files it writes
* Differential I and Q square waves at 0.5 GHz through 30 ps RC, Q lagging I by
* 90 degrees and 20 ps more (3.6 degrees), I 600 mVpp and Q 540 mVpp differential,
* vsup delivering 1.5 mA on average at 1.2 V. Writes tran_c15.raw (binary, 26 ns).

vsup vdd 0 dc 1.2
rload vdd 0 1.2k
iload vdd 0 pulse(0 1m 0 50p 50p 950p 2n)

vip sip 0 pulse(0.45 0.75 0 50p 50p 950p 2n)
vin sin 0 pulse(0.75 0.45 0 50p 50p 950p 2n)
vqp sqp 0 pulse(0.465 0.735 520p 50p 50p 950p 2n)
vqn sqn 0 pulse(0.735 0.465 520p 50p 50p 950p 2n)
rip sip lo_ip 1k
rin sin lo_in 1k
rqp sqp lo_qp 1k
rqn sqn lo_qn 1k
cip lo_ip 0 30f
cin lo_in 0 30f
cqp lo_qp 0 30f
cqn lo_qn 0 30f

.control
set num_threads=1
tran 20p 26n
write tran_c15.raw time v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vsup)
.endc
.end
