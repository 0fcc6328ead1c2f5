* Whole-circuit transient at codes 0, 8 and 15 (code -1), or at the one code
* given. Each deck sets code ahead of this file. ngspice keeps the last .param
* of a name and signoff puts the --at values after the deck, so --at code=N
* wins over the deck's default.
.param en_start=1 en_at=1n
.param code_level0=0 code_level1=0 code_level2=0 code_level3=0
.csparam only_code={code} supply={vdd}

* The circuit comes up balanced, so I is kicked on purpose.
ikick 0 xdut.ta pwl(0 0 0.5n 0 0.6n 50u 0.9n 50u 1n 0)

.control
* no transient fallback, so a failed operating point stops the deck
optran 0 1 1 0 0 0
op
let m_ratio = @n.xdut.xcpl_iq.xma.nsg13_lv_nmos[gm] / @n.xdut.xcore_i.xma.nsg13_lv_nmos[gm]
echo "m_ratio = $&m_ratio"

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
  tran 10p $&tran_stop
  write tran_c{$code}.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vsup)
end
.endc
