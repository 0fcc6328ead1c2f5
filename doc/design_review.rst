Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only
the specification and the plan. They worked concrete cases by hand and reported
only faults they could show. The table keeps every finding with the fix that went
into the plan and the test or run that must show it works. Rows 14 to 28 came
from a review of the first circuit and of the plan for the drawn core and the
model. Rows 29 to 35 came up while the first circuit was built. Rows 36 to 45
came from runs of the drawn core where CI does not look (its internal nodes at
the failing point) and from one review of the revised plan for the faster core
and the coarse trim, worked by hand from the plan's tables and the kit's model
cards. A row whose fix belongs to the model across the bands or the records on
the circuit as it ships stands in signoff/pending until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bank units switched to ground. The off side's own tail charges its
       grounded capacitance, so the on device carries (1 + r) I_T and the
       tuning ratio collapses (1.125 at V_ov = 0 at tt, high range).
     - fatal
     - Every bank and range unit floats between the timing nodes (cmim, NMOS
       switch, cmim). Weak pull-downs hold the inner nodes at ground when on,
       weak PMOS keepers at vdd when off, both above 200 kohm.
     - tune_hi and tune_lo rows at every corner, the bank bench, and the
       model bench's C_f, C_g and r per code on the whole circuit
   * - 2
     - The range bit selected the high range with 1, so the low-range units
       needed its complement, which only an inverter gives.
     - serious
     - The pin is lo (1 = low range). Low-range code units have two series
       NMOS gated by the code bit and lo, and two parallel PMOS keepers.
     - tran_lo and tune_lo rows
   * - 3
     - V_H was taken as 2 I_T R_L. Regeneration needs a V_ov of at least
       0.10 V, so V_H is smaller and the first C_d gave 1.6 GHz.
     - serious
     - V_H = (1 + r) I_T R_L - V_ov, C_d from that budget, m aimed at 0.4 to
       0.6 below the Schmitt limit.
     - tran_hi frequency and quadrature at tt, m_ratio printed by tran_hi
   * - 4
     - A fixed iref makes the core step follow rsil (0.68 to 1.35 of typical),
       costing swing at one end and headroom at the other.
     - serious
     - iref is specified as a bandgap voltage across rsil, emulated in every
       testbench by a kit rsil resistor at the run's corner.
     - swing rows at every corner, crossing runs with a fixed iref
   * - 5
     - V_T was budgeted at 0.45 V at ss_cold. With body effect it is near
       0.55 V, and a follower DC-coupled to a low drain cannot swing 0.40 Vpp.
     - fatal
     - V_T budgeted at ss, -40 C and the real source voltage. Follower gates
       AC-coupled and biased at vfb, single long-L follower sink.
     - swing rows and tran_hi at ss_cold
   * - 6
     - The bank was sized as a capacitance ratio of 1.5. The regeneration delay
       does not scale with C, so the frequency ratio falls to 1.35 to 1.40.
     - serious
     - Bank sized as a frequency ratio of 1.55 (capacitance near 1.7).
     - tune_hi and tune_lo rows at every corner
   * - 7
     - Grounded capacitance on the timing nodes was not budgeted and lowers r,
       which takes swing and V_H at ss_cold.
     - serious
     - r of at least 0.9 counted with every load as sized.
     - swing rows, the bank bench's r_min, the model's C_g per code
   * - 8
     - Enable charged 11 to 14 pF of sink gates from 100 uA, 70 to 85 ns.
     - serious
     - nbias stays charged while disabled. Every sink is cut by a series switch
       gated by en, so enable moves only small gates.
     - startup_time at every corner
   * - 9
     - With en low the reference had no DC path, so either a pin was pulled
       high or ngspice ran on from a state that is not powered down.
     - serious
     - The mirror conducts iref whatever en is. Decks with an operating point
       stop when it does not converge.
     - startup bench, bias bench
   * - 10
     - The two start-up kick polarities map onto each other by symmetry, so a
       wrong rotation or an in-phase lock would pass.
     - serious
     - Four kicks: I alone, Q alone, both in phase, Q a quarter period ahead.
       Each must end with I leading by 80 to 100 degrees.
     - startup_order at every corner
   * - 11
     - Quadrature, amplitude and swing were judged at the mid code only, and the
       tune benches read a frequency even from a single running core.
     - serious
     - tran_hi and tran_lo run codes 0, 8 and 15. The tune benches print no
       band for a code that is not locked in quadrature.
     - tran and tune rows at every corner
   * - 12
     - The mismatch budget sized the coupling pair for offset, while the I/Q
       frequency mismatch sets the error at about (df/f)/(2m).
     - serious
     - Core frequency matching budgeted. Split mismatch runs decide the sizes.
     - phase_error_mismatch, ``make mc-split``
   * - 13
     - Charge was injected on the timing nodes only. Drain noise acts near the
       switching instants, where 16 points a cycle are coarse.
     - serious
     - Injection on the drains too, five fine points around each switching
       instant, .noise densities on the drains. tb is measured as well, since
       on the drawn core its ISF differs from ta's mirrored by up to 16% of
       the peak, and a spot on din guards the drain mirror.
     - phase_noise row, and the model's phase noise beside pn (Model in the
       design notes)
   * - 14
     - A code moves by about 2.0 between ss with wcs passives at 85 C and ff
       with bcs passives at -40 C, so no code reaches 0.9 to 1.1 GHz at
       either. The CI corners pair cold with wcs and hot with bcs, which
       hides it.
     - fatal for those rows, out of reach by analysis
     - Rows tune_*_hot and tune_*_cold held in the locked limits. Three bank
       attempts recorded in the design notes (Tuning over temperature) showed
       that no 4-bit bank reaches them. The faster core with a two-bit coarse
       trim (rows 37 and 41 to 43) meets them on the extracted core.
     - rows tune_*_hot and tune_*_cold, the design notes
   * - 15
     - The tune benches stepped the code in one transient. At ss, wcs, 85 C on
       the low range code 4 had not engaged when it was measured.
     - serious
     - Each code is measured from its own operating point. The code-change
       settling time is recorded by its own bench.
     - tune rows at every corner, ``make settle`` (doc/settling.md)
   * - 16
     - The phase-noise estimate summed each node's squared contribution, which
       misweights the mirror noise (all four tails in phase) and the coupling
       gate rppd (both drains, opposite signs).
     - serious
     - At each frozen phase one .noise of the ISF-weighted sum of all eight
       held core-node currents combines each source's contributions with their
       signs. nbias, vcg and the four coupling gates are followed on their own,
       with signed transfers and their correlations, so the mirror's and the
       rppd's noise also keep their signs across the cycle. iref comes from a
       kit PMOS mirror with its noise, and the bias share is checked as
       df/d(iref) times the noise referred to the iref pin. The bias share is
       about 3% of the estimate or less, so nbias is not filtered.
     - phase_noise and phase_noise_stretch rows, pn.bias_share_dbc and
       pn.bias_check_dbc printed beside pn.l1m_dbc
   * - 17
     - The coupling gate passed only 0.64 of the sensed triangle, so the
       coupling the other core saw was about 0.30, not the printed 0.46.
     - serious
     - tran prints m_eff beside m_ratio. The gate cmim went to 0.4 pF and the
       bias rppd to 20 kohm (m_eff 0.41 on the schematic and 0.385 on the
       extracted core, bias RC near 9 ns).
     - m_eff printed by tran_hi and tran_lo at every corner, and used by the
       model's quadrature error
   * - 18
     - The iref pin sits near 0.74 V at ss_cold, and an ideal current source
       in the testbench hid whether a real source has the compliance.
     - serious
     - iref comes from a kit PMOS mirror output at the run's supply. tran
       prints the pin voltage (v_iref).
     - tran and startup at ss_cold, v_iref
   * - 19
     - ss with bcs passives at -40 C carries about 1.33 times the reference
       current, so the tail-sink drain is lowest there.
     - moderate
     - Recorded as a crossing. Sink and switch sizes kept for it.
     - ``make crossings`` (doc/crossings.md)
   * - 20
     - The first-cut high range tops out 5.7% above 1.1 GHz, and about 25 fF
       of extracted routing a drain would use up that margin.
     - serious at the layout step
     - Re-centred on the extracted core: five timing units a strip instead of
       eight (150 fF a core), crange 800 fF and Cu 22.6 fF (design notes,
       Layout).
     - tune rows on the extracted core at every corner
   * - 21
     - Without mismatch the netlist maps onto itself under an I/Q swap, so the
       corner rows read zero phase and amplitude error by construction.
     - moderate
     - Mismatch recorded at ss_cold, ff_hot and on the low range at code 15.
     - ``make mc-corners`` (doc/mismatch_corners.md)
   * - 22
     - The fixed timing capacitor sat in the bank, while the specification
       places a timing capacitor in each core.
     - moderate
     - The fixed capacitor moved into the drawn core, and the bank holds only
       switched units.
     - qcore's LVS and core bench (``signoff run signoff/qcore.toml``)
   * - 23
     - Size comments that did not match their sizes (448 ohm loads given as
       500 ohm, the coupling bias RC, the buffer bench's 400 ohm drive).
     - minor
     - Comments, design notes and the buffer bench corrected.
     - reading
   * - 24
     - @device probes in whole-circuit decks, which the extracted netlist
       renumbers, so a layout fault would crash tran instead of failing it.
     - fatal at the layout step
     - m_ratio and m_eff come from AC runs at the core ports. The coupling
       gates are labelled on metal in qcore's top cell.
     - tran_hi and pn on the extracted core; the layout fault caught by lvs
   * - 25
     - LVS merges parallel cmim by area and perimeter, so drawn units must be
       separate schematic instances, and dummies separate PCells.
     - serious
     - qcore's schematic repeats its units, from one parameter file shared
       with the layout script. Dummies are separate PCells, MOS on vss and
       rsil on vdd, and LVS drops them.
     - qcore's LVS
   * - 26
     - Series resistance in the timing path shortens the period by about
       4 sum(R_k C_k^2) / C_tot, up to 5% at ss_cold, which no single delay
       in the model absorbs.
     - serious
     - The model carries tau_s per code. The timing-node routes are strapped
       under 1 ohm (0.59 to 0.73 ohm with the kit's typical extraction data)
       and bounded by hand in the design notes (Layout).
     - model_frequency at every corner (1.84 to 2.69% in the CI run of
       commit 45d6831, low range included), with -4 r tau_s per code; the
       hand bound
   * - 27
     - Model parameters taken from netlists without the fixed capacitor or
       the drains' full load.
     - serious
     - Parameters from small-signal and period runs on the extracted core
       with the bank and its real loads. The core runs hold both banks at
       code 0 with a kit cmim added across the timing nodes, because a
       calibration on qcore alone was 20% off.
     - model_frequency at every corner (1.84 to 2.69% in the CI run of
       commit 45d6831)
   * - 28
     - The CI budget, about 170 core-minutes, would reach 290 to 350 with
       the new rows, the model and the extracted netlists.
     - serious
     - Tune from each code's own operating point (about 3 minutes a run), pn
       at about 4 minutes a corner, hot and cold tuning rows only at their
       bounding points. On the faster core a 20 ps step on the low range, tune
       codes over four cycles after 4 ns, tran and mc windows of 10 to 15 ns,
       start-up noise as PWL points, the model's ranges in two threads and
       pytest beside the sign-off runs.
     - the CI run time, under 30 minutes
   * - 29
     - Temperature alone moves R_L C_T of one die by about 1.48 between -40 and
       85 C. The CI corners pair cold with wcs and hot with bcs, which cancels
       the drift, so a typical die at either end of the range was never tuned.
     - serious
     - The locked rows tune_*_hot and tune_*_cold (row 14) bound a typical
       die at either end, and replace the configuration's own tt rows. A
       typical die at -40 C and 85 C is recorded with the crossings.
     - rows tune_*_hot and tune_*_cold, ``make crossings``
   * - 30
     - The amplitude rows read the tran benches, which have no mismatch, so
       I and Q match by symmetry. A 4% tail offset alone gives 0.37 dB.
     - serious
     - The locked row amplitude_mismatch holds mc.amp_ratio_db within 0.3 dB
       at three sigma over the 30 seeds.
     - amplitude_mismatch
   * - 31
     - The bank's grounded share r is near 0.78 at the worst high-range code,
       against the 0.9 budgeted. Switch junctions and overlap (about 0.8 fF per
       um), cmim bottom plates and keepers add up to about a fifth of C_f.
     - moderate
     - The swing and tuning rows hold at the three corners with this r. The
       unit switches were halved in the second bank attempt over
       temperature, which raises r and trades it against their RC corner.
     - bank bench (r_min), swing and tune rows
   * - 32
     - A bank unit that turns on needs its inner bus drained through a pull-down
       of at least 200 kohm a unit, whose saturation current limits the edge to
       tens of nanoseconds, and past 100 ns at ss_cold. A tune bench with 25 ns
       steps read codes before their units had engaged.
     - moderate
     - Codes are static pins, so the tune benches measure each code from its
       own operating point, and the settle record measures the time a code
       change takes.
     - tune rows at every corner; the settle record (make settle)
   * - 33
     - The open bank buses follow ta and tb through their capacitors, so keeper
       drains go up to 0.25 V above vdd and closed buses 0.16 V below vss.
     - minor
     - None. Conduction at these levels is negligible, and no level inside the
       rails can be held without DC current.
     - a scratch forward-bias deck run at the three corners, not kept
   * - 34
     - While disabled the follower sources float near 1 V. At enable they step
       down about 0.46 V, which reaches the mixer gates as about 0.42 V of
       common mode, decaying with the 5.5 ns bias RC.
     - minor
     - None in the first cut. The step is common mode and the mixer's switches
       see it only as a bias transient.
     - startup bench (differential only)
   * - 35
     - A code change that turns bank bits off shares their buses' charge with
       the two hold rails, each recharged by one weak PMOS. On the low range a
       change from code 7 to 8 takes about 740 ns at tt to settle within 0.2%,
       against about 110 ns on the high range.
     - minor
     - None in this cut: the code pins are static and every tuning row is
       measured from its own operating point. A stronger hold-rail pull-up
       would shorten it.
     - the settle record (make settle, Code-change settling)
   * - 36
     - tran_hi at ff with bcs passives, 85 C and 1.08 V gives 330 mVpp at code 0
       (1.15 GHz) on the extracted core, 412 mVpp at tt, 85 C, 1.08 V. No CI
       corner pairs fast and hot with the low supply, and the crossings record
       that held this point was of the schematic before the core was drawn.
     - serious
     - Followers in kit isolboxes with their bulk on the source (gain 0.78 to
       0.84), 0.6 pF input capacitors (divider 0.91 to 0.96), and every sink
       unit at 8/7 of its former current, which the drains at the top of the
       high range need most (design notes, Buffers and bias). 477 mVpp there.
     - rows swing_hi_low_supply and swing_lo_low_supply
   * - 37
     - The extracted core at ss with wcs passives and 85 C has C_g 300 fF
       against C_f 206 fF at code 0 (r 0.41) and 2 t_d is 602 of 1195 ps. The
       period is delay-bound, so no trim of capacitance lifts the high range's
       top there to 1.1 GHz.
     - fatal for tune_hi_top_hot
     - A faster core sized from measured sensitivities (the speed record,
       Period against added capacitance, and Sizing of a faster core in the
       design notes), then the two-bit coarse trim. Built: band 0, code 0
       runs at 1.123 GHz there on the extracted core (design notes, Faster
       core and coarse trim, as built).
     - tune_hi_top_hot, tune_lo_top_hot
   * - 38
     - Only the model shows phase noise against coupling, and it barely moves
       (-93.74 to -93.57 dBc/Hz from m_eff 0.10 to 0.43), while the
       specification claims that strong coupling lowers phase noise.
     - moderate
     - pn at the coupling record's three transistor widths beside the model.
       Pending with the records on the circuit as it ships.
     - the coupling record
   * - 39
     - The crossings, mismatch-at-corners, split and settling records are of the
       schematic before the core was drawn and the bank re-centred, and miss
       row 36's point.
     - moderate
     - Every record made again on the circuit as it ships, from one commit.
       Pending until the coarse trim has landed.
     - the records in doc/
   * - 40
     - The model's quadrature error is a quarter of the transistors' at every
       point tried (-0.05 to -0.13 against -0.48 to -0.54 deg at ss, wcs,
       85 C), and scipy is imported nowhere.
     - moderate
     - Each core's own drain load and the drain-to-drain coupling in the
       model's error, scipy where the model fits. Pending with the model across
       the bands.
     - model_phase_error_deg beside the transistors'
   * - 41
     - Scaling R_L and I_T by k = 0.75 gives 896 ps, short of 885 ps. Widths
       kept leave the sinks out of saturation at ss with bcs passives at -40 C;
       widths scaled grow the devices' share of the drain load.
     - serious
     - k sized from the period against cmim added at the drains and at the
       timing nodes (the speed record) with widths scaled, and the headroom
       crossing run again on the faster core (tran_hi, tran_lo and startup at
       ss with bcs passives and -40 C, in the design notes).
     - the speed record; tune_hi_top_hot; the crossings record
   * - 42
     - Off trim units hang their switch junctions on the timing nodes through
       their series cmim, an estimated 50 to 110 fF a node at band 0, code 0,
       which lowers r and the fastest top by 1 to 3%.
     - moderate
     - Counted in the band 0 budget from the grounded-capacitance slope of the
       speed record, and measured: every tune run carries the full bank, and
       band 0 at ss, wcs, 85 C runs at 1.123 GHz with the off trim units.
     - tune_hi_top_hot
   * - 43
     - A faster core moves band 0, code 0 at ff, 85 C, 1.08 V to about 1.55 GHz,
       where the follower's gain falls to about 0.73 (315 mVpp).
     - serious
     - The band-judging benches run the serving band, the slowest whose code 0
       reaches the top of the target band. The follower's gain no longer
       carries the body effect (row 36). tran, startup, mc and pn find the
       serving band themselves from short runs at code 0 and print it.
     - swing_hi, swing_hi_low_supply
   * - 44
     - With two bands reaching the target band at most corners, the tune
       benches run about 166 codes a range against 80, and CI would grow from
       about 25 to about 36 minutes.
     - serious
     - Each code now starts with the coupling gates and vcg seeded where they
       settle and runs a fixed count of cycles after 6 ns, in place of 35 ns
       (Benches in the design notes). Codes 0 and 15 of a band that does not
       reach the target band are run alone. With the faster core's heavier
       netlist the CI run still took 57 minutes, which stands in the pending
       list.
     - the CI run's time, in the README
   * - 45
     - V_H taken as the slope of the period against a floating cmim includes
       V_H's own rise with r, so either the delay is about 70% of the period or
       one code unit steps 5% at band 0, code 0 at ss, wcs, 85 C. The model
       row, judged in one band, would not show it.
     - serious
     - V_H per code from r, I_T R_L and V_ov from a floating and a grounded
       added cmim, the model compared in the fastest and the slowest band, the
       code unit set from band 0's measured first step. The model now fits V_H's
       slope against r from a fourth core run with grounded cmim (Model in the
       design notes). The model bench now compares in each range's serving
       band; the fastest and the slowest band stay pending.
     - model_frequency; tune_hi_step_hot
   * - 46
     - Each hot and cold tuning point ran at one supply. At the other, ff,
       -40 C bottomed at 0.915 GHz and ss, 85 C stepped 4.06%.
     - moderate
     - 0.45 um switch, Cu 37.5 fF, trims 14 and 28.
     - tune_*_low_supply, tune_*_high_supply
