model_core: qcore with its bias, routes, buffers and banks at band 0, code 0, and the timing capacitance added for the fit
.include $ROOT/benches/stimulus.sp
.include $ROOT/ip/spurquad.sp
.csparam core_stop=40e-9 probe_side_um={probe_side}

.options noinit

* transient step as in the whole-circuit testbench
.csparam time_step={10e-12*(1 + lo_level)}

* supplies and reference as in the whole-circuit testbench
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 0.5
vref_sup vdd_ref_pin 0 {vdd}
rref_sup vdd_ref_pin vdd_ref 0.5
xiref iref vdd_ref 0 iref_source
.nodeset v(xiref.sense)={0.1*iref_scale}
ven en_src 0 {vdd}
ren en_src en 1k
vvg vg_src 0 dc 0.55 ac 1
rvg vg_src vg 1k

* qcore's own supply current gives R_L and I_T
vcore vdd vdd_core 0
xbias vdd 0 iref en nbias vcg vfb bias_mirror
xdut vdd_core 0 en nbias vcg dip din dqp dqn ta tb qa qb qcore
xroutes 0 dip din dqp dqn ta tb qa qb nbias spurquad_routes

* banks at band 0, code 0 of the range that lo_level selects
vlo lo_src 0 {lo_level*vdd}
rlo lo_src lo 1k
rcode0 0 code0 1k
rcode1 0 code1 1k
rcode2 0 code2 1k
rcode3 0 code3 1k
rctrim0 0 ctrim0 1k
rctrim1 0 ctrim1 1k
xbank_i ta tb lo code0 code1 code2 code3 ctrim0 ctrim1 vdd 0 cap_bank
xbank_q qa qb lo code0 code1 code2 code3 ctrim0 ctrim1 vdd 0 cap_bank
xbuf_i vdd 0 en nbias vfb vg dip din lo_ip lo_in lo_buffer
xbuf_q vdd 0 en nbias vfb vg dqp dqn lo_qp lo_qn lo_buffer
xmix_ip lo_ip 0 mixer_gate
xmix_in lo_in 0 mixer_gate
xmix_qp lo_qp 0 mixer_gate
xmix_qn lo_qn 0 mixer_gate

* The core comes up balanced, so I is kicked on purpose.
ikick 0 ta pwl(0 0 0.5n 0 0.6n 50u 0.9n 50u 1n 0)

* A kit cmim on its own, whose capacitance at the run's corner sizes the
* cmim added in the fitted runs.
.param probe_side=20
vprobe probe 0 dc 0 ac 0
xprobe probe 0 cap_cmim w={probe_side*1u} l={probe_side*1u}

* Each port is tied through 1 F to a 0 V source, an AC short that leaves the
* balanced operating point alone. The H sources turn each port's
* short-circuit current into a voltage for .noise.
vforce_ia force_ia 0 dc 0 ac 0
vforce_ib force_ib 0 dc 0 ac 0
vforce_qa force_qa 0 dc 0 ac 0
vforce_qb force_qb 0 dc 0 ac 0
vforce_ip force_ip 0 dc 0 ac 0
vforce_in force_in 0 dc 0 ac 0
vforce_qp force_qp 0 dc 0 ac 0
vforce_qn force_qn 0 dc 0 ac 0
cforce_ia force_ia ta 1
cforce_ib force_ib tb 1
cforce_qa force_qa qa 1
cforce_qb force_qb qb 1
cforce_ip force_ip dip 1
cforce_in force_in din 1
cforce_qp force_qp dqp 1
cforce_qn force_qn dqn 1
hsense_ia sense_ia 0 vforce_ia 1
hsense_ib sense_ib 0 vforce_ib 1
hsense_ip sense_ip 0 vforce_ip 1
hsense_in sense_in 0 vforce_in 1

.control
* no transient fallback, so a failed operating point stops the deck
optran 0 1 1 0 0 0
op
unset bias_value
set bias_value = "$&v(nbias)"
strcmp missing "$bias_value" ""
if $missing = 0
  echo "Error: the operating point did not converge"
  quit 1
