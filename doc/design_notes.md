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

## Bank

**Long keepers on every inner node.** The first bank put a 200 kohm PMOS keeper and NMOS pull-down on each inner node of each unit. The kit puts half of a conducting device's channel charge on its drain, so a 4.3 um PMOS adds about 3 fF and a 15 um NMOS about 11 fF of grounded capacitance, and with some 46 of them on each timing node at code 0 we estimated r near 0.6. Each bit's inner nodes now form one bus, held by minimum keepers onto two shared hold rails with a single weak device each, and one pull-down per bit sized at 200 kohm for every unit on the bus.

**Code changes settling in a microsecond.** A single shared 200 kohm low rail took about 1 us to settle after a code change, and switching one bit bumped the other closed buses to 0.49 V. The pull-downs are now one per bit.

**Tune benches reading codes before their units engaged.** A bit that turns on must have its bus drained by a pull-down of at least 200 kohm a unit. That device's saturation current is only about its overdrive over twice its resistance, so the edge takes tens of nanoseconds at tt and more than 100 ns at ss_cold. With 25 ns of settling the first tune run reported code 8 unlocked, with I and Q 0.12% apart. With 45 ns tt still failed at code 8, and with 85 ns ss_cold locked every code but showed a 4.8% step from code 8 to 9, because the eight units of bit 3 had not fully engaged. The tune benches now hold each code for 150 ns and measure the last 15 ns. In use the code is a static pin, so this is a settling time after a code change.

**Band 20% high and too narrow.** The first bank values (Cu 13.1 fF, Cfix 208 fF) put the high range at 1.38 to 1.04 GHz, a ratio of 1.34. The core adds a large fixed share to the period (about 430 ps at tt from the regeneration delay and its own parasitics), so the bank needed both more capacitance and a larger code weight. With Cu 23.9 fF, Cfix 283 fF and Crange 3.44 Cfix the high range runs 1.18 to 0.81 GHz and the low range 0.56 to 0.43 GHz at tt. The unit switches were widened in proportion to keep their RC corner, and the range switch went to 24 um.

**Low range short of 0.45 GHz at ff_hot.** With low-range units equal to the high-range ones, every code step doubled on the low range and the band ran 0.602 to 0.468 GHz at ff_hot, a span of only 1.28 against 1.35 at ss_cold, whose top was already down at 0.563 GHz. The top is set by the fixed and range capacitors, so the low-range units went to 1.6 Cu (klow) to stretch the bottom without moving the top, and their series switches to 2.9 um to keep the RC corner. At tt the low range now runs 0.564 to 0.404 GHz.

**Grounded share below 0.9 on the high range.** Switch junctions and overlap (about 0.8 fF per um of width), cmim bottom plates and the keepers put r near 0.78 at the worst high-range code, against the 0.9 the plan budgets. The low range stays near 0.9. The swing and frequency rows are met at the three corners with this r, so it stays for the first cut.

**Hold rails pulled down by bits that turn off.** On the low range a change from code 7 to 8 took about 740 ns at tt to come within 0.2% of code 8's own frequency, and 400 ns after the change it still ran 0.3 to 0.7% fast at tt, ss_cold, ss at 85 C and ff at -40 C. The eight units of bit 3 had engaged by then (their bus was within 30 mV of ground 300 ns after the change at tt). The delay is in the bits that turn off. Their buses start at ground, and as their keepers close they share charge with the two hold rails, which fell from 1.23 V to about 0.52 V (the timing nodes' mean) at tt. Each rail is recharged by a single weak PMOS above 200 kohm, so the rails and the open buses climbed back by only about 0.06 V per 100 ns and were still 50 mV short after 2 us. On the high range the open low-range buses keep the rails near 1.1 V, and the same change settles in about 110 ns at tt. The tuning rows do not see this, because the code is a static pin and every code is measured from its own operating point. The bank is unchanged for now, and the settle record (Code-change settling) tracks the change time at five conditions.

## Benches

**No charge reached the core in the first phase-noise run.** `alter @$source[pulse]` does not expand the variable, so the injection sources kept zero amplitude and the measured sensitivity was numerical noise, about 1e9 rad/C. The deck now writes `alter @{$source}[pulse]`, and the sensitivity came out near 1e13 rad/C, as the core's charge swing predicts.

**Fine injection points half a cycle off.** `compose` reads `0 -0.03125` as one subtraction, so the offsets of the fine blocks shifted by one entry. The offsets are now given as positive fractions of the cycle before.

**The 1 ohm that holds a node adds its own noise.** At 0.13 nA/rtHz the holding resistor's thermal noise was ten times the devices' noise at the node. The resistors now carry `noisy=0`.

**Sign-off read measure results as figures.** Every `meas` in a control section prints `name = value`, so the pn bench reported its frozen node voltages as figures. Its measures now end in `> /dev/null`.

**Phase-noise transient stopped at its first step.** The first whole sign-off run lost the pn figure at tt with "timestep too small" at the choke node. Each coupling-gate choke (1 H) sat in series with a 1e12 ohm resistor to open it during the transients, which makes a 1 ps time constant. The resistor is gone, and in the transients the chokes are driven from the operating point's vcg, where they set the same gate bias as the rppd and are open at the oscillation frequency.

**Tune benches still short at ss and 85 C.** With 150 ns a code, tune_lo at ss with wcs passives and 85 C measured code 4 before the units of bit 2 had engaged (I at 0.3933 GHz, Q at 0.3946 GHz, not locked), so its rows got no figure. The settle record puts that change (3 to 4) at about 230 ns there. Compared code by code at tt with the same 20 ps step, the stepped bench also read the low range's codes 8 to 15 0.1 to 0.45% high, because bit 3 was still engaging, while every other code agreed within 0.06%. The tune benches now set each code statically, start it from its own operating point, kick I and run 35 ns, and measure the last 18 ns. A run at tt takes about 3 minutes instead of 6 to 7.5, and every code of both ranges locks at tt, ss_cold, ff_hot, ss at 85 C and ff at -40 C.

**Frequencies read low with 20 ps steps.** The stepped tune bench used a 20 ps step and read the top of the high range at 1.163 GHz at tt, where tran_hi at 10 ps read 1.167 GHz. The period converges with about the square of the largest step. At code 0 of the high range, 20, 10 and 5 ps give 1.1629, 1.1671 and 1.1682 GHz, and at code 15 0.8097, 0.8104 and 0.8106 GHz. The low range moves by less than 0.1% between 20 and 10 ps. The tune and settle benches now use 10 ps, as the tran benches do, which still reads the top of the high range about 0.1% low.
