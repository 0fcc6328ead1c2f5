pn: phase noise estimate at 1 MHz from 1 GHz, impulse sensitivity and .noise at frozen bias
.param lo_level=0 en_start=1 en_at=1n
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
* code 6, the one nearest 1 GHz at tt
.param code_level0=0 code_level1={vdd} code_level2={vdd} code_level3=0

ikick 0 xdut.ta pwl(0 0 0.5n 0 0.6n 50u 0.9n 50u 1n 0)

* Charge injection on the I core's timing node and drain, set up by the
* control section: 16 points a cycle, then 5 around each switching instant.
iuniform_t 0 xdut.ta pulse(0 0 1 1p 1p 1p 1)
irising_t 0 xdut.ta pulse(0 0 1 1p 1p 1p 1)
ifalling_t 0 xdut.ta pulse(0 0 1 1p 1p 1p 1)
iuniform_d 0 xdut.dip pulse(0 0 1 1p 1p 1p 1)
irising_d 0 xdut.dip pulse(0 0 1 1p 1p 1p 1)
ifalling_d 0 xdut.dip pulse(0 0 1 1p 1p 1p 1)

* Frozen bias for .noise. The core nodes are held through a noiseless 1 ohm,
* whose voltage is the node's short-circuit noise current, and are open
* (1e12 ohm) in the transients. The coupling gates are held through 1 H, so
* their rppd noise still reaches them. In the transients the chokes sit at vcg,
* where they change no bias and are open at the oscillation frequency. An open
* resistor in series with them would make a picosecond time constant, which
* stops the transient at its first step.
vhold_ta hold_ta 0 0
vhold_tb hold_tb 0 0
vhold_dp hold_dp 0 0
vhold_dn hold_dn 0 0
vhold_ga hold_ga 0 {vdd-0.2}
vhold_gb hold_gb 0 {vdd-0.2}
rhold_ta hold_ta xdut.ta 1e12 noisy=0
rhold_tb hold_tb xdut.tb 1e12 noisy=0
rhold_dp hold_dp xdut.dip 1e12 noisy=0
rhold_dn hold_dn xdut.din 1e12 noisy=0
lhold_ga hold_ga xdut.xqcore.ga_qi 1
lhold_gb hold_gb xdut.xqcore.gb_qi 1

.control
* chokes at vcg
op
let gate_bias = v(xdut.vcg)
set gate_text = "$&gate_bias"
alter vhold_ga dc = $gate_text
alter vhold_gb dc = $gate_text

* free-running cycle, no injection
tran 5p 50n
let drain = v(xdut.dip) - v(xdut.din)
meas tran rise_first when drain=0 rise=30 > /dev/null
meas tran rise_last when drain=0 rise=40 > /dev/null
let period = (rise_last - rise_first)/10
let origin = rise_last
echo "period_s,$&period" > pn_cycle.csv
echo "node,phase,density_1mhz,density_1ghz" > pn_noise.csv
echo "source,time_s,charge_c" > pn_schedule.csv

* frozen node voltages, 16 uniform points and 4 around each switching instant
set cycle_plot = $curplot
compose fraction values 0 0.0625 0.125 0.1875 0.25 0.3125 0.375 0.4375 0.5 0.5625 0.625 0.6875 0.75 0.8125 0.875 0.9375 0.96875 0.984375 0.015625 0.03125 0.46875 0.484375 0.515625 0.53125
let count = length(fraction)
let index = 0
while index < count
  let at_time = origin + fraction[index]*period
  meas tran frozen_ta find v(xdut.ta) at=$&at_time > /dev/null
  meas tran frozen_tb find v(xdut.tb) at=$&at_time > /dev/null
  meas tran frozen_dp find v(xdut.dip) at=$&at_time > /dev/null
  meas tran frozen_dn find v(xdut.din) at=$&at_time > /dev/null
  meas tran frozen_ga find v(xdut.xqcore.ga_qi) at=$&at_time > /dev/null
  meas tran frozen_gb find v(xdut.xqcore.gb_qi) at=$&at_time > /dev/null
  let phase = fraction[index]
  set phase_text = "$&phase"
  alter vhold_ta dc = $&frozen_ta
  alter vhold_tb dc = $&frozen_tb
  alter vhold_dp dc = $&frozen_dp
  alter vhold_dn dc = $&frozen_dn
  alter vhold_ga dc = $&frozen_ga
  alter vhold_gb dc = $&frozen_gb
  alter rhold_ta = 1
  alter rhold_tb = 1
  alter rhold_dp = 1
  alter rhold_dn = 1
  noise v(hold_ta, xdut.ta) vvg lin 2 1e6 1e9
  setplot previous
  let low = onoise_spectrum[0]
  let high = onoise_spectrum[1]
  echo "timing,$phase_text,$&low,$&high" >> pn_noise.csv
  noise v(hold_dp, xdut.dip) vvg lin 2 1e6 1e9
  setplot previous
  let low = onoise_spectrum[0]
  let high = onoise_spectrum[1]
  echo "drain,$phase_text,$&low,$&high" >> pn_noise.csv
  setplot $cycle_plot
  let index = index + 1
end

alter rhold_ta = 1e12
alter rhold_tb = 1e12
alter rhold_dp = 1e12
alter rhold_dn = 1e12
alter vhold_ga dc = $gate_text
alter vhold_gb dc = $gate_text

* injections 10 cycles apart, 2 fC each (100 uA for 20 ps), the fine ones
* 1/64 of a cycle apart from 2/64 before to 2/64 after each switching instant.
* compose takes no negative values, so the early ones sit at 62/64 of the cycle before.
let spacing = 10*period
let uniform_step = spacing + period/16
let fine_step = spacing + period/64
let charge = 100e-6*20e-12
compose block_slot values 0 16 23 30 46 53
compose block_offset values 0 0.96875 0.46875 0 0.96875 0.46875
compose block_count values 16 5 5 16 5 5
set sources = ( iuniform_t irising_t ifalling_t iuniform_d irising_d ifalling_d )
let block = 0
foreach source $sources
  let at_time = origin + 2*period + block_slot[block]*spacing + block_offset[block]*period
  let step = fine_step
  if block_count[block] > 5
    let step = uniform_step
  end
  let pulses = block_count[block]
  alter @{$source}[pulse] = [ 0 100u $&at_time 10p 10p 10p $&step $&pulses ]
  let pulse_index = 0
  while pulse_index < pulses
    let inject_time = at_time + pulse_index*step
    echo "$source,$&inject_time,$&charge" >> pn_schedule.csv
    let pulse_index = pulse_index + 1
  end
  let block = block + 1
end
let stop = origin + 2*period + 59*spacing

tran 5p $&stop
write pn_inject.raw v(xdut.dip) v(xdut.din)
.endc
.end
