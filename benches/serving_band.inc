* Serving band. The benches that judge a band's figures run, at each corner,
* the slowest band whose code 0 reaches the top of the target band (1.1 GHz on
* the high range, 0.55 GHz on the low range). This file finds it from short
* runs at code 0 and leaves it on the trim pins for the rest of the deck.
*
* A deck includes it after testbench.inc and static_code.inc and ahead of its
* own .control section: ngspice runs the sections in the order of the deck, and
* they share their variables. The search works by alterparam and reset, so the
* deck's own section starts from a fresh circuit, at the deck's code, enable
* and kick, with the trim parameters set to the band.
*
* Frequency falls from band 0 to band 3, so the search tries band 1, then goes
* up while the band reaches the top or down to band 0 when it does not, which
* is two short runs at most corners. When no band's code 0 reaches the top,
* band 0, the fastest, serves, and the deck says so.
*
* A deck that sets band_nearest_hz above 0 also gets the band's code nearest
* that frequency: the period is interpolated between code 0 and code 15, then
* the code found and its neighbour towards the target are run, and the nearer
* is set on the code pins (the alterparam of code_level0 to 3).
*
* Each short run is band_cycles cycles of the top frequency after the kick,
* and its frequency is measured over its last band_measured cycles of the
* drains. The deck's log gets "band = N" (and "code = N"), and
* serving_band.txt gets the top, every run and the result, for the post script.

