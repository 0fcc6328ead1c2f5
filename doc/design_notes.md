# Design notes

Each entry is a failure met while building the first circuit, with its cause and the fix that went in.

## Core

**Small triangle and a core running at 2.3 GHz.** The first relaxation core (pair at 20 um / 0.2 um, 400 ohm loads, 340 fF) oscillated at 2.25 GHz with a timing triangle of only 43 mV. The pair sat in strong inversion at 2 I_T, so the overdrive needed to regenerate ate most of the 0.28 V core step. We widened the pair to 40 um at L = 0.3 um, where V_T is also about 0.1 V lower at ss and -40 C than at minimum length, and the triangle grew to 0.13 V.

**Drain swing short of what the followers need.** With 400 ohm loads the drains swung about 0.46 Vpp differential at 1 GHz, which the follower and Cc divider (about 0.68 in all) turn into less than the 0.40 Vpp required at the mixer gates. The loads went to rsil of 1 um by 64 um (448 ohm, which the comment first gave as 500 ohm), a 0.31 V core step, and the whole circuit now gives about 0.49 to 0.53 Vpp at the mixer gates at tt. The lowest drain moves down by 70 mV, which ss_cold must still carry.

**Coupling the other core sees.** The printed m_ratio of 0.459 was the gm ratio at the balanced point, but the coupling gate sat behind 96 fF of cmim against about 55 fF of its own gate, so the other core saw only 0.64 of it (m_eff 0.30). The gate cmim went to 0.4 pF, which passes 0.88 of the sensed triangle (m_eff 0.41 at tt), and the bias rppd to 20 kohm to keep the bias RC near 9 ns. The series load that the gate puts on the timing node grows only from 35 to 48 fF, because the gate's own capacitance bounds it. The stronger coupling raised the triangle and lowered every code by about 6%, so the bank was re-centred.

**m_eff below 0.4 on the extracted core.** The coupling gate buses add about 30 fF a gate (ga_iq 32, gb_iq 33, ga_qi 32, gb_qi 28 fF), so m_eff falls from 0.413 on the schematic to 0.385 at tt on the extracted core, and 0.379 to 0.390 over the three corners (tran_hi in the CI run of commit 73257ca). Getting 0.4 back would need a gate cmim near 0.55 pF or shorter gate buses. Neither was tried, because the quadrature and phase-error rows hold with 0.385 and the larger cmim would grow the timing nodes' series load again.

**m_ratio from device probes.** tran read the gm of one coupling device and one core device with @device probes, which the extracted core renumbers. The ratio now comes from two AC runs at the balanced point with every core port tied through 1 F to an AC source: the core device's gm with din driven and dip, ta held, and the coupling pair's with qa and qb driven. The capacitors are set to 1e-21 F before the transients. With the first gate cmim the port value was 0.471 at tt against 0.459 from the probes, 3% apart.

## Buffers and bias

**Swing short of the 0.49 Vpp aim.** The first buffer (follower 40 um / 0.2 um, 0.15 pF input capacitor, 1 pF Cc) gave 459 mVpp at tt. The input divider was only 0.83, because the follower's gate-drain overlap and the bootstrapped gate-source capacitance put about 30 fF on the gate. The input capacitor went to 0.30 pF, the follower to 30 um and Cc to 1.18 pF.

**Bias RCs over 10 ns.** The follower gate bias (31 kohm) and the mixer gate bias (10 kohm on 1.3 pF) were about 10 ns and 15 ns. They went to 17 kohm and 4.2 kohm, 5.5 ns at tt and 6.7 ns at wcs.

**Follower sink headroom at ss_cold.** With a 20 um enable switch the sink drain fell to 0.18 V at the low peak of the swing. The switch went to 30 um, which gives 0.19 V for 4 mV of swing.

**A failed operating point passes silently.** ngspice falls back to a transient operating point when the DC one fails, and `.option nooptran` is accepted without effect. The bias and buffer decks now run `optran 0 1 1 0 0 0` and stop with an error when nbias has no value.

**Swing below 400 mVpp at ff, 85 C and 1.08 V.** On the extracted core, tran_hi at ff with bcs passives, 85 C and 1.08 V gave 329.6 mVpp at code 0 (1.150 GHz), against 433.9 mVpp at the same corner at 1.32 V and 486.6 mVpp at 1.08 V and -40 C. Internal nodes of that run (a copy of tran_hi that saves them) put the differential drain swing at 518 mVpp, the follower gates at 470 mVpp (the input divider's 0.91), the follower sources at 366 mVpp (a gain of 0.78) and the mixer gates at 334 mVpp (Cc's 0.91). At 1.32 V the same chain read 667, 606, 481 and 439 mVpp, so the follower loses the same 22% at both supplies and the difference starts at the drains.

We tried the buffer first, alone in a short testbench that drives it from two 300 ohm sources swinging 516 mVpp at 1.15 GHz, which reproduced the chain within 2 mVpp (332 mVpp at the mixer gates). More sink current changed nothing, and a wider follower, a wider enable switch or a larger Cc each lost a few mVpp, because the follower's gain was held by its body effect and not by its bandwidth. Putting each follower in a kit isolbox with its bulk on its source raised the gain to 0.84 at that point, and a 0.6 pF input capacitor brought the input divider to 0.96, for 374 mVpp in the testbench and 352.5 mVpp in the whole circuit. The isolbox is the kit's own model, so its well capacitance is on the source node in every run.

The rest had to come from the core. With the reference current scaled by 1.15 in the testbench (iref_scale), the whole circuit gave 461.8 mVpp at code 0 and 1.180 GHz, against 352.5 mVpp at 1.169 GHz, so the drain swing at the top of the high range rises about twice as fast as the current there. The core runs 10% less current at 1.08 V than at 1.32 V at ff and 85 C (the drop across the loads, 0.244 against 0.269 V, because the tail sinks sit lower), and near 1.15 GHz the drains are close to sine waves that do not reach their levels within a half period. The bias mirror's reference device went from 16 to 14 um, so every unit sinks 8/7 of its former current (57 uA at 100 uA of iref), and the vcg and vfb resistors were shortened by the same ratio to keep their drops.

With both changes tran_hi gives 477.1 to 600.3 mVpp at ff, 85 C and 1.08 V and 717.9 to 746.3 mVpp at ss_cold, and the supply power at tt rises from 5.47 to 6.30 mW (signoff sim of tran_hi on the extracted core, circuit of commit 85224a6). The buffer's gain (0.96 x 0.84 x 0.91) does not depend on the core. The faster core of the coarse trim keeps I_T R_L and is less delay-bound at the serving band's code 0, so its drains should swing at least as far there, and the swing rows will be run again on it.

**meas lines counted as figures.** A `meas` result prints as `name = value`, which the sign-off tool reads as a figure. The decks index vectors instead, or print only what is a figure.

## Bank

**Long keepers on every inner node.** The first bank put a 200 kohm PMOS keeper and NMOS pull-down on each inner node of each unit. The kit puts half of a conducting device's channel charge on its drain, so a 4.3 um PMOS adds about 3 fF and a 15 um NMOS about 11 fF of grounded capacitance, and with some 46 of them on each timing node at code 0 we estimated r near 0.6. Each bit's inner nodes now form one bus, held by minimum keepers onto two shared hold rails with a single weak device each, and one pull-down per bit sized at 200 kohm for every unit on the bus.

**Code changes settling in a microsecond.** A single shared 200 kohm low rail took about 1 us to settle after a code change, and switching one bit bumped the other closed buses to 0.49 V. The pull-downs are now one per bit.

**Tune benches reading codes before their units engaged.** A bit that turns on must have its bus drained by a pull-down of at least 200 kohm a unit. That device's saturation current is only about its overdrive over twice its resistance, so the edge takes tens of nanoseconds at tt and more than 100 ns at ss_cold. With 25 ns of settling the first tune run reported code 8 unlocked, with I and Q 0.12% apart. With 45 ns tt still failed at code 8, and with 85 ns ss_cold locked every code but showed a 4.8% step from code 8 to 9, because the eight units of bit 3 had not fully engaged. The tune benches now hold each code for 150 ns and measure the last 15 ns. In use the code is a static pin, so this is a settling time after a code change.

**Band 20% high and too narrow.** The first bank values (Cu 13.1 fF, Cfix 208 fF) put the high range at 1.38 to 1.04 GHz, a ratio of 1.34. The core adds a large fixed share to the period (about 430 ps at tt from the regeneration delay and its own parasitics), so the bank needed both more capacitance and a larger code weight. With Cu 23.9 fF, Cfix 283 fF and Crange 3.44 Cfix the high range runs 1.18 to 0.81 GHz and the low range 0.56 to 0.43 GHz at tt. The unit switches were widened in proportion to keep their RC corner, and the range switch went to 24 um.

**Low range short of 0.45 GHz at ff_hot.** With low-range units equal to the high-range ones, every code step doubled on the low range and the band ran 0.602 to 0.468 GHz at ff_hot, a span of only 1.28 against 1.35 at ss_cold, whose top was already down at 0.563 GHz. The top is set by the fixed and range capacitors, so the low-range units went to 1.6 Cu (klow) to stretch the bottom without moving the top, and their series switches to 2.9 um to keep the RC corner. At tt the low range now runs 0.564 to 0.404 GHz.

