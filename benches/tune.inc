* Every band and code from its own operating point. The code pins are static in use,
* so the slow drain of a bank unit's inner bus after a code change is left to
* the settle record.
.param en_start=1 en_at=1n
.param code_level0=0 code_level1=0 code_level2=0 code_level3=0

* the post script takes the same settling time and count of cycles
.param tune_settle=4n tune_cycles=4 seed_stop=15n
.csparam supply={vdd} settle={tune_settle} cycles={tune_cycles} seed_stop={seed_stop}

* A deck that sets edges_only to 1 runs codes 0 and 15 of every band alone.
.param edges_only=0
.csparam only_edges={edges_only}

* The circuit comes up balanced, so I is kicked on purpose.
ikick 0 xdut.ta pwl(0 0 0.5n 0 0.6n 50u 0.9n 50u 1n 0)

* Seeded start. Once the cores oscillate, the timing nodes' mean rises by
* about 40 mV, which steps the coupling gates through their cmim, and the
* gates and vcg then take about 20 ns to recover, moving the period by 0.1%.
* Every code starts with vcg at its operating point and each gate below it by
* the step that its divider will pass, measured once in a seeding run.
.param seed_ga_iq={vdd-0.2} seed_gb_iq={vdd-0.2} seed_ga_qi={vdd-0.2} seed_gb_qi={vdd-0.2} seed_vcg={vdd-0.2}
.ic v(xdut.xqcore.ga_iq)={seed_ga_iq} v(xdut.xqcore.gb_iq)={seed_gb_iq}
.ic v(xdut.xqcore.ga_qi)={seed_ga_qi} v(xdut.xqcore.gb_qi)={seed_gb_qi}
.ic v(xdut.vcg)={seed_vcg}

.control
* no transient fallback, so a failed operating point stops the deck
optran 0 1 1 0 0 0

* operating point at code 0, which .ic leaves alone
op
set vcg_op = "$&v(xdut.vcg)"
set timing_op = "$&v(xdut.ta)"

* seeding run at code 0, measured over its last 8 ns
tran $&time_step $&seed_stop
let i_diff = v(lo_ip)-v(lo_in)
let window_start = seed_stop-8e-9
meas tran edge_first when i_diff=0 rise=1 td=$&window_start > /dev/null
meas tran edge_last when i_diff=0 rise=3 td=$&window_start > /dev/null
let period = (edge_last-edge_first)/2
let from = edge_first
let to = edge_last
foreach pair ta:ga_iq tb:gb_iq qa:ga_qi qb:gb_qi
  strslice timing $pair 0 2
  strslice gate $pair 3 5
  let timing_wave = v(xdut.$timing)
  let gate_wave = v(xdut.xqcore.$gate)
  meas tran timing_mean avg timing_wave from=$&from to=$&to > /dev/null
  meas tran timing_pp pp timing_wave from=$&from to=$&to > /dev/null
  meas tran gate_pp pp gate_wave from=$&from to=$&to > /dev/null
  let seed = $vcg_op - gate_pp / timing_pp * (timing_mean - $timing_op)
  alterparam seed_$gate = $&seed
end
alterparam seed_vcg = $vcg_op
set estimate = "$&period"
reset

* Codes 0 and 15 of every band first. A band whose span reaches into the
* target band then runs its other 14 codes, and every band does where none
* reaches into it, so each step figure has all its codes.
setplot const
let band_top = vector(4)
let band_bottom = vector(4)
let band_period = vector(4)
foreach band 0 1 2 3
  foreach code 0 15
    let factor = 1
    if $code = 15
      let factor = 1.6
    end
    let planned = factor * $estimate
    set planned = "$&planned"
    let stop = settle + 1.2 * (cycles + 1) * $planned
    set run_stop = "$&stop"
    echo "$band $code $run_stop" >> tune_stops.txt
    let level0 = supply*($band - 2*floor($band/2))
    let level1 = supply*floor($band/2)
    alter vctrim0 dc = $&level0
    alter vctrim1 dc = $&level1
    let level0 = supply*($code - 2*floor($code/2))
    let level1 = supply*(floor($code/2) - 2*floor($code/4))
    let level2 = supply*(floor($code/4) - 2*floor($code/8))
    let level3 = supply*floor($code/8)
    alter vcode0 dc = $&level0
    alter vcode1 dc = $&level1
    alter vcode2 dc = $&level2
    alter vcode3 dc = $&level3
    destroy all
    tran $&time_step $run_stop
    write tune_b{$band}_c{$code}.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
    let i_diff = v(lo_ip)-v(lo_in)
    let window_start = $run_stop - 3 * $planned
    meas tran edge_first when i_diff=0 rise=1 td=$&window_start > /dev/null
    meas tran edge_last when i_diff=0 rise=2 td=$&window_start > /dev/null
    let period = edge_last-edge_first
    set estimate = "$&period"
    if $code = 0
      let band_top[$band] = 1/period
      let band_period[$band] = period
    else
      let band_bottom[$band] = 1/period
    end
  end
end

setplot const
let band_full = (band_top ge target_low) * (band_bottom le target_high)
let reaching = vecmax(band_full)
if reaching = 0
  let band_full = band_full + 1
end
if only_edges > 0
  let band_full = band_full * 0
end

foreach band 0 1 2 3
  if band_full[$band] > 0
    let level0 = supply*($band - 2*floor($band/2))
    let level1 = supply*floor($band/2)
    alter vctrim0 dc = $&level0
    alter vctrim1 dc = $&level1
    let start_period = band_period[$band]
    set estimate = "$&start_period"
    foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let level0 = supply*($code - 2*floor($code/2))
      let level1 = supply*(floor($code/2) - 2*floor($code/4))
      let level2 = supply*(floor($code/4) - 2*floor($code/8))
      let level3 = supply*floor($code/8)
      alter vcode0 dc = $&level0
      alter vcode1 dc = $&level1
      alter vcode2 dc = $&level2
      alter vcode3 dc = $&level3

      * A fixed count of cycles after the settling time. A code is at most a
      * few percent slower than the one before, so the last period measured
      * sets the length with 20% to spare.
      destroy all
      let stop = settle + 1.2 * (cycles + 1) * $estimate
      set run_stop = "$&stop"
      echo "$band $code $run_stop" >> tune_stops.txt
      tran $&time_step $run_stop
      write tune_b{$band}_c{$code}.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

      let i_diff = v(lo_ip)-v(lo_in)
      let window_start = $run_stop - 3 * $estimate
      meas tran edge_first when i_diff=0 rise=1 td=$&window_start > /dev/null
      meas tran edge_last when i_diff=0 rise=2 td=$&window_start > /dev/null
      let period = edge_last-edge_first
      set estimate = "$&period"
    end
  end
end
.endc
