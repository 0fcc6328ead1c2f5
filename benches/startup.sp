startup: enable with four seeded kicks (I alone, Q alone, in phase, Q a quarter period ahead), serving band, code 8
.param lo_level=0 en_start=0 en_at=5n
.csparam startup_stop=70e-9

* While disabled the timing nodes are held only by subthreshold leakage,
* which at ss and -40 C is too small for the operating point to converge.
* 10 Gohm to ground (50 pA at 0.5 V) gives the solver a path. A 1e12 ohm
* rshunt on every node also converges, but cuts the time step threefold.
rleak_ta xdut.ta 0 10g
rleak_tb xdut.tb 0 10g
rleak_qa xdut.qa 0 10g
rleak_qb xdut.qb 0 10g
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
* code 8
.param code_level0=0 code_level1=0 code_level2=0 code_level3={vdd}

* The serving band, found ahead of this deck's control section, with en high
* and a kick of its own. The starts below use the seeded kicks alone.
.include $ROOT/benches/serving_band.inc
.param kick_amp=0

* Seeded gaussian current, gated to the 1.5 ns after enable. Its size is set
* from the .noise density of the timing nodes below. The delayed copy puts
* Q a quarter period (0.25 ns at 1 GHz) ahead of I.
* The samples are drawn in the control section and set as PWL points around
* the window. A trrandom source keeps a breakpoint every 20 ps to the end of
* the run, which took 2.6 times the time points.
.csparam noise_start={en_at - 0.3n} noise_delay=0.25n
vnoise noise 0 pwl(0 0 1 0)
vnoise_late noise_late 0 pwl(0 0 1 0)
vwindow window 0 pwl(0 0 {en_at} 0 {en_at+0.1n} 1 {en_at+1.5n} 1 {en_at+1.6n} 0)
vsigma sigma 0 0
vi_now i_now 0 0
vi_late i_late 0 0
vq_now q_now 0 0
bkick_i 0 xdut.ta i=v(sigma)*v(window)*(v(i_now)*v(noise)+v(i_late)*v(noise_late))
bkick_q 0 xdut.qa i=v(sigma)*v(window)*v(q_now)*v(noise)

.control
* Without the transient fallback an operating point that does not converge
* stops the deck, rather than starting it from a state that is not powered down.
optran 0 1 1 0 0 0
op
unset disabled_bias
set disabled_bias = "$&v(xdut.nbias)"
strcmp missing "$disabled_bias" ""
if $missing = 0
  echo "Error: the disabled operating point did not converge"
  quit 1
end

* noise of the running core, balanced, en high
alterparam en_start=1
reset
noise v(xdut.ta, xdut.tb) vvg dec 10 1e6 1e10
setplot noise2
let noise_uv = 1e6*onoise_total

* kick charge per 20 ps sample: the rms noise voltage on about 0.5 pF
let kick_sigma = onoise_total*0.5e-12/20e-12
set kick = "$&kick_sigma"
echo "timing_noise_uv = $&noise_uv"
alterparam en_start=0
reset
alter vsigma dc = $kick

* 100 samples 20 ps apart, zero at both ends
let samples = 100
let sample_time = noise_start + 20e-12*vector(samples)
let sample_value = sgauss(sample_time)
let sample_value[0] = 0
let sample_value[samples - 1] = 0
let noise_points = vector(2*samples)
let late_points = vector(2*samples)
let index = 0
while index < samples
  let noise_points[2*index] = sample_time[index]
  let noise_points[2*index + 1] = sample_value[index]
  let late_points[2*index] = sample_time[index] + noise_delay
  let late_points[2*index + 1] = sample_value[index]
  let index = index + 1
end
alter @vnoise[pwl] = [ $&noise_points ]
alter @vnoise_late[pwl] = [ $&late_points ]

foreach start i_alone q_alone in_phase q_ahead
  alter vi_now dc = 0
  alter vi_late dc = 0
  alter vq_now dc = 0
  strcmp differs $start i_alone
  if $differs = 0
    alter vi_now dc = 1
  end
  strcmp differs $start q_alone
  if $differs = 0
    alter vq_now dc = 1
  end
  strcmp differs $start in_phase
  if $differs = 0
    alter vi_now dc = 1
    alter vq_now dc = 1
  end
  strcmp differs $start q_ahead
  if $differs = 0
    alter vi_late dc = 1
    alter vq_now dc = 1
  end
  tran $&time_step $&startup_stop
  write startup_{$start}.raw v(en) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
end
.endc
.end
