lo_buffer testbench

.include $ROOT/benches/stimulus.sp

.param period=1n

vsup vdd 0 {vdd}

* Bias
vref_sup vdd_ref 0 {vdd}
xref iref vdd_ref 0 iref_source
xbias vdd 0 iref en nbias vcg vfb bias_mirror
ven ensrc 0 {vdd}
ren ensrc en 1k
vgate vgsrc 0 0.55
rgate vgsrc vg 1k

* Core drains, 0.31 V single-ended below vdd through the 448 ohm loads
vdrivep drivep vdd pulse(0 -0.31 0 50p 50p {period/2-50p} {period})
vdriven driven vdd pulse(-0.31 0 0 50p 50p {period/2-50p} {period})
rloadp drivep inp 448
rloadn driven inn 448

vbuffer vdd vddbuf 0
xdut vddbuf 0 en nbias vfb vg inp inn outp outn lo_buffer

* Mixer switch gates
xmixp outp 0 mixer_gate
xmixn outn 0 mixer_gate

.control
* No transient fallback for the operating point, so a failed one stops the run
optran 0 1 1 0 0 0
save v(inp) v(inn) v(outp) v(outn) i(vbuffer)

* 1 GHz, measured over the last 10 ns
tran 5p 30n 0 5p
linearize
let last = length(time)-1
let first = last-2000
let window = time[first,last]
let output = v(outp)[first,last]-v(outn)[first,last]
let input = v(inp)[first,last]-v(inn)[first,last]
let phase = 2*pi*1e9*window
let outre = mean(output*cos(phase))
let outim = mean(output*sin(phase))
let inre = mean(input*cos(phase))
let inim = mean(input*sin(phase))
let swing_mvpp = (vecmax(output)-vecmin(output))*1e3
let gain = sqrt((outre^2+outim^2)/(inre^2+inim^2))
let idd_ma = mean(i(vbuffer)[first,last])*1e3
print swing_mvpp gain idd_ma

* 0.5 GHz
alterparam period=2n
reset
tran 5p 30n 0 5p
linearize
let last = length(time)-1
let first = last-2000
let output = v(outp)[first,last]-v(outn)[first,last]
let swing_lo_mvpp = (vecmax(output)-vecmin(output))*1e3
print swing_lo_mvpp
.endc

.end