* band_search is 1 during the search's runs and 0 after, so that a deck can
* take out what would stop an oscillation there (tran.inc's 1 F port forcing).
* The circuit comes up balanced, so I is kicked on purpose: with 50 uA in the
* search's runs and with kick_amp in the deck's own (startup sets it to 0,
* since its kicks are seeded).
.param band_search=0 kick_amp=50u
.param band_kick={kick_amp + band_search*(50u - kick_amp)}
ikick 0 xdut.ta pwl(0 0 0.5n 0 0.6n {band_kick} 0.9n {band_kick} 1n 0)

.param band_nearest_hz=0 band_cycles=12 band_measured=4
.csparam band_lo={lo_level} band_supply={vdd} band_en={en_start}
.csparam band_nearest={band_nearest_hz} band_cycle_count={band_cycles} band_edges={band_measured}

.control
* no transient fallback, so a failed operating point stops the deck
optran 0 1 1 0 0 0

setplot const
set sb_file = serving_band.txt
set sb_top = 1.1e9
set sb_top_ghz = 1.1
if band_lo > 0.5
  set sb_top = 0.55e9
  set sb_top_ghz = 0.55
end
let sb_stop_s = 1e-9 + band_cycle_count/$sb_top
set sb_stop = "$&sb_stop_s"
let sb_fc = vector(16)*0
echo "top_hz $sb_top" > $sb_file
if band_nearest > 0
  echo "nearest_hz $&band_nearest" >> $sb_file
end

* The .csparam vectors are made again at each reset, from the parameters as
* they are then, so the deck's enable is kept here.
set sb_deck_en = "$&band_en"

* stage 0 is the band search, 1 to 3 the code search (code 15, the code
* interpolated in period, its neighbour), 4 the end
set sb_stage = 0
set sb_reach = -1
set sb_miss = 4
set sb_trial = 1
set sb_code = 0
set sb_more = 1
alterparam en_start = 1
alterparam band_search = 1

while $sb_more > 0
  * one short run of band sb_trial at code sb_code
  setplot const
  let sb_level0 = band_supply*($sb_trial - 2*floor($sb_trial/2))
  let sb_level1 = band_supply*floor($sb_trial/2)
  alterparam trim_level0 = $&sb_level0
  alterparam trim_level1 = $&sb_level1
  reset
  let sb_code0 = band_supply*($sb_code - 2*floor($sb_code/2))
  let sb_code1 = band_supply*(floor($sb_code/2) - 2*floor($sb_code/4))
  let sb_code2 = band_supply*(floor($sb_code/4) - 2*floor($sb_code/8))
  let sb_code3 = band_supply*floor($sb_code/8)
  alter vcode0 dc = $&sb_code0
  alter vcode1 dc = $&sb_code1
  alter vcode2 dc = $&sb_code2
  alter vcode3 dc = $&sb_code3
  tran $&time_step $sb_stop

  * the last rising crossings of the drains, counted back from the end
  let sb_drain = v(xdut.dip) - v(xdut.din)
  meas tran sb_edge when sb_drain=0 rise=last > /dev/null
  let sb_last_edge = sb_edge
  let sb_count = 0
  while sb_count < band_edges
    let sb_before = sb_edge - 200e-12
    meas tran sb_edge when sb_drain=0 rise=last to=$&sb_before > /dev/null
    let sb_count = sb_count + 1
  end
  let sb_f = band_edges/(sb_last_edge - sb_edge)
  set sb_freq = "$&sb_f"
  strcmp sb_missing "$sb_freq" ""
  if $sb_missing = 0
    echo "Error: the short run of band $sb_trial at code $sb_code gave no frequency"
    quit 1
  end
  echo "trial $sb_trial $sb_code $sb_freq" >> $sb_file
  setplot const
  destroy all

  * Band search. The next band is the one after the slowest found to reach
  * the top or, while none has, the one before the fastest found not to,
  * until the two are adjacent.
  set sb_ran = $sb_stage
  if $sb_ran = 0
    if $sb_freq >= $sb_top
      set sb_reach = $sb_trial
      set sb_reach_freq = $sb_freq
    else
      set sb_miss = $sb_trial
      set sb_miss_freq = $sb_freq
    end
    if $sb_miss - $sb_reach > 1
      let sb_next = $sb_miss - 1
      if $sb_reach >= 0
        let sb_next = $sb_reach + 1
      end
      set sb_trial = "$&sb_next"
    else
      set sb_band = $sb_reach
      if $sb_reach < 0
        set sb_band = 0
        let sb_fc[0] = $sb_miss_freq
      else
        let sb_fc[0] = $sb_reach_freq
      end
      set sb_trial = $sb_band
      set sb_stage = 4
      if band_nearest > 0
        set sb_stage = 1
        set sb_code = 15
      end
    end
  else
    let sb_fc[$sb_code] = $sb_freq
  end

  * Code search. Code 15 gives the code interpolated in period, and once
  * that code has run, its neighbour towards the target runs unless known.
  if $sb_ran = 3
    set sb_stage = 4
  end
  if $sb_ran = 1
    let sb_est_code = floor(15*(1/band_nearest - 1/sb_fc[0])/(1/sb_fc[15] - 1/sb_fc[0]) + 0.5)
    if sb_est_code < 0
      let sb_est_code = 0
    end
    if sb_est_code > 15
      let sb_est_code = 15
    end
    set sb_est = "$&sb_est_code"
    set sb_code = $sb_est
    set sb_stage = 2
  end
  if $sb_stage = 2
    if sb_fc[$sb_est] > 0
      let sb_next = $sb_est - 1
      if sb_fc[$sb_est] > band_nearest
        let sb_next = $sb_est + 1
      end
      set sb_code = "$&sb_next"
      set sb_stage = 3
      if sb_next < 0 or sb_next > 15
        set sb_stage = 4
      else
        if sb_fc[$sb_code] > 0
          set sb_stage = 4
        end
      end
    end
  end

  if $sb_stage = 4
    set sb_more = 0
  end
end

* the band on the trim pins
setplot const
let sb_level0 = band_supply*($sb_band - 2*floor($sb_band/2))
let sb_level1 = band_supply*floor($sb_band/2)
alterparam trim_level0 = $&sb_level0
alterparam trim_level1 = $&sb_level1
if $sb_reach < 0
  echo "no band reaches $sb_top_ghz GHz at code 0 here, so band 0, the fastest, serves"
end
echo "band = $sb_band"
echo "band $sb_band" >> $sb_file

* and the nearer of the code and its neighbour on the code pins, with its
* period as band_period for the deck
if band_nearest > 0
  let sb_best = $sb_est
  if sb_next >= 0 and sb_next <= 15
    if abs(sb_fc[$&sb_next] - band_nearest) < abs(sb_fc[$sb_est] - band_nearest)
      let sb_best = sb_next
    end
  end
  set sb_code = "$&sb_best"
  let band_period = 1/sb_fc[$sb_code]
  let sb_code0 = band_supply*($sb_code - 2*floor($sb_code/2))
  let sb_code1 = band_supply*(floor($sb_code/2) - 2*floor($sb_code/4))
  let sb_code2 = band_supply*(floor($sb_code/4) - 2*floor($sb_code/8))
  let sb_code3 = band_supply*floor($sb_code/8)
  alterparam code_level0 = $&sb_code0
  alterparam code_level1 = $&sb_code1
  alterparam code_level2 = $&sb_code2
  alterparam code_level3 = $&sb_code3
  echo "code = $sb_code"
  echo "code $sb_code" >> $sb_file
end

* back to the deck's own enable and kick, on a fresh circuit
alterparam en_start = $sb_deck_en
alterparam band_search = 0
reset
.endc
