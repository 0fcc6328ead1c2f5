pn_cycle: free-running cycle, period against a reference step, impulse sensitivity by charge injection
.param lo_level=0 en_start=1 en_at=1n
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
.param code_level0=0 code_level1=0 code_level2=0 code_level3=0

* The serving band and its code nearest 1 GHz, where the row is, found ahead
* of this deck's control section and set on the pins. The search file also
* holds the kick on I, and leaves the code's period in band_period, so the
* free runs below are counted in cycles and a slow corner still fits.
.include $ROOT/benches/serving_band.inc
.param band_nearest_hz=1e9
.csparam settle_cycles=25
.csparam step_max=10e-12

* The pin current cannot be read without a device probe, so a known 1 uA
* is added to the reference instead of scaling it.
iprobe 0 iref dc 0

* 2 fC injections (100 uA, 10 ps edges, 10 ps flat), one source a node,
* each moved by the control section to its next time
iinject_ta 0 xdut.ta pulse(0 0 1 1p 1p 1p 1)
iinject_dip 0 xdut.dip pulse(0 0 1 1p 1p 1p 1)
iinject_tb 0 xdut.tb pulse(0 0 1 1p 1p 1p 1)
iinject_qa 0 xdut.qa pulse(0 0 1 1p 1p 1p 1)
iinject_dqp 0 xdut.dqp pulse(0 0 1 1p 1p 1p 1)
iinject_din 0 xdut.din pulse(0 0 1 1p 1p 1p 1)

.control
optran 0 1 1 0 0 0
op
let bias_point = v(xdut.nbias)
if length(bias_point) = 0
  echo "Error: the operating point did not converge"
  quit 1
end
destroy all

* the free run before the first injection, 25 cycles after the kick
setplot const
let settle_time = 1e-9 + settle_cycles*band_period

save v(xdut.dip) v(xdut.din)
alter iprobe dc = 1u
tran 10p $&settle_time 0 $&step_max
write pn_reference.raw v(xdut.dip) v(xdut.din)
alter iprobe dc = 0
destroy all

* free run up to the first injection
save v(xdut.dip) v(xdut.din) v(xdut.ta) v(xdut.tb) v(xdut.qa) v(xdut.qb) v(xdut.dqp) v(xdut.dqn) v(xdut.xqcore.ga_iq) v(xdut.xqcore.gb_iq) v(xdut.xqcore.ga_qi) v(xdut.xqcore.gb_qi)
stop when time > $&settle_time
tran 10p 2u 0 $&step_max
let drain = v(xdut.dip) - v(xdut.din)
meas tran rise_early when drain=0 rise=10 > /dev/null
meas tran rise_late when drain=0 rise=20 > /dev/null
let period = (rise_late - rise_early)/10

* Plan: 16 phases a cycle and 4 around each switching instant on ta, tb and
* dip, then spot checks of the symmetry on qa, dqp and din. Phase 0 is the
* rising zero crossing of dip - din. tb is measured rather than mirrored from
* ta, because the two halves of the drawn core differ enough to move the
* steep part of the ISF at the switching instant.
compose node_phases values 0 0.0625 0.125 0.1875 0.25 0.3125 0.375 0.4375 0.5 0.5625 0.625 0.6875 0.75 0.8125 0.875 0.9375 0.96875 0.984375 0.015625 0.03125 0.46875 0.484375 0.515625 0.53125
compose spot_phases values 0.265625 0.5 0.265625 0.015625
let count = length(node_phases)
let total = 3*count + length(spot_phases)
let charge = 100e-6*20e-12
echo "source,time_s,charge_c" > pn_schedule.csv

* Each injection is placed from the crossings just simulated, so the phase
* shifts of the earlier ones do not move it, and the transient stops about
* five cycles later to place the next one.
let step = 0
while step < total
  let block = floor(step/count)
  let phase = 0
  if block = 0
    set source = iinject_ta
    let phase = node_phases[step]
  end
  if block = 1
    set source = iinject_tb
    let phase = node_phases[step - count]
  end
  if block = 2
    set source = iinject_dip
    let phase = node_phases[step - 2*count]
  end
  if block = 3
    let spot = step - 3*count
    let phase = spot_phases[spot]
    set source = iinject_qa
    if spot = 2
      set source = iinject_dqp
    end
    if spot = 3
      set source = iinject_din
    end
  end

  let drain = v(xdut.dip) - v(xdut.din)
  meas tran last_rise when drain=0 rise=last > /dev/null
  let inject_time = last_rise + (1 + phase)*period - 15e-12
  alter @{$source}[pulse] = [ 0 100u $&inject_time 10p 10p 10p 1 1 ]
  echo "$source,$&inject_time,$&charge" >> pn_schedule.csv

  let decision = last_rise + 6*period
  delete all
  stop when time > $&decision
  resume
  let step = step + 1
end
delete all

write pn_inject.raw
.endc
.end