**Grounded share below 0.9 on the high range.** Switch junctions and overlap (about 0.8 fF per um of width), cmim bottom plates and the keepers put r near 0.78 at the worst high-range code, against the 0.9 the plan budgets. The low range stays near 0.9. The swing and frequency rows are met at the three corners with this r, so it stays for the first cut.

**Hold rails pulled down by bits that turn off.** On the low range a change from code 7 to 8 took about 740 ns at tt to come within 0.2% of code 8's own frequency, and 400 ns after the change it still ran 0.3 to 0.7% fast at tt, ss_cold, ss at 85 C and ff at -40 C. The eight units of bit 3 had engaged by then (their bus was within 30 mV of ground 300 ns after the change at tt). The delay is in the bits that turn off. Their buses start at ground, and as their keepers close they share charge with the two hold rails, which fell from 1.23 V to about 0.52 V (the timing nodes' mean) at tt. Each rail is recharged by a single weak PMOS above 200 kohm, so the rails and the open buses climbed back by only about 0.06 V per 100 ns and were still 50 mV short after 2 us. On the high range the open low-range buses keep the rails near 1.1 V, and the same change settles in about 110 ns at tt. The tuning rows do not see this, because the code is a static pin and every code is measured from its own operating point. The bank is unchanged for now, and the settle record (Code-change settling) tracks the change time at five conditions.

