* Whole-circuit transient at codes 0, 8 and 15 (code -1), or at the one code
* given, in the serving band. Each deck sets code ahead of this file. ngspice
* keeps the last .param of a name and signoff puts the --at values after the
* deck, so --at code=N wins over the deck's default.
.param en_start=1 en_at=1n
.param code_level0=0 code_level1=0 code_level2=0 code_level3=0
.csparam only_code={code} supply={vdd}

* The serving band, found ahead of this file's control section, which runs on
* it. The search file also holds the kick on I, since the circuit comes up
* balanced.
.include $ROOT/benches/serving_band.inc

* Port forcing for the coupling ratio. Each core port is tied through 1 F to
* an AC source, so the balanced operating point is untouched and every port
* is an AC short. The capacitors are opened before the transients, and are
* open (band_search) in the serving band's search.
.param force_c={band_search > 0.5 ? 1e-21 : 1}
vforce_ta force_ta 0 dc 0 ac 0
vforce_tb force_tb 0 dc 0 ac 0
vforce_qa force_qa 0 dc 0 ac 0
vforce_qb force_qb 0 dc 0 ac 0
vforce_dip force_dip 0 dc 0 ac 0
vforce_din force_din 0 dc 0 ac 0
cforce_ta force_ta xdut.ta {force_c}
cforce_tb force_tb xdut.tb {force_c}
cforce_qa force_qa xdut.qa {force_c}
cforce_qb force_qb xdut.qb {force_c}
cforce_dip force_dip xdut.dip {force_c}
cforce_din force_din xdut.din {force_c}

.control
* no transient fallback, so a failed operating point stops the deck
optran 0 1 1 0 0 0
op
let v_iref = v(iref)
echo "v_iref = $&v_iref"

* coupling ratio at the balanced point, 300 MHz, ten times the gate high-pass
* core device: gate din driven, drain dip and source ta held
alter vforce_din acmag = 1
ac lin 1 300e6 300e6
let core_gm = abs(real(i(vforce_dip)))
set core_gm = "$&core_gm"
setplot const
destroy all

* coupling device: qa and qb driven, gate gb seen through its cmim
alter vforce_din acmag = 0
alter vforce_qa acmag = 0.5
alter vforce_qb acmag = 0.5
alter vforce_qb acphase = 180
ac lin 1 300e6 300e6
let coupling_gm = 2*abs(real(i(vforce_dip)))
let divider = real(v(xdut.xqcore.gb_qi)/v(xdut.qb))
let m_eff = coupling_gm/$core_gm
let m_ratio = m_eff/divider
echo "m_ratio = $&m_ratio"
echo "m_eff = $&m_eff"
setplot const
destroy all
alter vforce_qa acmag = 0
alter vforce_qb acmag = 0
foreach port ta tb qa qb dip din
  alter cforce_$port = 1e-21
end

set codes = ( 0 8 15 )
if only_code >= 0
  set codes = ( $&only_code )
end
echo "$codes" > tran_codes.txt

foreach code $codes
  let level0 = supply*($code - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*floor($code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  tran $&time_step $&tran_stop
  write tran_c{$code}.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vsup)
end
.endc
