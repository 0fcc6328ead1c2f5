Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only
the specification and the plan. They worked concrete cases by hand and reported
only faults they could show. The table keeps every finding with the fix that went
into the plan and the test or run that must show it works. The rows marked as
later findings came up while the first circuit was built or in a second reading
of the plan.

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
     - tune_hi and tune_lo rows at every corner, the bank bench (C_f, C_g and
       r per code)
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
     - swing rows, the bank bench's r_min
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
       instant, .noise densities on the drains.
     - phase_noise row
   * - 14 (later)
     - Temperature alone moves R_L C_T of one die by about 1.48 between -40 and
       85 C. The CI corners pair cold with wcs and hot with bcs, which cancels
       the drift, so a typical die at either end of the range was never tuned.
     - serious
     - Tuning rows held at tt, -40 C and tt, 85 C in the project's own
       configuration. A static coarse trim that shifts the 16-code band is the
       planned fix and is not built yet.
     - rows tune_*_tt_temp (listed as open until the trim exists)
   * - 15 (later)
     - The amplitude rows read the tran benches, which have no mismatch, so
       I and Q match by symmetry. A 4% tail offset alone gives 0.37 dB.
     - serious
     - Row amplitude_mismatch holds mc.amp_ratio_db within 0.3 dB at three
       sigma over the 30 seeds.
     - amplitude_mismatch
   * - 16 (later)
     - The bank's grounded share r is near 0.78 at the worst high-range code,
       against the 0.9 budgeted. Switch junctions and overlap (about 0.8 fF per
       um), cmim bottom plates and keepers add up to about a fifth of C_f.
     - moderate
     - None in the first cut. The swing and tuning rows hold at the three
       corners with this r. Smaller unit switches trade it against their RC
       corner.
     - bank bench (r_min), swing and tune rows
   * - 17 (later)
     - A bank unit that turns on needs its inner bus drained through a pull-down
       of at least 200 kohm a unit, whose saturation current limits the edge to
       tens of nanoseconds, and past 100 ns at ss_cold. A tune bench with 25 ns
       steps read codes before their units had engaged.
     - moderate
     - Codes are static pins, so the tune benches measure each code from its
       own operating point, and the settle record measures the time a code
       change takes.
     - tune rows at every corner; the settle record (make settle)
   * - 18 (later)
     - The open bank buses follow ta and tb through their capacitors, so keeper
       drains go up to 0.25 V above vdd and closed buses 0.16 V below vss.
     - minor
     - None. Conduction at these levels is negligible, and no level inside the
       rails can be held without DC current.
     - a scratch forward-bias deck run at the three corners, not kept
   * - 19 (later)
     - While disabled the follower sources float near 1 V. At enable they step
       down about 0.46 V, which reaches the mixer gates as about 0.42 V of
       common mode, decaying with the 5.5 ns bias RC.
     - minor
     - None in the first cut. The step is common mode and the mixer's switches
       see it only as a bias transient.
     - startup bench (differential only)
