spurquad post test case: the tests run this deck and read the raw files it writes
* Differential I and Q sines at 0.97 GHz, Q lagging I by 88 degrees, I 600 mVpp
* and Q 560 mVpp differential, vsup delivering 1 mA at 1.2 V. Writes tran_c8.raw
* (binary, 24 ns) and quad_short_ascii.raw (ascii, 3 ns).

vsup vdd 0 dc 1.2
rload vdd 0 1.2k

vip lo_ip 0 sin(0.6 0.15 0.97g 0 0 0)
vin lo_in 0 sin(0.6 0.15 0.97g 0 0 180)
vqp lo_qp 0 sin(0.6 0.14 0.97g 0 0 -88)
vqn lo_qn 0 sin(0.6 0.14 0.97g 0 0 92)
rip lo_ip 0 10k
rin lo_in 0 10k
rqp lo_qp 0 10k
rqn lo_qn 0 10k

.control
set num_threads=1
tran 20p 24n
write tran_c8.raw time v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vsup)
tran 20p 3n
set filetype=ascii
write quad_short_ascii.raw time v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vsup)
.endc
.end
