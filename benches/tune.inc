* Every code from its own operating point. The code pins are static in use,
* so the slow drain of a bank unit's inner bus after a code change is left to
* the settle record.
.param en_start=1 en_at=1n
.param code_level0=0 code_level1=0 code_level2=0 code_level3=0
.csparam supply={vdd}

* The circuit comes up balanced, so I is kicked on purpose.
ikick 0 xdut.ta pwl(0 0 0.5n 0 0.6n 50u 0.9n 50u 1n 0)

.control
* no transient fallback, so a failed operating point stops the deck
optran 0 1 1 0 0 0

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

  tran 10p $&tune_stop
  write tune_c{$code}.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
end
.endc
