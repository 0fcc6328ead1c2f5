core: qcore alone on its fixed timing capacitors, biased by the IP's mirror, drains loaded by the buffers
.include $ROOT/benches/stimulus.sp
.include $ROOT/ip/bias_mirror.sp
.include $ROOT/ip/lo_buffer.sp
.csparam core_stop=40e-9

.options noinit

* supplies and reference as in the whole-circuit testbench
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 0.5
vref_sup vdd_ref_pin 0 {vdd}
rref_sup vdd_ref_pin vdd_ref 0.5
xiref iref vdd_ref 0 iref_source
ven en_src 0 {vdd}
ren en_src en 1k
vvg vg_src 0 0.55
rvg vg_src vg 1k

* bias, core and the buffers that load its drains
xbias vdd 0 iref en nbias vcg vfb bias_mirror
xdut vdd 0 en nbias vcg dip din dqp dqn ta tb qa qb qcore
xbuf_i vdd 0 en nbias vfb vg dip din lo_ip lo_in lo_buffer
xbuf_q vdd 0 en nbias vfb vg dqp dqn lo_qp lo_qn lo_buffer
xmix_ip lo_ip 0 mixer_gate
xmix_in lo_in 0 mixer_gate
xmix_qp lo_qp 0 mixer_gate
xmix_qn lo_qn 0 mixer_gate

* The core comes up balanced, so I is kicked on purpose.
ikick 0 ta pwl(0 0 0.5n 0 0.6n 50u 0.9n 50u 1n 0)

.control
optran 0 1 1 0 0 0
op
unset bias_value
set bias_value = "$&v(nbias)"
strcmp missing "$bias_value" ""
if $missing = 0
  echo "Error: the operating point did not converge"
  quit 1
end
tran 10p $&core_stop
write core.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vsup)
.endc
.end
