# Design notes

Each entry is a failure met while building the first circuit, with its cause and the fix that went in.

## Core

**Small triangle and a core running at 2.3 GHz.** The first relaxation core (pair at 20 um / 0.2 um, 400 ohm loads, 340 fF) oscillated at 2.25 GHz with a timing triangle of only 43 mV. The pair sat in strong inversion at 2 I_T, so the overdrive needed to regenerate ate most of the 0.28 V core step. We widened the pair to 40 um at L = 0.3 um, where V_T is also about 0.1 V lower at ss and -40 C than at minimum length, and the triangle grew to 0.13 V.

**Drain swing short of what the followers need.** With 400 ohm loads the drains swung about 0.46 Vpp differential at 1 GHz, which the follower and Cc divider (about 0.68 in all) turn into less than the 0.40 Vpp required at the mixer gates. The loads went to 500 ohm (rsil 1 um by 64 um), a 0.35 V core step, and the whole circuit now gives about 0.49 to 0.53 Vpp at the mixer gates at tt. The lowest drain moves down by 70 mV, which ss_cold must still carry.

## Buffers and bias

**Swing short of the 0.49 Vpp aim.** The first buffer (follower 40 um / 0.2 um, 0.15 pF input capacitor, 1 pF Cc) gave 459 mVpp at tt. The input divider was only 0.83, because the follower's gate-drain overlap and the bootstrapped gate-source capacitance put about 30 fF on the gate. The input capacitor went to 0.30 pF, the follower to 30 um and Cc to 1.18 pF.

**Bias RCs over 10 ns.** The follower gate bias (31 kohm) and the mixer gate bias (10 kohm on 1.3 pF) were about 10 ns and 15 ns. They went to 17 kohm and 4.2 kohm, 5.5 ns at tt and 6.7 ns at wcs.

**Follower sink headroom at ss_cold.** With a 20 um enable switch the sink drain fell to 0.18 V at the low peak of the swing. The switch went to 30 um, which gives 0.19 V for 4 mV of swing.

**A failed operating point passes silently.** ngspice falls back to a transient operating point when the DC one fails, and `.option nooptran` is accepted without effect. The bias and buffer decks now run `optran 0 1 1 0 0 0` and stop with an error when nbias has no value.

**meas lines counted as figures.** A `meas` result prints as `name = value`, which the sign-off tool reads as a figure. The decks index vectors instead, or print only what is a figure.

## Benches

**No charge reached the core in the first phase-noise run.** `alter @$source[pulse]` does not expand the variable, so the injection sources kept zero amplitude and the measured sensitivity was numerical noise, about 1e9 rad/C. The deck now writes `alter @{$source}[pulse]`, and the sensitivity came out near 1e13 rad/C, as the core's charge swing predicts.

**Fine injection points half a cycle off.** `compose` reads `0 -0.03125` as one subtraction, so the offsets of the fine blocks shifted by one entry. The offsets are now given as positive fractions of the cycle before.

**The 1 ohm that holds a node adds its own noise.** At 0.13 nA/rtHz the holding resistor's thermal noise was ten times the devices' noise at the node. The resistors now carry `noisy=0`.