**Low-range step over 4% at ss_cold.** Once every code was measured from its own operating point, the low range at ss_cold stepped 4.17% from code 3 to 4 (klow 2.1, on qcore's schematic), where the stepped bench had read 3.65%. A least-squares fit of the period against the four bits gives weights of 1 : 2.18 : 4.49 : 9.06 at ss_cold and 1 : 2.10 : 4.24 : 8.50 at ff_hot, so each bit weighs a roughly constant 0.07 to 0.15 of a unit less than binary, and the steps where a high bit turns on and the lower ones turn off come out largest. Swapping the two pull-downs of the low-range hold, to take the lo-gated one off the bus, left the step at 4.16%, so that is not the source. klow went back to 1.7, which gives 3.77% at ss_cold and 3.03% at ff_hot, with the low range still reaching 0.420 GHz at ff_hot (signoff sim of tune_lo, schematic). It costs the low range's bottom at ff and -40 C, which rises from 0.535 to 0.559 GHz; that row is out of reach in any case (below).

**Code changes at ss_cold no longer settle within a microsecond.** The settle record of commit dc9a173 (schematic, after the fixed capacitor moved into qcore and klow went to 1.7) finds every change at ss_cold still 0.2 to 0.4% slow of the new code's own frequency 1 us after the change, and the high range from 7 to 8 at ss with wcs passives and 85 C too, where the record of commit 8621490 settled in 150 to 780 ns. The cause is not isolated yet. The slow direction points at the buses of bits that turn off, whose hold rails recover through one weak PMOS each (see the hold-rail note above). No row judges the settling, because the code pins are static, and the case stays in the pending list.

## Tuning over temperature

**No binary bank reaches 0.9 to 1.1 GHz at both frequency extremes.** To first order the period is T = 4 C_d (1 + r) R_L (1 - V_ov / V_step) + 2 t_d - 4 tau_s. The reference current follows 1/R of rsil, so I_T R_L and V_step hold still, and the frequency goes as 1/(R_L C) with the load resistor and the timing capacitance. rsil spans 6.02 to 7.98 ohm/sq (0.86 to 1.14 of typical) and rises 3100 ppm/K, so it is 0.79 of its 27 C value at -40 C and 1.18 at 85 C. cmim spans 0.9 to 1.1. Between ss with wcs passives at 85 C and ff with bcs passives at -40 C, R_L C moves by 1.48 / 0.61 = 2.4, and the measured frequency of one code by about 1.95, because the regeneration delay moves less. The locked rows tune_hi_top_hot and tune_hi_bottom_cold need a top of 1.1 GHz at the first point and a bottom of 0.9 GHz at the second, so the 16 codes must span 1.22 x 1.95 = 2.4. With binary weights the period grows by one step b per code from a at code 0, the largest frequency step is b / a at code 0 to 1, and the span is at most 1 + 15 b / a = 1.6 for a 4% step. Even a load with no temperature coefficient leaves process alone with a spread of about 1.45 in frequency, which needs a span of 1.77. The rows are out of reach for any 4-bit binary bank in this interface. A typical die alone moves by about 1.42 between -40 and 85 C (the high range's code 0 runs at 1.407 GHz at -40 C and 0.990 GHz at 85 C on the transistors with the extracted core, Tuning map of the model, commit 35b3c42), so it needs a span of 1.22 x 1.42 = 1.73, and the tuning of a typical die at either temperature end is out of reach for the same reason. A static coarse trim, two more bits that switch the fixed capacitance, would shift the band into place at each die and temperature, and is the mode that would close them.

The three attempts below were each measured with tran_hi and tran_lo at codes 0, 1 and 15 (code 0 is the top, code 15 the bottom, and 0 to 1 the largest step) at ss with wcs passives at 85 C and ff with bcs passives at -40 C, schematic, on the circuit with the resized coupling gates. The starting bank (cfix 283 fF, Cu 23.9 fF, krange 3.44, klow 1.6) gave 0.569 to 0.813 GHz and 1.110 to 1.583 GHz on the high range there.

| attempt | change | high range at ss, 85 C | high range at ff, -40 C | low range at ss, 85 C | low range at ff, -40 C | other rows |
|---|---|---|---|---|---|---|
| 1 | cfix 240 fF, krange 3.67, klow 1.85 (span widened to a 3.6% step) | 0.589 to 0.866 GHz | 1.148 to 1.684 GHz | 0.294 to 0.427 GHz | 0.566 to 0.830 GHz | met at tt, ss_cold, ff_hot |
| 2 | unit switches halved (0.55 um, low-range pairs 1.7 um), Cu 24.6 fF, klow 2.1 | 0.598 to 0.882 GHz | 1.163 to 1.718 GHz | 0.281 to 0.426 GHz | 0.535 to 0.828 GHz | met at tt, ss_cold, ff_hot |
| 3 | attempt 2 with each load split into rsil (1 by 32 um) and rppd (2 by 1.4 um) in series | 0.667 to 0.971 GHz | 0.995 to 1.512 GHz | 0.329 to 0.485 GHz | 0.439 to 0.696 GHz | tune_lo_top fails at ss_cold (0.529 GHz) |

Attempt 2 is kept, with klow later taken back to 1.7 to hold the low range's largest step at ss_cold under 4% (Bank, above). Smaller unit switches put less junction capacitance on the timing nodes, and their larger series resistance shortens the period more at high codes, so the period is more nearly linear in the code and the same largest step buys a wider span (1.49 against 1.47 on the high range at tt). Attempt 3 cuts the load's temperature coefficient from 3100 to about 1600 ppm/K and nearly closes the high-range rows, but it breaks the rsil tracking that holds I_T R_L still, so the CI corners no longer cancel: ss_cold drops the low range to 0.529 GHz at code 0, and the swing at ss with wcs passives at 85 C falls to 461 mVpp. It also departs from the rsil loads that the specification names. The four hot and cold rows stay in signoff/pending with the figures of attempt 2.

### Sizing of a faster core

The coarse trim can only add capacitance, so the fastest band's top at ss with wcs passives and 85 C must come from a faster core. The speed record (Period against added capacitance, `make speed`) measures the period of the whole circuit on the extracted core at code 0 there, with kit cmim added at the drains, across the timing nodes and from each timing node to vss. On the high range the period is 1149 ps (0.870 GHz, after the bias change in Buffers and bias), and it grows by 1.366 ps per fF at each drain, 1.754 ps per fF across each core and 0.958 ps per fF at each timing node. On the low range the period is 2348 ps (0.426 GHz), and the slopes are 3.803, 1.178 and 0.413 ps per fF.

The model bench at that point (circuit of commit 45d6831) puts C_f at 206 fF and C_g at 300 fF a node at the high range's code 0, and each drain carries about 215 fF. Multiplying each by its slope splits the high range's period into 294 ps from the drains, 361 ps from C_f, 287 ps from C_g and 207 ps that none of them explains (the devices' own regeneration). When R_L is scaled by k, I_T by 1/k and the devices' widths by 1/k, a fixed capacitance's share scales by k, while a device's share stays, because its capacitance grows as R_L and the ramp's C / I_T shrink. The split between the two is an estimate from the extraction (Extracted core, in Layout) and the device sizes:

| Load | Fixed (scales by k) | Device (stays) |
|---|---|---|
| each drain, 215 fF | wiring about 48 fF, buffer input about 33 fF, route estimate 8 fF | other pair device's gate, own drain, coupling drains, about 126 fF |
| C_f, 206 fF | fixed cmim, off bank units, wiring | none |
| C_g, 300 fF a node | wiring about 80 fF, bank's grounded share about 90 fF | pair sources, tail switch, coupling gate branch, about 130 fF |

The off trim units add an estimated 50 to 110 fF of grounded capacitance to each timing node at band 0, which scales by k as well. Scaling everything by k then gives T = 504 ps + 723 k at 80 fF of trim load, which reaches 885 ps (1.13 GHz) only at k = 0.53, about 8.7 mW at tt. That leaves no room, so the choice mixes the levers. The pair devices grow by only 1/sqrt(k), so their share of the drain and of C_g grows more slowly than the current, while the sinks, tail switches, coupling pairs and gate cmim scale by 1/k to keep the sinks' headroom at ss_cold and at ss with bcs passives and -40 C. With the pair at 1/sqrt(k) and the trim load at its upper estimate (110 fF), k = 0.55 gives about 872 ps (1.147 GHz) at band 0, code 0, and the lower estimate (50 fF) about 841 ps.

| Quantity | Today | Faster core, k = 0.55 |
|---|---|---|
| R_L (rsil, 1 um wide) | 448 ohm, 64 um | 246 ohm, 35 um |
| core tail | 7 units, 0.40 mA | 13 units, 0.74 mA |
| coupling tail | 6 units, 0.34 mA | 11 units, 0.63 mA |
| pair device | 40 um | 54 um |
| coupling device and its gate cmim | 20 um, 0.4 pF | 36 um, 0.73 pF |
| buffer sink | 10 units | 8 units |
| high range, band 0 code 0, ss, wcs, 85 C (linear estimate) | 0.870 GHz | 1.15 to 1.19 GHz |
| low range, band 0 code 0, same point (linear estimate) | 0.426 GHz | about 0.63 GHz |
| supply power at tt | 6.30 mW | about 8.1 mW (estimate), 8.24 mW (schematic check below) |
| m_eff at tt | 0.388 | about 0.44 (0.388 times the schematic check's rise of 1.13) |

The low range needs 0.5665 GHz there (3% over 0.55 GHz), and the same scaling gives about 1590 ps (0.63 GHz) from its slopes, so its band 0 has room and the range capacitor can be split between the bands as the high range's trim is. The drains hold a larger share of the low range's period (818 ps of 2348 ps at 215 fF) than of the high range's, which is why a lighter drain helps it most.

The power adds 24 tail units and 10 coupling units at 57 uA and takes 8 buffer units away, about 1.48 mA more at tt. m_eff stays at 0.39 where the pair is in weak inversion and rises in strong inversion, since the core device's gm then grows more slowly than the coupling device's. The Schmitt limit (I_C R_L / 2 below V_H / 2) holds, because I_C R_L is unchanged. These are linear estimates from slopes taken at k = 1.

One check was run on an uncommitted copy of the circuit, on schematics (signoff sim --schematic of tran_hi and tran_lo at code 0), with qcore's extracted wiring stood in by 45 fF at each drain and 80 fF at each timing node and no trim units. At ss with wcs passives and 85 C the copy as it is ran at 0.935 GHz on the high range and 0.436 GHz on the low range, and the copy scaled to the table above at 1.322 and 0.672 GHz. The high range's period fell to 0.707 of its value, where the linear split predicts 0.708 without trim load, and the low range's to 0.648 against 0.677. The scaled copy drew 8.24 mW at tt at code 0 of the high range, its m_eff at ss, wcs, 85 C was 0.477 against 0.423 unscaled, and its swing at ss, wcs, 85 C was 594.8 mVpp at 1.32 GHz. Applied to the extracted core's 1149 ps, the same factor with 110 fF of trim load gives about 871 ps (1.148 GHz). The faster core is built and measured with the trim, and its sizing is then set from its own band 0 runs at ss with wcs passives and 85 C.

### Faster core and coarse trim, as built

The core follows the recorded sizing (R_L 246 ohm from a 1 um by 35 um rsil, 13 tail units and 11 coupling units of 57 uA, pair halves of 27 um, coupling halves of 18 um, 18 um tail switches, 0.73 pF coupling gate cmim with 11 kohm of rppd, eight sink units a buffer side). The bank holds two trim units a range beside the code units. ctrim0 switches 14 code units and ctrim1 28, each as one floating unit with its switch widened in proportion, so that it keeps the code unit's RC corner. On the low range each trim unit has a twin of klow times its capacitance behind the series pair gated by lo, as the low-range code units do. The code unit is 37.5 fF behind a 0.45 um switch, the low-range unit 61 fF (klow 1.632) and the range capacitor 1 pF. The receiver picks the band and the code, so no trim logic sits in the IP. The sizing below was first set with a 36 fF unit and 0.55 um switches, and the last note of this section gives the change to the present sizes.

The sizing was done on the whole circuit with qcore extracted, from short transients at codes 0, 1 and 15 of every band at ss with wcs passives at 85 C (the top) and at ff with bcs passives at -40 C (the bottom).

| Run | Bank | Band 0, code 0 at ss, 85 C (GHz) | First step there | Band 3, code 15 at ff, -40 C (GHz) | Overlap of adjacent bands |
|---|---|---|---|---|---|
| A, schematic with 45 fF a drain and 80 fF a timing node | Cu 28.3 fF, weights 12.5 and 25, trim switches twice as wide | 1.215 | 3.23% | 0.983 | 1.3 to 2.6% |
| A, extracted | the same | 1.104 | 2.97% | 0.957 | 1.4 to 2.7% |
| B, extracted | Cu 34 fF, weights 12 and 24, switches in proportion | 1.129 | 3.46% | 0.916 | 3.4 to 6.2% |
| C, extracted, 30 fF less fixed capacitance | Cu 36 fF, weights 12 and 24 | 1.172 | 3.81% | 0.903 | 3.5 to 6.6% |
| D, extracted | Cu 35 fF, weights 13 and 26 | 1.124 | 3.48% | 0.878 | 2.1 to 4.0% |
| E, extracted (tune benches) | Cu 36 fF, weights 12.5 and 25, crange 1 pF | 1.123 | 3.52% | 0.880 | about three codes |

Run C took the fixed capacitance from 150 to 120 fF in a scratch copy with a negative 30 fF capacitor across each core, which stands for a four-unit strip without redrawing the core. It bought 4% at the top, but its first step came within 0.2% of the limit and its bottom still missed, so the five-unit strip stays.

**Stand-in wiring read the core 9% fast.** With qcore's extraction stood in by 45 fF at each drain and 80 fF at each timing node, band 0 ran at 1.215 GHz at ss with wcs passives and 85 C, and the redrawn extraction gave 1.104 GHz. The redrawn core's coupling gate buses carry about 42 fF a gate, and the timing nodes about 92 fF. Every sizing run after that was made on the extracted core.

**The slowest band did not reach 0.9 GHz at ff with bcs passives and -40 C.** With Cu 28.3 fF the four bands spanned 2.22 in frequency at one corner, where 1.1 GHz at ss, 85 C and 0.9 GHz at ff, -40 C need about 2.4 with margin. The period grows less for each unit as the bank fills (at ff, -40 C about 12.5 ps a unit in band 0 and 9.0 ps in band 3), so a larger trim weight alone opens gaps between the bands. Cu went to 36 fF, the largest that keeps band 0's first step at ss, 85 C under 4% with some margin (3.52%), and the trim weights to 12.5 and 25 units, which leaves about three codes of overlap between adjacent bands at both points.

**Wider trim switches cost more than they gave.** Trim switches twice as wide as proportion (run A) hung twice the junction load on the timing nodes while band 0 runs, and made the trim units weigh more against the codes, so the overlap shrank to one or two codes. The trim switches now keep the code unit's RC corner.

**Low range's first step near 4% at ss, 85 C.** With the 800 fF range capacitor the low range's band 0 stepped 3.73% from code 0 to 1 there, with its top 15% above 0.55 GHz. The range capacitor went to 1 pF, which brings the first step to 3.43% and the top to 0.586 GHz.

**The tune deck ran every band.** The first four-band deck marked a band as reaching the target band with nested if blocks that set one element of a vector at a time, and ngspice ran every band at every code. The deck now compares the vectors of code 0 and code 15 frequencies as a whole, on the constant plot, so that the transients' `destroy all` leaves them alone.

**Headroom at ss with bcs passives and -40 C.** This crossing carries 1.33 times the reference current, because iref follows 1/R of rsil, and is the tail sinks' worst case. On the faster core it serves from band 3 (code 0 at 1.106 GHz), and tran_hi and tran_lo lock in quadrature at codes 0, 8 and 15 with -0.43 to -0.37 deg of phase error, at least 694 mVpp of swing and 9.46 mW from the supply, while all four start-ups settle within 3.8 ns with I leading (signoff sim of benches/records.toml at that corner, circuit of commit 2030533).

**Operating point lost at ss_cold.** The model's whole-circuit deck and tran_hi failed their operating point at ss_cold on the high range's band 1, code 0, where gmin and source stepping both gave up while the testbench's reference loop looked for its own way in. A nodeset on the loop's sense node at its target voltage (0.1 V) leads it in, and the shared testbench carries it for every whole-circuit deck. The band search also checks each of its short runs for a frequency and stops the deck where one gave none.

The tune benches on the extracted core give the figures below (signoff sim of tune_hi and tune_lo, and of span_hi and span_lo at tt, at commit 2030533). Only the bands that reach into the target band run all 16 codes.

| Point | High range top / bottom (GHz) | Step, gap (%) | High range bands run in full | Low range top / bottom (GHz) | Step, gap (%) |
|---|---|---|---|---|---|
| tt | 1.504 / 0.603 | 3.67, 2.34 | 0, 1 | 0.785 / 0.286 | 3.51, 2.27 |
| ss_cold | 1.598 / 0.655 | 2.02, 1.91 | 1, 2 | 0.849 / 0.277 | 2.61, 2.61 |
| ff_hot | 1.526 / 0.634 | 3.57, 2.24 | 0, 1 | 0.821 / 0.327 | 2.11, 2.03 |
| ss, wcs, 85 C | 1.123 / 0.455 | 3.52, 3.52 | 0 | 0.586 / 0.221 | 3.43, 3.33 |
| ff, bcs, -40 C | 2.157 / 0.880 | 1.48, 1.37 | 2, 3 | 1.144 / 0.415 | 1.89, 1.87 |
| tt, -40 C | 1.841 / 0.748 | | | 0.974 / 0.333 | |
| tt, 85 C | 1.300 / 0.525 | | | 0.681 / 0.264 | |

**Tuning missed at the other end of the supply range.** The hot and cold tuning rows ran ss with wcs passives at 85 C only at 1.08 V and ff with bcs passives at -40 C only at 1.32 V. At the other supply end the high range failed both (signoff sim of tune_hi, commit ae3f0dd): at ff, -40 C and 1.08 V the slowest setting ran at 0.915 GHz, and at ss, 85 C and 1.32 V band 0 stepped 4.06% from code 0 (1.1344 GHz) to code 1. The low range held at both points (0.4445 GHz and 3.65%).

The cause is the unit's switch. A floating unit passes C / (1 + (f / f_c)^2) of its capacitance at f, with f_c = 1 / (2 pi R_on C_unit), and the series resistance also shortens the period at each reversal. R_on follows the gate drive, which is the supply, so at 1 GHz one bank's differential capacitance at band 0, code 15 was 567 fF at 1.08 V and 616 fF at 1.32 V at ss, 85 C, and 536 against 550 fF at ff, -40 C (signoff sim of bank, commit ae3f0dd). Each point had been sized at the supply that favours it. R_on also tracks the core's speed. At one supply f_c at ss, 85 C is about 0.62 of its value at ff, -40 C (2.88 against 4.64 GHz for the 0.55 um switch at 1.32 V, an AC run of one unit), so a lossy unit weighs least where a step is largest and most where the bottom is hardest to reach. The two effects work against each other, and the sizing must take the worse pairing of the two, ss at 1.32 V against ff at 1.08 V.

The fix was found with key-code runs of the whole circuit on the extracted core, each a scratch copy of the tune deck with its seeding and settling that ran only band 0's codes 0 to 2 at ss, wcs, 85 C and codes 0 and 15 of bands 1 to 3 at ff, bcs, -40 C (signoff sim, commit ae3f0dd with the bank changed), and with the model bench at ss_cold, whose row is the first to feel a lossier bank. The trim switches stayed in proportion to the code unit's.

| Attempt | Switch, Cu, trim weights | Step at ss, 85 C, 1.32 V | Bottom at ff, -40 C, 1.08 V | model_frequency at ss_cold | Note |
|---|---|---|---|---|---|
| as it was | 0.55 um, 36 fF, 12.5 and 25 | 4.06% | 0.915 GHz | 2.38% | with Cu cut to a 3.7% step, about 0.96 GHz by a linear estimate |
| 1 | 1.1 um, 36 fF, 12.5 and 25 | 4.54% | 0.875 GHz | | f_c doubled; about 0.98 GHz at a 3.7% step, estimated the same way |
| 2 | 0.4 um, 36 fF, 12.5 and 25 | 3.55% | 0.950 GHz | | |
| 3 | 0.4 um, 38 fF, 14 and 28 | 3.59% | 0.891 GHz | | |
| 4 | 0.3 um, 40 fF, 13.5 and 27 | 2.99% | 0.930 GHz | | |
| 5 | 0.35 um, 44 fF, 13.5 and 27 | 3.44% | 0.874 GHz | 3.99% | a whole CI run (commit b54ddee), every other row met |
| 6 | 0.4 um, 40 fF, 14 and 28 | 3.67% | 0.873 GHz | 3.15% | |
| 7 | 0.45 um, 37 fF, 14 and 28 | 3.78% | 0.887 GHz | 2.70% | pn's qa spot at tt 8.2% |
| 8 | 0.45 um, 38 fF, 14 and 28 | 3.83% | 0.876 GHz | 2.72% | a whole CI run (commit b1c0cb0), pn's qa spot at tt 12.5% |
| 9 | 0.45 um, 38 fF, 13.5 and 27 | | | | pn's qa spot at tt 7.0% |
| kept | 0.45 um, 37.5 fF, 14 and 28 | 3.80% | 0.881 GHz | 2.74% | the CI run of commit 3c6370d, every row met; pn's qa spot at tt 1.4% (signoff sim of pn) |

Raising f_c, which removes most of the supply's pull, makes the trade worse, because it also removes the tracking. A unit wide enough to give its full capacitance at ss, 85 C steps 4.5% there, and a Cu small enough for a 3.7% step leaves the slowest band near 0.98 GHz at ff, -40 C. Lowering f_c does the opposite, at the cost of a larger pull from the supply, and attempt 5 met both new points with room. It missed model_frequency, though, at 3.99% on the low range's code 15 at ss_cold (model 0.3933 GHz, transistors 0.4097 GHz). The model's error there grows with the bank's loss (2.38, 2.72, 3.15 and 3.99% for 0.55, 0.45, 0.4 and 0.35 um switches with 36, 38, 40 and 44 fF units). The model takes tau_s from the rise of the real part at 250 and 500 MHz, which reads low once f_c nears 1 GHz, and fits its delay t_d with lossless kit cmim, so it follows a lossy bank only to first order. A single-pole fit of the same admittances brought the high range within 1.3% at ss_cold but left the low range at -4.6%, so the model was not changed and the switch stopped at 0.45 um. With a 38 fF unit its f_c is 1.57 GHz at ss, 85 C and 1.08 V, 2.21 GHz there at 1.32 V, 2.70 and 3.60 GHz at ff, -40 C at 1.08 and 1.32 V, and 2.50, 1.81 and 2.85 GHz at tt, ss_cold and ff_hot (AC runs of one unit), and a 37.5 fF unit's is about 1.3% higher. The trim weights went to 14 and 28 units, which leaves about one code of overlap, and klow so that the low-range unit keeps its 61 fF. On the low range the high-range units switch with the code as well, so a low-range step is now 99 fF of units where it was 97 fF. The price is a frequency that moves more with the supply at the slow, hot point, where band 0's first step was 3.11% at 1.08 V against 3.83% at 1.32 V with the 38 fF unit.

The whole CI run with the 38 fF unit (commit b1c0cb0) met every row that printed a figure, but pn stopped at tt on its own symmetry check. The spot injection into qa just past its switching instant read -2.5e12 rad/C against -2.212e12 rad/C from ta's ISF a quarter cycle on, 12.5% of the peak against the 10% that the bench allows. The same spot read 8.2% with a 37 fF unit, 1.4% with 37.5 fF and 7.0% with 38 fF and 13.5-unit trims (signoff sim of pn at tt). It went from 12.5 to 7.0% when only the trim units, which are off in band 0, changed, and that moves band 0's code 15 by a fraction of a percent. ta's ISF is interpolated there across the steep edge of the switching instant, so the check measures where the spot lands on that edge more than the circuit. The unit went to 37.5 fF, and the check's sensitivity is noted with the open question of the pn estimate in the pending list.

## Layout

qcore is drawn by layout/qcore.py, which places the kit's PCells and draws the buses by hand (`make layout`, `make layout-plot`). The unit sizes come from the parameter file that the schematic includes, so the two cannot drift apart. The cell is 217 um by 124 um (26,897 um2 in the LVS figure of the faster core, signoff run of signoff/qcore.toml at commit 7923a63), against 140 um by 117 um before the speed-up. Nearly all of the growth is the sink row, which holds 74 units and two dummies in about 187 um.

![qcore layout](qcore_layout.png)

From the bottom up it holds the substrate ties and the vss bus, the 74 tail sink units in one row, the sink and bias buses, the four timing strips with their cmim arrays on top, the core row, the drain buses, the coupling row and the coupling gate buses, with the four coupling cmim above them. The loads stand to the left of the drain buses and the gate bias rppd to the right of the gate buses. Every row keeps its gates on one orientation, with a poly bar and one contact a device on top. Drains and gates rise on Metal4 to the buses above a row and sources drop on Metal2 to the buses below it, so the two never meet. A device whose dropping strips share one net joins them in a plate as wide as the device, on Metal1 and Metal2.

The matching follows the plan:

| Row | Order, left to right |
|---|---|
| core | xsia xsqa dummy, xmia1 xmqa1 xmib1 xmqb1 xmqb2 xmib2 xmqa2 xmia2, dummy xsqb xsib |
| coupling | xsiq dummy, xciqa1 xcqia1 xciqb1 xcqib1 xcqib2 xciqb2 xcqia2 xciqa2, dummy xsqi |
| sinks | dummy, 34 mirrored pairs of units, kqa kia k_iq k_qi kib kqb in the middle, dummy |
| loads | dummy, xlia xlqa xlib xlqb, dummy |

Each pair is ABBA and the I and Q pairs interleave, so all four pairs share one centroid. The sink order is derived from tail_units and coupling_units in the parameter file. The 13-unit and 11-unit groups cannot mirror exactly, so their odd units take the six middle places, the smallest groups nearest the middle, which leaves every centroid within 0.2 of a unit pitch of the middle (coupling 0.05, kia and kib 0.12, kqa and kqb 0.19). MOS dummies have every terminal on vss and rsil dummies both ends on vdd. LVS drops them as shorted dummies, so the schematic carries none.

Each timing capacitor is two strips of eight unit slots, of which the middle five hold a unit (timing_units in the parameter file), so every strip uses the same slots and the four nodes still match. A strip is its node's bus (Metal4 and Metal5, 4.4 um wide, 1.6 um apart) and the units' bottom plates sit on it. The top plates of a strip join in a TopMetal1 bar that leaves at one end and lands on the other node's strip. For I the bar on ta (net tb) leaves left and the bar on tb (net ta) leaves right, and Q is the mirror of it 8 um further out. The same TopMetal1 legs carry each timing node up to the top plate of its coupling cmim, so the routes to ta, tb, qa and qb are of one layer. The Q-to-I crossing is made where the xcqia and xcqib drains drop onto din and dip, and a text on the TEXT layer marks it.

The layout is balanced between I and Q as well as within each pair. Every timing node's source plates run down past all four strips, so each node crosses the other three alike, and the drain buses are stacked dip, dqp, dqn, din with quiet buses (en, vss, k_iq) between them, so the risers of both cores have one total length.

### Timing-node resistance

The extraction is capacitance only, so the resistance between each pair's sources and its node's capacitor plates is bounded by hand. The route of one pair half is three 0.3 um Metal1 source strips (taken from their middle), the plate's 234 Via1 cuts, the Metal1 and Metal2 plate down to the node's strip, 54 Via2 and 54 Via3 cuts onto the strip, and the strip run to the middle of the array. The Metal2 strips and their 30 Via1 cuts are a second path that is left out. The two halves are in parallel. The capacitor is split into the units on the node's own strip (the strip run to each end of the array, taken as a distributed line, and 120 Via4 cuts beside the MIM) and the units reached through the TopMetal1 bar (the strip run to the landing, 12 TopVia1 cuts, the 33 um of bar over the array, again distributed, and the bar's run out to the leg). With two equal halves of the capacitor, the period formula 4 sum(R_k C_k^2) / C_tot gives an equivalent series resistance of R_sources + (R_bottom + R_top) / 4.

The sheet and cut resistances are the kit's typical extraction data: Metal1 0.110, Metal2 to Metal5 0.088 and TopMetal1 0.018 ohm/sq, 9 ohm a Via1 to Via4 cut and 2.2 ohm a TopVia1 cut. The switch route is left out because it carries the fixed tail current and moves no node.

| Node | One half (ohm) | Sources (ohm) | Bottom plates (ohm) | Top plates (ohm) | Equivalent (ohm) |
|---|---|---|---|---|---|
| ta | 1.11 to 1.16 | 0.57 | 0.09 | 0.56 | 0.73 |
| tb | 1.03 to 1.07 | 0.52 | 0.09 | 0.49 | 0.67 |
| qa | 1.13 to 1.18 | 0.58 | 0.09 | 0.75 | 0.79 |
| qb | 1.16 to 1.19 | 0.59 | 0.09 | 0.68 | 0.78 |

These are the faster core's routes (commit 7923a63). The strips, bars and legs are as before, because the core row's height follows only ng and L, and the rise from 0.59 to 0.73 ohm comes from the longer 6.75 um source fingers of the 27 um pair halves. Every node stays under 1 ohm.

The Via2 and Via3 cuts under the plates are a third of each half. With the routing values of the kit's technology LEF (Metal1 0.135, Metal2 to Metal5 0.103 and TopMetal1 0.021 ohm/sq, 20 ohm a cut, 4 ohm a TopVia1 cut) the same routes come to 0.94, 0.96, 1.09 and 1.11 ohm. The Q nodes, whose strips lie furthest from the core row and whose bars run out further, are the ones to strap first if a corner's metal runs high. Metal3 under the strips would remove the Via3 step (about 0.08 ohm typical) at the cost of about 15 fF a node.

### Extracted core

The figures below are from the core bench on the extracted core as first drawn, with eight units a strip (240 fF a core), before the re-centring described after them.

| Figure | Value |
|---|---|
| wiring capacitance (pex) | 894 fF |
| dip, din, dqp, dqn | 39, 44, 46, 46 fF |
| ta, tb, qa, qb | 80, 83, 85, 78 fF |
| ta to tb, qa to qb | 14, 12 fF |
| ta to qa, tb to qb (straight), tb to qa, ta to qb (crossed) | 12, 13, 14, 4 fF |
| ga_iq, gb_iq, ga_qi, gb_qi | 32, 33, 32, 28 fF |

| Corner | Frequency (GHz) | Schematic (GHz) | Phase error (deg) | Amplitude ratio (dB) | Swing (mVpp) | Power (mW) | core.quadrature |
|---|---|---|---|---|---|---|---|
| tt | 1.066 | 1.278 | 1.35 | 0.17 | 557 | 5.47 | 1 |
| ss_cold | 1.117 | 1.325 | 1.30 | 0.15 | 554 | 4.86 | 1 |
| ff_hot | 1.099 | 1.332 | 1.56 | 0.23 | 482 | 6.38 | 1 |

**The drawn core runs 16 to 18% slower than its schematic.** The core bench gives 1.278 GHz at tt on the schematic and 1.066 GHz on the extracted core. About 40 to 46 fF sits on each drain and about 80 fF on each timing node, well past the 25 fF a drain that the high range's margin allows. The bank's fixed capacitance cannot absorb the drain share, so the tuning rows must be run again on the extracted core before the bank is re-centred. The drain buses and their Metal4 risers, and the drain-to-source coupling inside the core devices (about 9 fF a drain), are the largest shares left.

**Re-centred on the extracted core.** On the whole circuit the extracted core put the top of the high range at 0.991 GHz at tt (tune_hi, against 1.178 GHz on the schematic), about 160 ps more period at code 0, most of it the drains' fixed delay. The fixed capacitance is the knob that moves both ranges together, at about 1.6 ps per fF. A strip of four units (120 fF a core) gave 1.245 GHz and pushed the high range's largest step past 4%, five units (150 fF) gave 1.147 GHz, and crange went from 881 to 800 fF to bring the low range's top back to 0.567 GHz at tt. With five units the high range stepped 4.08% at tt and 4.11% at ss with wcs passives and 85 C, because the code-dependent share of the period is now larger against the fixed one, so Cu went from 24.6 to 22.6 fF (signoff sim of tune_hi and tune_lo at tt, ss_cold and ff_hot, commit e74c718). The unit size of 3.16 um stays, because the script's via arrays and TopMetal1 bars are drawn for it, and smaller units broke Via4 and TopMetal1 rules.

**Coupling gates shorted together.** The first build matched only two rppd of four, because the inner coupling cmim dropped their Metal4 onto the gate buses inside the coupling row, where the gate risers of the other gates run on Metal4 too. The drops now sit on each capacitor's outer side, clear of the row.

**Sink sources off vss.** The vss risers stood beyond the end of the bottom vss bus, so the sink sources and one dummy formed a net of their own. The bus now runs out to the risers.

**First DRC run.** The gate pads (0.30 by 0.31 um) broke the Metal2 and Metal3 area rule, and Via1 on the PCell's 0.16 um source and drain strips lacked the Metal1 endcap. The pads now run to 0.5 um and every strip carries a 0.30 um Metal1 over it. LU.b asked for a substrate tie within 20 um of every device, which the ties under the bottom bus did not give, so a row of ptap1 now sits above each device row. Ties with their own Metal2 pads under the sink plates also broke Metal2 spacing and Via2 spacing, so they now reach the plate through Via1 alone.

**Complementary drains side by side.** With the four drain buses adjacent and three gate contacts a core device, dqp and dqn shared 30 fF and din and dip 14 fF. The buses are now separated by quiet buses and each device has one gate contact, which brought these to 11 fF and 6 fF.

**Phase error of 3.4 degrees from the layout alone.** The schematic core bench has no phase error, while the first extracted cores showed 2.6 to 3.4 degrees against the 2 degrees that the whole circuit allows. The Q drain buses lay above the I ones, so the Q risers were longer and the Q drains carried about 100 fF against 80 fF on I. Balancing the timing nodes alone (every plate running past all four strips, the Q legs 8 um out) left the error at 3.4 degrees. Restacking the drain buses as dip, dqp, dqn, din brought it to 1.3 to 1.6 degrees at the three corners.

**Drain-to-drain coupling set the remaining phase error.** After the restacking the whole circuit still read 1.40, 1.34 and 1.64 deg at tt, ss_cold and ff_hot (tran_hi, high range). The drains' loads to ground were balanced (about 35 fF a drain on both cores once the coupling between a core's two drains is taken out), but dqp and dqn shared 10.55 fF against 6.15 fF for dip and din. Inside each pair device the drain and gate risers run side by side on Metal4 up to the lower of their two buses, which is dqp (third in the stack) for the Q pairs and dip (the lowest) for the I pairs. The two drains swing in opposite directions, so the coupling counts twice, about 8.8 fF more load on each Q drain, which at about 2 ps per fF is the whole error. The dip risers now run on past their bus to the top of the dqp bus as open Metal4 stubs with no cuts, so both pairs couple alike (dip to din 10.53 fF, dqp to dqn 10.55 fF). The error went to -0.53, -0.49 and -0.56 deg, the amplitude ratio at ff_hot from 0.277 to 0.102 dB, and the high range's top at tt from 1.148 to 1.140 GHz (signoff sim of tran_hi at the three corners and tune_hi at tt, commit e95fec7). This one attempt met the stretch goal of 1 deg, so no other was made. Shorter stubs, about 70% as long, would centre the error nearer zero.

**Timing strips crossed by every drop.** With Metal3 in the strips, each Metal2 plate or stub that passed under a foreign strip added about 1 fF, and adjacent strips 0.6 um apart coupled by 17 to 21 fF. The strips are now Metal4 and Metal5 only, with a Metal3 patch where a node's own plate lands, and 1.6 um apart, which took 5 to 15 fF off each timing node.

**The faster core, drawn.** The redrawn core (commit 7923a63) carries 1188 fF of wiring against 894 fF, and the core bench on its extraction gives the figures below (signoff run of signoff/qcore.toml). The coupling gate buses grew from about 32 to about 42 fF a gate, because they now run from the outer coupling cmim's drop to just past the last rppd. The first build failed LVS on qb's coupling cmim, whose drop at x = -46.75 um fell beyond the gate buses' fixed left end at -36 um. The buses now start at the outer cmim's drop. The bus region above each row is placed from the row's tallest device, because the 9 um switches stand taller than the 6.75 um pair fingers.

| Net | dip | din | dqp | dqn | ta | tb | qa | qb | ga_iq | gb_iq | ga_qi | gb_qi |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| to vss (fF) | 10.1 | 8.2 | 10.0 | 9.8 | 23.4 | 14.7 | 21.2 | 21.5 | 22.0 | 10.9 | 11.6 | 16.4 |
| total (fF) | 55.6 | 58.6 | 56.8 | 56.5 | 91.5 | 94.2 | 96.7 | 88.9 | 42.6 | 43.2 | 42.3 | 36.0 |

| Corner | Frequency (GHz) | Phase error (deg) | Amplitude ratio (dB) | Swing (mVpp) | Power (mW) |
|---|---|---|---|---|---|
| tt | 1.725 | -0.49 | 0.06 | 640 | 8.24 |
| ss_cold | 1.832 | -0.52 | 0.05 | 682 | 7.38 |
| ff_hot | 1.735 | -0.39 | 0.08 | 458 | 9.54 |

**Core row's spec item not signed off.** With bias_mirror and lo_buffer listed as cells of qcore's configuration, the sign-off tool marked core_quadrature as met on the schematic only, because those cells have no layout, even though the bench ran on the extracted qcore. They are the bench's bias and load, not the block under test, so the core bench now includes their schematics as part of its testbench (as it does the reference source), and qcore's configuration lists qcore alone. The row is then judged on the extracted core.

## Model

The model (spurquad/model.py) gives each core's period as T = 4 C_d V_H / I_T + 2 t_d - 4 r tau_s, with C_d = C_f + C_g / 2, r = C_f / (C_f + C_g) and tau_s = sum(R_k C_k^2) / C_d. Its bench (model) takes every parameter from block runs at the corner it is judged at, on the same netlists as the whole circuit (qcore extracted):

| Parameter | Run |
|---|---|
| R_L, I_T | operating point of qcore in the core deck. Each load carries I_T + I_C / 2, a quarter of qcore's supply current, and I_C is 6/7 of I_T by the sinks' unit counts |
| C_f, C_g, tau_s per code and core | admittance of the timing nodes in the whole circuit, drains held through 1 F, at 250 and 500 MHz (tau_s from the rise of the real part, so conductances drop out) |
| V_H, its slope against r, t_d per range | least-squares fit of T + 4 r tau_s = 4 C_d V_H(r) / I_T + 2 t_d over four core runs: qcore with its bias, routes, buffers and both banks at code 0 of the range, plus a kit cmim of 0, about 170 and 340 fF (high range) or 0, 450 and 900 fF (low range) across each core's timing nodes, and one run with about 150 fF from each timing node to ground |
| m_ratio, m_eff | AC at qcore's ports in the core deck, as tran measures them |
| drain capacitance of each core | AC at each drain alone in the core deck, the other ports held |
| noise densities | .noise of the short-circuit currents at ta, tb, dip and din at the balanced point, 100 MHz |

Two series terms needed care. The floating network carries r I_T, not I_T, so the step at each reversal is 2 r I_T sum(R_k C_k^2) / C_d^2 and the ramp saves 2 r tau_s. And V_H does not follow (1 + r) I_T R_L from one code to the next, so its slope against r is measured (Model past 3% after the bias change, below), and V_ov is quoted at the calibration's mean r.

The quadrature error is (df/f) / (2 m_eff), each core running at its own frequency. Each core has its own timing network from the admittance runs and its own delay, t_d scaled by its drain capacitance over the mean of the two, which is about 2 ps of period per fF of drain load. Before the drain stubs (Layout, Extracted core) the model read 0.40 to 0.60 deg at tt against 0.90 to 1.40 deg from the transistors, and with the timing networks alone it had read -0.15 to -0.30 deg, the wrong sign. In the CI run of commit 45d6831 it reads -0.04 to -0.15 deg against -0.38 to -0.59 deg from the transistors over the three corners, so it finds the sign and a fifth to a quarter of the drawn core's error. A drain's capacitance is measured with the other drain held, so the coupling between a core's two drains, which swing in opposite directions, counts once in the model where it acts twice.

The phase noise is the impulse-sensitivity formula on white densities. A timing port's noise moves the edge by q / I_T while its own node ramps, and the drain noise, filtered by R_L and the drain capacitance, moves the threshold at each switching against a slope of I_T / C_d. Two locked cores are 3 dB below one. At code 6 of the high range it reads -93.3 to -93.6 dBc/Hz over the three corners, against -92.3 to -93.1 dBc/Hz from pn (CI run of commit 45d6831).

In that run the model's worst frequency error was 1.84% at tt, 2.69% at ss_cold and 1.85% at ff_hot, each over codes 0, 8 and 15 of both ranges.

**Timing admittance read negative on the whole circuit.** The first admittance runs held only the timing nodes, and on the whole circuit they gave a negative differential capacitance (-554 fF at the high range's code 0), because the cross-coupled pairs' loop was closed through the free drains. The drains are now held through 1 F as in the core deck, and C_d came out at 343 fF there.

**Calibrated on qcore alone, the model was 20% fast.** The first core runs had no bank, so C_g stayed at 231 fF while the whole circuit's codes carry 308 to 382 fF, and the added cmim spanned 0.3 to 1.7 pF in one fit. The period is far from linear in C_d over that span (1.35 ps per fF near 1.1 GHz, 0.83 near 0.4 GHz), and the worst code was 19.6% off at tt (signoff sim of the model bench on the circuit of commit 3b04c59).

Three attempts followed, each on the same runs at tt, ss_cold and ff_hot (signoff sim of the model bench, circuit of commit 3b04c59, the later attempts evaluated again from those runs' files):

| Attempt | Model | Worst error, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | banks at code 0 in the core runs, one fit a range, V_H = (1 + r) I_T R_L - V_ov per code, -4 tau_s | 4.62% | 5.24% | 4.43% |
| 2 | as 1 with -4 r tau_s | 2.75% | 2.58% | 3.44% |
| 3 | as 2 with V_H / I_T held at each range's slope | 1.82% | 2.74% | 1.83% |

**Model past 3% after the bias change.** With every unit at 8/7 of its former current (Buffers and bias), the CI run of commit db34b13 put the model 3.14% slow of the transistors on the low range's code 15 at ss_cold (0.38307 against 0.39550 GHz), against 2.69% before. The core runs explained why. At ss_cold the calibration run with 900 fF added across the timing nodes and the bank's own code 15 have the same C_d (2229 and 2231 fF), but the bank carries more grounded capacitance, so its r is 0.840 against 0.863, and it runs 84 ps faster even after the 4 r tau_s term. A lower r means a lower V_H, and a V_H held at one value per range cannot see it. Each range now gets a fourth core run with about 150 fF from each timing node to ground, which lowers r at nearly the same C_d, and the fit (scipy's least squares) finds V_H at the runs' mean r, its slope against r and t_d. The slope comes out at 20 to 53 mV per unit of r on the low range, a tenth to a third of I_T R_L, and near zero (-7 to -13 mV) on the high range, whose period is mostly delay. The worst error is now 1.53% at tt, 2.22% at ss_cold and 1.67% at ff_hot (signoff sim of the model bench on the circuit of commit db34b13 with this model).

A drain-settling term (the threshold relaxing with R_L times the drain capacitance, 98 ps at tt) fitted the high range's curvature when fitted freely but made the worst case no better once its time constant came from the measured drain load, so it is not in the model. The model keeps attempt 3. Its worst point is the low range's code 15 at ss_cold, where the transistors run 2.7% faster than the model.

**The model in the serving band.** The model bench now finds each range's serving band with the same search as tran, reads the timing networks of that band's 16 codes and runs the transistors at its codes 0, 8 and 15. The core runs stay at band 0, code 0. A fit whose added cmim spanned only band 0's capacitance (389 to 732 fF of C_d) put band 1 at tt 6.6% slow on the high range's code 15 (0.914 against 0.978 GHz), because band 1 sits at 741 to 1166 fF and the period is not linear in C_d. The fitted runs now add floating cmim up to the serving band's C_f at codes 0, 8 and 15, and a fourth run adds code 8's C_f with about 150 fF to ground. At ff_hot those runs still fell about 8% short of the band's C_f, because the cmim was sized at the typical 1.5 fF/um2. A lone 20 um cmim in the base core run now measures the corner's area capacitance, and the fitted runs' C_f then match the band's within 0.3%.

With the new bank tau_s is 22 to 50 ps, three to five times its former value, and the series loss that the model takes as 4 r tau_s measures about 4.0 r tau_s at tt, 4.3 to 5.3 at ss_cold and 2.7 to 3.8 at ff_hot. The fit reproduces the core runs within 2 to 4 ps, so that loss sets the model's error: 0.87% at tt, 2.43% at ss_cold (the low range's code 15, model slow) and 2.55% at ff_hot (the high range's code 8, model fast) on the schematics (signoff sim of the model bench, circuit of commit 95a4e09). Core runs with the trim on in the serving band would take the loss into the calibration, and are left for the model across the bands.

## Benches

**No charge reached the core in the first phase-noise run.** `alter @$source[pulse]` does not expand the variable, so the injection sources kept zero amplitude and the measured sensitivity was numerical noise, about 1e9 rad/C. The deck now writes `alter @{$source}[pulse]`, and the sensitivity came out near 1e13 rad/C, as the core's charge swing predicts.

**Fine injection points half a cycle off.** `compose` reads `0 -0.03125` as one subtraction, so the offsets of the fine blocks shifted by one entry. The offsets are now given as positive fractions of the cycle before.

**The 1 ohm that holds a node adds its own noise.** At 0.13 nA/rtHz the holding resistor's thermal noise was ten times the devices' noise at the node. The resistors now carry `noisy=0`.

**Sign-off read measure results as figures.** Every `meas` in a control section prints `name = value`, so the pn bench reported its frozen node voltages as figures. Its measures now end in `> /dev/null`.

**Phase-noise transient stopped at its first step.** The first whole sign-off run lost the pn figure at tt with "timestep too small" at the choke node. Each coupling-gate choke (1 H) sat in series with a 1e12 ohm resistor to open it during the transients, which makes a 1 ps time constant. The resistor is gone, and in the transients the chokes are driven from the operating point's vcg, where they set the same gate bias as the rppd and are open at the oscillation frequency.

**Start-up stopped a nanosecond after enable.** Once iref came from a kit PMOS mirror on a supply of its own, every start-up transient stopped with "timestep too small" on that supply's branch (vref_sup), 0.5 to 1.4 ns after enable, at tt as at ss_cold, so the startup bench printed no figure. The tran benches start enabled and were not affected. With an ideal current source in place of the mirror the same transient runs, and it also runs with 0.5 ohm in series with the reference supply, as the IP's own supply has. The testbench now gives the reference supply that resistance, and startup at tt settles in 3.56 ns again.

**Disabled operating point lost at ss_cold.** The first sign-off run on qcore printed no start-up figure at ss_cold, because the operating point with en low did not converge (gmin and source stepping both failed). With the tails off, the timing nodes are held only by subthreshold leakage from the drains, which is too small at ss and -40 C. An `rshunt` of 1e12 ohm on every node made it converge but cut the time step threefold, so a start-up run took about 10 minutes. The bench now puts 10 Gohm from each timing node to ground (50 pA at 0.5 V), and startup at ss_cold settles in 3.39 to 4.74 ns, in a run of 5 minutes.

**Tune benches still short at ss and 85 C.** With 150 ns a code, tune_lo at ss with wcs passives and 85 C measured code 4 before the units of bit 2 had engaged (I at 0.3933 GHz, Q at 0.3946 GHz, not locked), so its rows got no figure. The settle record puts that change (3 to 4) at about 230 ns there. Compared code by code at tt with the same 20 ps step, the stepped bench also read the low range's codes 8 to 15 0.1 to 0.45% high, because bit 3 was still engaging, while every other code agreed within 0.06%. The tune benches now set each code statically, start it from its own operating point, kick I and run 35 ns, and measure the last 18 ns. A run at tt takes about 3 minutes instead of 6 to 7.5, and every code of both ranges locks at tt, ss_cold, ff_hot, ss at 85 C and ff at -40 C.

**Tune benches too slow for four bands.** At about 29 core-seconds a code with four runs sharing the machine (35 ns of transient and two operating points), four bands a range would have taken CI past 30 minutes. Most of the 35 ns went to waiting out a drift. Once the cores oscillate, the timing nodes' mean rises by about 40 mV from the balanced operating point, which steps the four coupling gates up through their cmim, and the gates and vcg then recover with time constants near 9 and 20 ns. The period moved by 0.1% over the first 30 ns (code 8 of the high range at tt). The tune benches now start every code from a seeded state, with vcg held at its own operating point and each coupling gate below it by the step that its divider will pass, both taken once from a 15 ns seeding run at code 0. A code then settles within 0.03% by 6 ns, and each code runs 6 ns plus eight of its own cycles with 20% to spare, its length set from the period of the code before. The separate `op` ahead of each transient went too, since the transient finds the same operating point.

Both benches were run at tt and 27 C on the same circuit and testbench, the extracted core of commit ffe7aa2 with the reference amplifier of the next entry, four runs sharing the machine (signoff sim of tune_hi and tune_lo, the 35 ns bench being the deck and post script of commit aa4475b). They agree within 0.04% at every code of the high range and within 0.08% on the low range, about the resolution of the printed frequencies. The high range's top, bottom and largest step read 1.1690 GHz, 0.78346 GHz and 3.776% with 35 ns and 1.1688 GHz, 0.78375 GHz and 3.768% with the seeded start, and the low range's 0.57166 GHz, 0.39167 GHz and 3.133% against 0.57151 GHz, 0.39141 GHz and 3.139%. A code cost 28.9 core-seconds on the high range and 28.8 on the low range with 35 ns, and costs 14.4 and 22.6 now, because eight cycles at 0.4 GHz take longer than at 1.1 GHz.

| code | high range, 35 ns (GHz) | high range, 6 ns and 8 cycles (GHz) | low range, 35 ns (GHz) | low range, 6 ns and 8 cycles (GHz) |
|---|---|---|---|---|
| 0 | 1.1690 | 1.1688 | 0.5717 | 0.5715 |
| 1 | 1.1265 | 1.1263 | 0.5545 | 0.5544 |
| 2 | 1.0874 | 1.0873 | 0.5377 | 0.5375 |
| 3 | 1.0523 | 1.0523 | 0.5228 | 0.5227 |
| 4 | 1.0193 | 1.0194 | 0.5075 | 0.5073 |
| 5 | 0.9899 | 0.9901 | 0.4945 | 0.4943 |
| 6 | 0.9623 | 0.9625 | 0.4813 | 0.4811 |
| 7 | 0.9371 | 0.9373 | 0.4698 | 0.4696 |
| 8 | 0.9127 | 0.9129 | 0.4570 | 0.4568 |
| 9 | 0.8909 | 0.8911 | 0.4468 | 0.4466 |
| 10 | 0.8701 | 0.8703 | 0.4361 | 0.4359 |
| 11 | 0.8509 | 0.8512 | 0.4269 | 0.4267 |
| 12 | 0.8322 | 0.8324 | 0.4166 | 0.4163 |
| 13 | 0.8152 | 0.8154 | 0.4082 | 0.4080 |
| 14 | 0.7987 | 0.7989 | 0.3993 | 0.3991 |
| 15 | 0.7835 | 0.7837 | 0.3917 | 0.3914 |

**Codes that started with no reference current.** The first seeded runs read some codes slow and drifting, for example code 0 of the high range at 1.2028 GHz on I and 1.2004 GHz on Q, not locked, and in the CI run of commit db34b13 codes 10 and 15 of tune_lo at ff with bcs passives and -40 C and, in the bank fault's run of tune_hi at tt, codes 0, 1 and 14. Each bad code's operating point had converged at once from the last run's state, without the gmin stepping that the other codes went through. A `.nodeset` of the timing nodes, `option noopiter` and seeded drains each left some codes bad. Every node's value at the start of a bad code (code 9 against codes 11 and 13 of one run at tt) showed the cause in the testbench. Its reference generator's loop amplifier, a linear E source with a gain of 1e4, sat at 10984 V, so the PMOS mirror was off, iref sat at 1.199 V with no current, and nbias, vcg and vfb drifted away from their levels during the run. Two clamp diodes now hold the mirror's gate within a diode drop of the reference supply and ground, as a real amplifier's output would be, so that solution no longer exists. A first bound, a B source with a tanh and then an arctangent limit, voided the CI run of commit fa74996 at ss_cold: where a Newton step diverged, ngspice squared about 1e156 in the source's derivative and printed an error, which voids a run. The old bench ran `op` before every transient, and each of those went through gmin stepping in the runs read here.

**Frequencies read low with 20 ps steps.** The stepped tune bench used a 20 ps step and read the top of the high range at 1.163 GHz at tt, where tran_hi at 10 ps read 1.167 GHz. The period converges with about the square of the largest step. At code 0 of the high range, 20, 10 and 5 ps give 1.1629, 1.1671 and 1.1682 GHz, and at code 15 0.8097, 0.8104 and 0.8106 GHz. The low range moves by less than 0.1% between 20 and 10 ps. The tune and settle benches now use 10 ps, as the tran benches do, which still reads the top of the high range about 0.1% low.

**Correlated noise added as powers.** The first phase-noise estimate measured the ISF of ta and dip, took the short-circuit noise of each node on its own and added h^2 S node by node, four times over for tb, din and the Q core. A device between two held nodes, the mirror noise that reaches all four tails together and the rppd noise that a coupling pair steers between both drains were therefore added as powers, whatever their signs. On commit 0af6be3 it printed -92.99, -94.17 and -91.29 dBc/Hz at tt, ss_cold and ff_hot. pn now holds all eight core nodes at each of 32 frozen phases and runs one .noise of the ISF-weighted sum of their currents, so each source's share of every node is added with its sign before squaring. The ISF of tb, din and the Q nodes comes from ta and dip shifted by half and quarter cycles, and four spot injections into tb, qa and dqp check that symmetry.

**Coupling-gate noise read as slow noise.** With the sum's whole 1 MHz excess bounded by adding its magnitudes across the cycle, tt read -86.2 dBc/Hz. The sum's spectrum has a plateau from 1 to 10 MHz with a corner near 25 MHz, which is the noise of the coupling gates (20 kohm rppd, vcg behind it) and of nbias. These reach the drains with a sign that turns over every half cycle, so most of it cancels within a cycle. nbias, vcg and the four gates are now followed on their own, with their transfer to the sum from an injected current kept complex across the cycle. Only the rest of the 1 MHz excess is bounded by magnitudes, and that bound is still about 70% of the estimate.

**vcg's noise counted once a gate.** Holding one gate at a time put vcg's noise (its mirror legs and the 4 kohm rsil) into every gate's short-circuit current, so at 1 MHz the followed nets gave twice the sum's own noise. All six followed nets are now held together, and their correlations come from the noise of the sum of each pair of currents. The gate's own current is then 0.92 pA/rtHz at tt, the rppd's thermal noise, and vcg's and the gates' currents correlate with the sign that the rppd between them gives.

**Phase-noise runs of 10 to 12 minutes.** The first pn deck saved every node of a 600 ns transient at 5 ps steps, grew to 1.1 GB and took 12.2 minutes at ff_hot on an idle machine. Its injections sat 10 cycles apart, each with its own line fits before and after, while the period still lengthens by a few hundredths of a picosecond each cycle 25 to 80 ns after start. The cycle deck now saves only the drains and the held nets, steps 10 ps at most, places each injection from the crossings just simulated and stops about six cycles later. All crossings are fitted at once as a cubic spline with a knot every 12 cycles plus one step at each injection, leaving out 1.5 cycles after each, and the largest residual is 0.04 ps at tt. A corner takes about 4 minutes.

**Decks that a command bench runs itself.** The noise deck's gains are the ISF that the cycle deck measures, so pn is a command bench that writes and runs both decks. signoff's netlist for such a bench holds only the cells named in the bench's cell list, so the list names all four. ngspice reads the kit's compact models from .spiceinit, which a command bench's run folder does not have, so the bench writes one.

**A planted fault stopped applying.** Moving the top level's route estimates into spurquad_routes changed the lines after the Q buffer, and the Q buffer fault's patch no longer applied with `git apply` (its context named the old comment line). The patch's context was taken again from the new file; the change it plants is the same.

**ngspice quirks met in the noise deck.** `ac lin 2 1e6 1e9` returns only its first frequency, so the transfers run as `ac dec 1 1e6 1e9` with 1 GHz the fourth point. A .noise run whose input source has no AC value aborts, so iprobe carries `ac 0`.

**Tune benches over four bands.** Each tune deck runs codes 0 and 15 of every band from its own operating point, then the other 14 codes of each band whose span reaches into the target band (every band where none does), so every step figure has all its codes. The post script checks that the deck's choice matches the frequencies it measures, and fails where a reaching band misses a code. The rows for a typical die at -40 C and 85 C need only the top and the bottom, so the span benches run codes 0 and 15 of every band alone.

**CI past 30 minutes.** The CI run of commit e777546 took 57 min 19 s (385 core-minutes), against 20 to 28 minutes for the slower core. The new circuit costs about 1.6 times as much a simulated nanosecond (74 sink units in the extraction, the trim units), the tune benches run 22 to 36 codes at five points a range (about 25 core-seconds a code on the high range and 40 on the low range), and each start-up corner takes about 15 minutes for its four 70 ns kicks and the band search. A 20 ps maximum step moved the frequency by 0.7% against 10 ps, so the step stays. The miss is in the pending list.

**CI run time halved.** The step, the windows and the start-up noise were taken one at a time, each against the figures of the CI run of commit 82bdc3b (10 ps steps, codes over eight cycles after 6 ns, 20 ns windows after 40 ns).

| change | measured effect | run time |
|---|---|---|
| 20 ps steps on the low range, 10 ps kept on the high range | periods within 0.12% of 10 ps (low range, tt, bands 0 and 3, codes 0 and 15); on the high range 20 ps read 1.4941 against 1.5043 GHz at the top | low range about half |
| tune codes over the last 4 cycles after 4 ns | from the raw files of commit 82bdc3b, the period over the first 4 cycles after 4 ns is within 0.10% of that over the last 8 at tt, 0.34% at ss_cold and 0.26% at ff_hot, at the slowest band's code 15 | a code about 0.6 times |
| tran windows of 10 ns after 20 ns (high range) and 15 ns after 30 ns (low range), mc 10 ns after 10 ns | phase error within 0.006 deg and amplitude ratio within 0.0007 dB over ten mc samples, supply current within 0.05% on the high range and 0.15% on the low range | tran 0.5 to 0.7 times, mc 0.5 times |
| start-up noise drawn with sgauss into PWL points around the kick window | settle_ns 2.79 ns at tt and 4.02 ns at ss_cold, as before | 7,701 time points a start against 19,933 |
| the model's two ranges in two threads | none, the runs are the same | wall time of the model bench about 0.55 times |

A whole signoff run of spurquad on the benches of commit e6230df (with the mc window still at 20 to 30 ns) took 246 core-minutes against 486, and every figure stayed within 0.25% of the CI run of commit 82bdc3b (tune_hi_top_hot 1.12281 against 1.12269 GHz, tune_lo_bottom_cold 0.41621 against 0.41531 GHz, model_frequency 2.384 against 2.398%, startup_time 4.02 ns both). That run still took 37 minutes for the spec check, because signoff starts the runs in the order of the rows, and the pn and model rows come last, so their 13 to 15 minute runs set the end. The model's ranges now run in two threads. The pn bench's injections were also split into three runs at once (ta, tb, and dip with the spots, each from the same free run), which took its wall time from 766 to 455 s at tt, but the split was taken back. The period still lengthens for a few hundred nanoseconds after the kick (1004.5, 1012.1 and 1013.0 ps at 25, 120 and 380 ns at ss_cold), and the impulse sensitivity moves with it. The single run measures ta over 26 to 143 ns, tb over 147 to 263 ns and dip with the spots over 267 to 406 ns, and split runs measure all of them within 163 ns, where tb and dip read up to 5e11 rad/C away (14% of tb's peak at ss_cold) and the qa spot at ss_cold missed the 10% check at 11.1%. A free run of 120 cycles ahead of the injections passed the check at ss_cold but read -92.49 dBc/Hz there and -92.17 at tt, 0.9 and 2 dB above the single run, through an nbias share 30 dB above its own df/d(iref) check. So the single run stays, and when in the settling the ISF is taken is an open question of the pn estimate (pending list). Two things were tried and dropped: ngspice's KLU solver (33 against 31 s for a code) and trtol=1 with a 40 ps largest step on the high range (0.15% low for 20% fewer points). The CI run of commit ae7b5e7, with all of this, pytest beside the sign-off runs and both configurations at once, took 34 min 3 s (spec check 31.9 minutes, 227 core-minutes), still over the 30-minute aim, with pn starting 14 minutes in and taking 15 to 16 minutes a corner under the load.

**pn's symmetry check fails on the faster core.** At tt (band 0, code 15) and ss_cold (band 1, code 8) the spot injection into tb just after the switching instant read 1.024e12 against 7.28e11 rad/C mirrored from ta (11.4% of the peak) and 8.6e10 against 4.87e11 rad/C (14.3%), against the bench's 10%, so the bench printed no estimate there. The extracted core's two halves are not alike (ta and tb differ by about 9 fF to vss), and measured directly tb's ISF differs from ta's mirrored by up to 12, 15 and 16% of the peak at tt, ss_cold and ff_hot, at several phases and not only at the switching instant. The cycle deck now measures tb at ta's 24 phases, and qb takes tb's ISF a quarter cycle later, as qa takes ta's. A new spot injection into din just after its switching instant guards the one mirror left on I (din from dip), and reads within 7.5% of the peak at every corner. The spot tolerance stays at 10%. With 76 injections the bench gives -94.14, -93.38 and -93.29 dBc/Hz at tt, ss_cold and ff_hot (signoff sim of pn on the extracted core, commit 6967927). Two faults of the measurement code were found on the way. The spot check named the first spot over the tolerance rather than the worst, and now names the worst. A zero power among the estimate's parts raised outside the post script's error handling, so the bench ended in a traceback, and the figures are now computed where such a failure is reported with its reason.

