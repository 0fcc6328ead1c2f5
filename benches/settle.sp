settle: code-change settling, low range 3 to 4 and 7 to 8 on both ranges
.param en_start=1 en_at=1n settle_case=-1
.param lo_level=1 from_code=3 to_code=4
.param change_at=30n edge=100p settle_after=1u
.csparam only_case={settle_case} reference_stop=35e-9 settle_stop={change_at+settle_after}
.include $ROOT/benches/testbench.inc

* code pins step from from_code to to_code with the testbench's pin drive
.param from0={vdd*(from_code-2*floor(from_code/2))} to0={vdd*(to_code-2*floor(to_code/2))}
.param from1={vdd*(floor(from_code/2)-2*floor(from_code/4))} to1={vdd*(floor(to_code/2)-2*floor(to_code/4))}
.param from2={vdd*(floor(from_code/4)-2*floor(from_code/8))} to2={vdd*(floor(to_code/4)-2*floor(to_code/8))}
.param from3={vdd*floor(from_code/8)} to3={vdd*floor(to_code/8)}
vcode0 code0_src 0 pwl(0 {from0} {change_at} {from0} {change_at+edge} {to0})
vcode1 code1_src 0 pwl(0 {from1} {change_at} {from1} {change_at+edge} {to1})
vcode2 code2_src 0 pwl(0 {from2} {change_at} {from2} {change_at+edge} {to2})
vcode3 code3_src 0 pwl(0 {from3} {change_at} {from3} {change_at+edge} {to3})

* The circuit comes up balanced, so I is kicked on purpose.
ikick 0 xdut.ta pwl(0 0 0.5n 0 0.6n 50u 0.9n 50u 1n 0)

.control
* no transient fallback, so a failed operating point stops the deck
optran 0 1 1 0 0 0

set cases = ( 0 1 2 )
if only_case >= 0
  set cases = ( $&only_case )
end
set names = ( lo_3_4 lo_7_8 hi_7_8 )
set written = ""

foreach case $cases
  if $case = 0
    set range = 1
    set from = 3
    set to = 4
  end
  if $case = 1
    set range = 1
    set from = 7
    set to = 8
  end
  if $case = 2
    set range = 0
    set from = 7
    set to = 8
  end
  let index = $case + 1
  set name = $names[$&index]
  set written = "$written $name"

  * the new code from its own operating point, for its settled frequency
  alterparam lo_level = $range
  alterparam from_code = $to
  alterparam to_code = $to
  reset
  op
  unset bias
  set bias = "$&v(xdut.nbias)"
  strcmp missing "$bias" ""
  if $missing = 0
    echo "Error: the operating point at code $to did not converge"
    quit 1
  end
  tran 10p $&reference_stop
  write settle_{$name}_ref.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

  * the old code, then the change
  alterparam from_code = $from
  reset
  op
  unset bias
  set bias = "$&v(xdut.nbias)"
  strcmp missing "$bias" ""
  if $missing = 0
    echo "Error: the operating point at code $from did not converge"
    quit 1
  end
  tran 10p $&settle_stop
  write settle_{$name}.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
end
echo "$written" > settle_cases.txt
.endc
.end