end
let supply_current = i(vcore)
echo "name,value" > model_core_op.csv
echo "vdd_core,$&v(vdd_core)" >> model_core_op.csv
echo "i_core,$&supply_current" >> model_core_op.csv
echo "v_dip,$&v(dip)" >> model_core_op.csv
echo "v_din,$&v(din)" >> model_core_op.csv
echo "v_dqp,$&v(dqp)" >> model_core_op.csv
echo "v_dqn,$&v(dqn)" >> model_core_op.csv
echo "v_ta,$&v(ta)" >> model_core_op.csv
echo "v_tb,$&v(tb)" >> model_core_op.csv

* timing-node admittance of each core, differential (0.5 V on a, -0.5 V on b)
* and common (0.5 V on both), as the current the sources drive in
echo "core,mode,freq,real,imag" > model_core_ac.csv
foreach core i q
  foreach freq 250e6 500e6
    alter vforce_{$core}a acmag = 0.5
    alter vforce_{$core}b acmag = 0.5
    alter vforce_{$core}b acphase = 180
    ac lin 1 $freq $freq
    let y = (i(vforce_{$core}b) - i(vforce_{$core}a))/2
    let yr = real(y)
    let yi = imag(y)
    echo "$core,differential,$freq,$&yr,$&yi" >> model_core_ac.csv
    setplot const
    destroy all
  end
  alter vforce_{$core}b acphase = 0
  ac lin 1 250e6 250e6
  let y = -(i(vforce_{$core}a) + i(vforce_{$core}b))
  let yr = real(y)
  let yi = imag(y)
  echo "$core,common,250e6,$&yr,$&yi" >> model_core_ac.csv
  setplot const
  destroy all
  alter vforce_{$core}a acmag = 0
  alter vforce_{$core}b acmag = 0
end

* admittance of each drain alone
foreach drain ip in qp qn
  alter vforce_$drain acmag = 1
  ac lin 1 250e6 250e6
  let y = -i(vforce_$drain)
  let yr = real(y)
  let yi = imag(y)
  echo "$drain,drain,250e6,$&yr,$&yi" >> model_core_ac.csv
  setplot const
  destroy all
  alter vforce_$drain acmag = 0
end

* area capacitance of the lone cmim
echo "name,value" > model_core_cmim.csv
alter vprobe acmag = 1
ac lin 1 250e6 250e6
let c_probe = -imag(i(vprobe))/(2*pi*250e6)
echo "side_um,$&probe_side_um" >> model_core_cmim.csv
echo "capacitance,$&c_probe" >> model_core_cmim.csv
setplot const
destroy all
alter vprobe acmag = 0

* coupling ratio at 300 MHz, ten times the gate high-pass
* core device: gate din driven, drain dip and source ta held
echo "name,value" > model_core_m.csv
alter vforce_in acmag = 1
ac lin 1 300e6 300e6
let core_gm = abs(real(i(vforce_ip)))
echo "core_gm,$&core_gm" >> model_core_m.csv
setplot const
destroy all
alter vforce_in acmag = 0

* coupling device: qa and qb driven, gate gb_qi seen through its cmim
alter vforce_qa acmag = 0.5
alter vforce_qb acmag = 0.5
alter vforce_qb acphase = 180
ac lin 1 300e6 300e6
let coupling_gm = 2*abs(real(i(vforce_ip)))
let divider = real(v(xdut.gb_qi)/v(qb))
echo "coupling_gm,$&coupling_gm" >> model_core_m.csv
echo "divider,$&divider" >> model_core_m.csv
setplot const
destroy all
alter vforce_qa acmag = 0
alter vforce_qb acmag = 0
alter vforce_qb acphase = 0

* short-circuit noise current at the ports of core I, 100 MHz, white
echo "port,density" > model_core_noise.csv
foreach port ia ib ip in
  noise v(sense_$port) vvg lin 2 100e6 200e6
  setplot previous
  let density = onoise_spectrum[0]
  echo "$port,$&density" >> model_core_noise.csv
  setplot const
  destroy all
end

* the period, with the ports let go
foreach port ia ib qa qb ip in qp qn
  alter cforce_$port = 1e-21
end
tran $&time_step $&core_stop
write model_core.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
.end
