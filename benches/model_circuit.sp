model_circuit: whole spurquad in one range's serving band, timing-node admittance at every code, transients at codes 0, 8 and 15
.param en_start=1 en_at=1n
.param code_level0=0 code_level1=0 code_level2=0 code_level3=0
.csparam supply={vdd} circuit_stop=35e-9
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc

* The range comes from the post script as lo_level. The serving band is
* found ahead of this deck's control section and left on the trim pins, and
* the search file holds the kick on I.
.include $ROOT/benches/serving_band.inc

* Core ports tied through 1 F to 0 V sources, as in model_core: the drains
* held so the pairs' feedback is open, the timing nodes driven for their
* admittance. The capacitors are open in the band search's runs and are
* opened again before the transients.
.param force_c={band_search > 0.5 ? 1e-21 : 1}
vforce_ia force_ia 0 dc 0 ac 0
vforce_ib force_ib 0 dc 0 ac 0
vforce_qa force_qa 0 dc 0 ac 0
vforce_qb force_qb 0 dc 0 ac 0
cforce_ia force_ia xdut.ta {force_c}
cforce_ib force_ib xdut.tb {force_c}
cforce_qa force_qa xdut.qa {force_c}
cforce_qb force_qb xdut.qb {force_c}
cforce_ip 0 xdut.dip {force_c}
cforce_in 0 xdut.din {force_c}
cforce_qp 0 xdut.dqp {force_c}
cforce_qn 0 xdut.dqn {force_c}

.control
* no transient fallback, so a failed operating point stops the deck
optran 0 1 1 0 0 0

* timing-node admittance at every code of the band, as in model_core
echo "code,core,mode,freq,real,imag" > model_caps.csv
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = supply*($code - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*floor($code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  op
  unset bias
  set bias = "$&v(xdut.nbias)"
  strcmp missing "$bias" ""
  if $missing = 0
    echo "Error: the operating point at code $code did not converge"
    quit 1
  end
  setplot const
  destroy all

  foreach core i q
    foreach freq 250e6 500e6
      alter vforce_{$core}a acmag = 0.5
      alter vforce_{$core}b acmag = 0.5
      alter vforce_{$core}b acphase = 180
      ac lin 1 $freq $freq
      let y = (i(vforce_{$core}b) - i(vforce_{$core}a))/2
      let yr = real(y)
      let yi = imag(y)
      echo "$code,$core,differential,$freq,$&yr,$&yi" >> model_caps.csv
      setplot const
      destroy all
    end
    alter vforce_{$core}b acphase = 0
    ac lin 1 250e6 250e6
    let y = -(i(vforce_{$core}a) + i(vforce_{$core}b))
    let yr = real(y)
    let yi = imag(y)
    echo "$code,$core,common,250e6,$&yr,$&yi" >> model_caps.csv
    setplot const
    destroy all
    alter vforce_{$core}a acmag = 0
    alter vforce_{$core}b acmag = 0
  end
end

* the transistors at codes 0, 8 and 15, each from its own operating point
foreach port ia ib qa qb ip in qp qn
  alter cforce_$port = 1e-21
end
foreach code 0 8 15
  let level0 = supply*($code - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*floor($code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  tran $&time_step $&circuit_stop
  write model_c{$code}.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
  setplot const
  destroy all
end
.endc
.end
