* Whole spurquad in its receiver setting: supply, reference, pins and mixer loads
.include $ROOT/ip/spurquad.sp
.include $ROOT/benches/stimulus.sp

.options noinit

* Transient step, 10 ps on the high range and 20 ps on the low range, so 65
* steps a cycle or more on either. The period's error grows with the square
* of the step, and this holds both ranges to about 0.1%.
.csparam time_step={10e-12*(1 + lo_level)}

* supply with its package and grid resistance
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 0.5

* The reference generator has a supply of its own, so that vsup carries the
* IP's current alone. It needs a series resistance too. From an ideal source
* the startup transients stop a nanosecond after enable with a timestep too
* small on the source's branch.
vref_sup vdd_ref_pin 0 {vdd}
rref_sup vdd_ref_pin vdd_ref 0.5
xiref iref vdd_ref 0 iref_source

* At ss_cold the operating point of the high range's band 1, code 0 fails
* gmin and source stepping when the reference loop finds its own way, so its
* sense node is led in at the loop's target voltage.
.nodeset v(xiref.sense)={0.1*iref_scale}

* static pins through 1 kohm, 100 ps edges; band 0 unless a deck sets the trim
.param trim_level0=0 trim_level1=0
ven en_src 0 pwl(0 {en_start*vdd} {en_at} {en_start*vdd} {en_at+100p} {vdd})
ren en_src en 1k
vlo lo_src 0 {lo_level*vdd}
rlo lo_src lo 1k
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
rctrim0 ctrim0_src ctrim0 1k
rctrim1 ctrim1_src ctrim1 1k
vvg vg_src 0 dc 0.55 ac 1
rvg vg_src vg 1k

xdut vdd 0 iref en lo code0 code1 code2 code3 ctrim0 ctrim1 vg lo_ip lo_in lo_qp lo_qn spurquad

* mixer switch gates
xmix_ip lo_ip 0 mixer_gate
xmix_in lo_in 0 mixer_gate
xmix_qp lo_qp 0 mixer_gate
xmix_qn lo_qn 0 mixer_gate
