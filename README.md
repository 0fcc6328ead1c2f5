# spurquad

spurquad is the quadrature LO generator of a low-IF receiver on IHP SG13G2. Two relaxation oscillators, I and Q, are locked 90 degrees apart by strong cross-coupling (m = Gmc/Gm near 0.53), which lowers phase noise and the sensitivity of quadrature to core mismatch without an inductor. It covers 0.9 to 1.1 GHz on the high range and 0.45 to 0.55 GHz on the low range, from a 1.08 to 1.32 V supply over -40 to 85 C, and drives the switch gates of a passive mixer through source followers and coupling capacitors. The circuit is hand-written SPICE on the kit's sg13_lv transistors, rsil and rppd resistors and cap_cmim capacitors. There is no logic.

```
 iref  en                             lo  ctrim[1:0]  code[3:0]
   |    |                              |      |         |
 +-v----v------+  nbias, vcg        +--v------v---------v---+  +-----------------------+
 | bias_mirror |------------+------>| cap_bank (I)          |  | cap_bank (Q)          |
 +-------------+            |       +-----+------------+----+  +----+------------+-----+
        | vfb               |            ta           tb           qa           qb
        |          +--------v--------------+------------+------------+------------+----+
        |          | qcore: core I and core Q, each with rsil loads and its fixed       |
        |          | timing cmim; coupling I->Q (straight) and Q->I (crossed) with      |
        |          | their gate cmim and rppd. Drawn common-centroid.                   |
        |          +-----+---------+---------------------------+---------+------------+
        |             dip|         |din                     dqp|         |dqn
        |          +-----v---------v-----+               +-----v---------v-----+
        +--------->| lo_buffer I         |--> lo_ip,lo_in| lo_buffer Q         |--> lo_qp,lo_qn
                   +---------------------+  (Cc, rppd    +---------------------+
                                             to vg)
```

## Results

Every row of the specification is judged at three corners: tt (1.20 V, 27 C), ss_cold (ss, wcs passives, 1.08 V, -40 C) and ff_hot (ff, bcs passives, 1.32 V, 85 C). The hot and cold tuning rows are judged at ss with wcs passives, 85 C and 1.08 V and at ff with bcs passives, -40 C and 1.32 V, and the project's rows at the other end of the supply range at ss with wcs passives, 85 C and 1.32 V and at ff with bcs passives, -40 C and 1.08 V. The low-supply swing rows are judged at ff with bcs passives, 85 C and 1.08 V, and the project's rows for a typical die at tt at -40 C and 85 C. Each figure is the worst over the points it is judged at.

The current column is the CI run of commit 3c6370d in a clean clone (`bash .ci/run`, signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0, 57 min 42 s on 8 cores), in which every bench simulates qcore from its extracted layout and the other blocks from their schematics. The earlier column is the CI run of commit ae7b5e7, on the bank as it was before its unit switches were narrowed to 0.45 um (0.55 um switches, a 36 fF code unit, trims of 12.5 and 25 units). That run held the hot and cold tuning points at one supply each, so the rows at the other supply end read 'not run' there. On that bank they gave a bottom of 0.915 GHz and a step of 4.06% on the high range (signoff sim of tune_hi, commit ae3f0dd). The margin is the current figure's distance to its limit. The band column gives the band that each bench served at tt, ss_cold and ff_hot, found by the bench itself.

| row | figure | limit | commit ae7b5e7 | commit 3c6370d | margin | status | band |
|---|---|---|---|---|---|---|---|
| quadrature | I and Q locked, Q lagging by 80 to 100 deg (1 = yes) | at least 1 | 1 | 1 |  | met | tran_hi 0, 1, 0 |
| tune_hi_top | high range, top over every band and code | at least 1.1 GHz | 1.504 (tt) | 1.498 (tt) | 0.398 GHz | met | all |
| tune_hi_bottom | high range, bottom | at most 0.9 GHz | 0.656 (ss_cold) | 0.633 (ss_cold) | 0.267 GHz | met | all |
| tune_hi_step | high range, largest step between codes of the bands that reach 0.9 to 1.1 GHz | at most 4 % | 3.66 (tt) | 3.41 (ff_hot) | 0.59 % | met | 0 and 1, 1 and 2, 0 and 1 |
| tune_hi_gap | high range, largest gap between successive frequencies over 0.9 to 1.1 GHz (a row of the project) | at most 4 % | 2.34 (tt) | 2.35 (tt) | 1.65 % | met | all |
| tune_lo_top | low range, top | at least 0.55 GHz | 0.785 (tt) | 0.784 (tt) | 0.234 GHz | met | all |
| tune_lo_bottom | low range, bottom | at most 0.45 GHz | 0.328 (ff_hot) | 0.311 (ff_hot) | 0.139 GHz | met | all |
| tune_lo_step | low range, largest step | at most 4 % | 3.50 (tt) | 3.46 (tt) | 0.54 % | met | 0 and 1, 1, 1 |
| tune_lo_gap | low range, largest gap over 0.45 to 0.55 GHz (a row of the project) | at most 4 % | 2.60 (ss_cold) | 2.54 (ss_cold) | 1.46 % | met | all |
| tune_hi_top_hot | high range top, ss with wcs passives, 85 C and 1.08 V | at least 1.1 GHz | 1.123 | 1.118 | 0.018 GHz | met | 0 |
| tune_hi_bottom_cold | high range bottom, ff with bcs passives, -40 C and 1.32 V | at most 0.9 GHz | 0.880 | 0.841 | 0.059 GHz | met | 3 |
| tune_hi_step_hot, _cold | high range step at those two points | at most 4 % | 3.52, 1.48 | 3.13, 1.40 | 0.87 % | met | 0; 2 and 3 |
| tune_hi_top_hot_high_supply | high range top, ss with wcs passives, 85 C and 1.32 V (a row of the project) | at least 1.1 GHz | not run | 1.129 | 0.029 GHz | met | 0 |
| tune_hi_bottom_cold_low_supply | high range bottom, ff with bcs passives, -40 C and 1.08 V (a row of the project) | at most 0.9 GHz | not run | 0.881 | 0.019 GHz | met | 3 |
| tune_hi_step_hot_high_supply, _cold_low_supply | high range step at those two points (rows of the project) | at most 4 % | not run | 3.80, 1.34 | 0.20 % | met | 0; 2 and 3 |
| tune_lo_top_hot | low range top, ss with wcs passives, 85 C and 1.08 V | at least 0.55 GHz | 0.586 | 0.585 | 0.035 GHz | met | 0 |
| tune_lo_bottom_cold | low range bottom, ff with bcs passives, -40 C and 1.32 V | at most 0.45 GHz | 0.416 | 0.393 | 0.057 GHz | met | 3 |
| tune_lo_step_hot, _cold | low range step at those two points | at most 4 % | 3.42, 1.87 | 3.36, 1.83 | 0.64 % | met | 0; 2 and 3 |
| tune_lo_top_hot_high_supply | low range top, ss with wcs passives, 85 C and 1.32 V (a row of the project) | at least 0.55 GHz | not run | 0.575 | 0.025 GHz | met | 0 |
| tune_lo_bottom_cold_low_supply | low range bottom, ff with bcs passives, -40 C and 1.08 V (a row of the project) | at most 0.45 GHz | not run | 0.421 | 0.029 GHz | met | 3 |
| tune_lo_step_hot_high_supply, _cold_low_supply | low range step at those two points (rows of the project) | at most 4 % | not run | 3.63, 1.70 | 0.37 % | met | 0; 2 and 3 |
| tune_hi_top_tt_hot, _bottom_tt_cold | typical die, high range top at 85 C and bottom at -40 C (rows of the project) | at least 1.1, at most 0.9 GHz | 1.300, 0.748 | 1.295, 0.716 | 0.195, 0.184 GHz | met | 0; 3 |
| tune_lo_top_tt_hot, _bottom_tt_cold | typical die, low range top at 85 C and bottom at -40 C (rows of the project) | at least 0.55, at most 0.45 GHz | 0.681, 0.334 | 0.680, 0.314 | 0.130, 0.136 GHz | met | 0; 3 |
| phase_error_hi | phase error, high range, codes 0, 8, 15 | within 2 deg | -0.46 (ff_hot) | -0.44 (ff_hot) | 1.56 deg | met | 0, 1, 0 |
| phase_error_lo | phase error, low range | within 2 deg | -0.45 (ff_hot) | -0.44 (tt) | 1.56 deg | met | 0, 1, 1 |
| phase_error_mismatch | phase error, mean and 3 sigma of 30 seeds, tt, code 8 | within 3 deg | -1.15 to 0.34 | -1.14 to 0.36 | 1.86 deg | met | 0 in every seed |
| phase_error_stretch | phase error, stretch goal | within 1 deg | -0.46 (ff_hot) | -0.44 (ff_hot) | 0.56 deg | met (stretch) | 0, 1, 0 |
| amplitude_hi | I/Q amplitude ratio, high range | within 0.3 dB | 0.057 (ff_hot) | 0.055 (ff_hot) | 0.245 dB | met | 0, 1, 0 |
| amplitude_lo | I/Q amplitude ratio, low range | within 0.3 dB | 0.019 (ff_hot) | 0.022 (tt) | 0.278 dB | met | 0, 1, 1 |
| amplitude_mismatch | amplitude ratio, mean and 3 sigma of 30 seeds, tt | within 0.3 dB | -0.04 to 0.10 | -0.04 to 0.10 | 0.20 dB | met | 0 in every seed |
| swing_hi | smaller differential swing at the mixer gates, high range | at least 400 mVpp | 559 (ff_hot) | 562 (ff_hot) | 162 mVpp | met | 0, 1, 0 |
| swing_lo | the same, low range | at least 400 mVpp | 736 (ff_hot) | 738 (ff_hot) | 338 mVpp | met | 0, 1, 1 |
| swing_hi_low_supply | the same, high range, ff with bcs passives, 85 C, 1.08 V | at least 400 mVpp | 459 | 462 | 62 mVpp | met | 0 |
| swing_lo_low_supply | the same, low range, at that point | at least 400 mVpp | 653 | 654 | 254 mVpp | met | 1 |
| startup_time | enable to 90% amplitude, four kicks, code 8 | at most 50 ns | 4.02 (ss_cold) | 4.20 (ss_cold) | 46 ns | met | 0, 1, 0 |
| startup_order | I leads Q after every start (1 = yes) | at least 1 | 1 | 1 |  | met | 0, 1, 0 |
| phase_noise | phase noise at 1 MHz from 1 GHz, an estimate, at the serving band's code nearest 1 GHz | at most -85 dBc/Hz | -93.29 (ff_hot) | -92.88 (ss_cold) | 7.88 dB | met | 0 code 15, 1 code 7, 0 code 15 |
| phase_noise_stretch | the same, stretch goal at tt | at most -92 dBc/Hz | -94.14 | -94.13 | 2.13 dB | met (stretch) | 0 code 15 |
| power | supply power at tt, high range | at most 9 mW | 8.26 | 8.26 | 0.74 mW | met | 0 |
| model_frequency | the model's frequency against the transistors, codes 0, 8, 15 of each range's serving band | at most 3 % | 2.38 (ss_cold) | 2.74 (ss_cold) | 0.26 % | met | high 0, 1, 0; low 0, 1, 1 |
| bank_hi_capacitance | one bank's differential capacitance at code 15 of the high range, band 0, at 1 GHz (a row of the project) | at least 450 fF | 538 (ff_hot) | 541 (ff_hot) | 91 fF | met | 0 |

Every row is met, and spurquad and qcore both sign off (SIGNOFF PASS) in that run, with all three planted faults caught. The faster core and the coarse trim close the hot and cold tuning rows, which no 4-bit bank could reach (design notes, Tuning over temperature), at both ends of the supply range since the bank's unit switch was narrowed (design notes, Tuning missed at the other end of the supply range). The high range has 1.6% to spare at its top at ss with wcs passives, 85 C and 1.08 V and 2.1% at its bottom at ff with bcs passives, -40 C and 1.08 V, and its largest step at ss with wcs passives, 85 C and 1.32 V is 3.80%. phase_noise is met at every corner (-94.13, -92.88 and -93.16 dBc/Hz at tt, ss_cold and ff_hot). When in the settling after the kick the impulse sensitivity is taken moves the estimate by up to 2 dB, which stands as an open question in the pending list.

The whole CI run took 57 min 42 s, against the aim of 30 minutes and 34 min 3 s for commit ae7b5e7. The spec check took 54.8 minutes. signoff starts the runs in the order of the rows, and the project's rows come after the locked ones, so the four tune runs at the other end of the supply range start 44 to 47 minutes in, as pn and the model finish, and set the end. The miss stands in the pending list with its figures.

![I and Q at the mixer gates, tran_hi at tt, code 8](doc/tran_hi_tt_code8.png)

The plots were drawn on the slower core (commit eb45d39) and are redrawn with the records.

The coupling that the other core sees is m_eff = m_ratio C_c / (C_c + C_gg). tran prints both from AC runs at qcore's ports: m_ratio is 0.527 and m_eff 0.445 at tt on the extracted core (0.437 to 0.453 over the three corners, CI run of commit e777546).

The model (spurquad/model.py) gives each core's period as T = 4 C_d V_H / I_T + 2 t_d - 4 r tau_s, with V_H following r with a slope that a core run with grounded cmim measures, and every parameter from block runs of its own bench at the corner it is judged at (Model in the design notes). The bench finds each range's serving band as tran does and holds the model within 3% of the transistors at codes 0, 8 and 15 of that band, and prints its quadrature error and phase noise beside them as estimates.

pn is an estimate, not a periodic noise analysis. It runs the serving band's code nearest 1 GHz, found by the deck, and counts its windows in cycles. It measures the impulse sensitivity (ISF) of ta, tb and dip by charge injection, takes the other five core nodes from them by symmetry (Q a quarter cycle after I, din half a cycle from dip) with four spot injections as a check, and runs .noise at 32 frozen phases of the ISF-weighted sum of all eight held node currents, so each noise source's shares of the nodes it reaches add with their signs. The noise of nbias, vcg and the four coupling gates is followed with signed transfers across the cycle. The rest of the noise in excess of the 1 GHz floor at 1 MHz is added with its magnitudes in phase, which bounds it from above. At ff_hot on the faster core that bound is 64% of the estimate, the bias and coupling-gate nets 11% and the bias path 10% (7.5% from nbias), checked a second way as the tuning slope df/d(iref) from a 1 uA step times the noise referred to the iref pin.

qcore, the drawn core, is 217 by 124 um (26,897 um2, the LVS figure of the CI run). It passes the kit's DRC with no error and LVS, and `signoff run signoff/qcore.toml` ends SIGNOFF PASS with core_quadrature met at the three corners on its extraction. Its layout and the hand bound of the timing-node resistance are in the design notes (Layout).

![qcore layout](doc/qcore_layout.png)

The records outside CI in doc/ are of the circuit before the faster core and the coarse trim, and each names its commit. The crossings record (Crossings of the sign-off corners, schematic, commit c450aa3) runs tran_hi, tran_lo and start-up at seven crossings and the tune benches at tt, -40 C and 85 C. The mismatch record (Mismatch at the corners, schematic, commit c450aa3, 30 seeds a case) holds the phase error within -0.86 to 0.74 deg and the amplitude ratio within 0.17 dB at ss_cold, ff_hot and on the low range at code 15. The split runs (Split mismatch runs, schematic, commit 7f92b44) put three sigma of the phase error at 0.15 deg with mismatch on the coupling pairs alone and 0.61 deg with mismatch on the rest alone, so the cores' frequency matching sets the quadrature error. The settling record (Code-change settling, schematic, commit dc9a173) is described in the design notes. The model's records (Tuning map of the model, Frequency against supply and Coupling sweep, commits 3b04c59 to 35b3c42) give every code from -40 to 85 C at the three corner processes, the frequency from 1.08 to 1.32 V at tt, and the quadrature error and phase noise against m_eff. On the faster core only the headroom crossing (ss with bcs passives at -40 C) has been run again so far, and it is in the design notes. Making every record again on the circuit as it ships is listed in the pending list.

## Operating conditions

| quantity | value |
|---|---|
| supply vdd | 1.08 to 1.32 V (1.20 V typical) |
| temperature | -40 to 85 C |
| iref | 100 uA at 27 C, a bandgap voltage across rsil, so it follows 1/R of rsil |
| vg | 0.55 V in the testbenches, set by the receiver |
| mixer load | one passive mixer's switch gates, two 32 um by 0.13 um sg13_lv_nmos a pin (about 100 fF) |
| pin drive | en, lo, code and ctrim pins through 1 kohm from the supply rails, static in use |

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 100 uA at 27 C into the bias mirror's diode. The pin sits at 0.670 V at tt, 0.743 V at ss_cold and 0.602 V at ff_hot (v_iref from tran_hi in the CI run of commit 2efee92), so a source that feeds it must stay in saturation with 0.33 V across it at 1.08 V. The testbench's kit PMOS mirror (24 um by 1 um) does |
| en | in | enable, static, 1 = running |
| lo | in | static, 0 = high range (1 GHz), 1 = low range (500 MHz) |
| code0 to code3 | in | static bank code, binary, code 0 is the highest frequency |
| ctrim0, ctrim1 | in | static coarse trim, binary, band 0 (both low) is the fastest; the receiver picks the band and the code for the die and the temperature it finds |
| vg | in | mixer gate bias, set by the receiver |
| lo_ip, lo_in, lo_qp, lo_qn | out | mixer switch gates, AC-coupled onto vg |

## Running it

On a fresh machine the two commands are

```
make tran     # whole circuit, RANGE=hi|lo CODE=n CORNER=tt|ss|ff VDD= T= (defaults hi, 8, tt)
make test     # pytest on the measurement code
```

`make tran` draws qcore first (`make layout`, KLayout on layout/qcore.py, writing build/layout/qcore.gds), because every whole-circuit bench simulates its extraction. `make pex CORNER=tt` draws the core, runs `signoff run signoff/qcore.toml` (DRC, LVS, extraction and the core bench at the three corners) and then tran_hi on the extracted core at the corner given, and `make layout-plot` redraws doc/qcore_layout.png.

and the records outside CI, each written into doc/ by tools/records.py (tools/speed_record.py for make speed) with at most two simulations at a time (four for make speed):

```
make crossings    # tran_hi, tran_lo, startup at the corner crossings, tune at tt, -40 and 85 C: doc/crossings.md
make mc-corners   # mismatch bench, 30 seeds at ss_cold, ff_hot and low range code 15: doc/mismatch_corners.md
make mc-split     # mismatch on the coupling pairs alone and on the rest alone, 30 seeds: doc/mismatch_split.md
make settle       # time from a code change to a settled frequency at five conditions: doc/settling.md
make speed        # period at code 0 against cmim added at the drains and timing nodes, ss, wcs, 85 C, extracted core: doc/speed_sensitivity.md
make model-map    # the model at every code, three corners, -40 to 85 C, transistors beside it: doc/model_tuning_map.md
make model-supply # the model against supply at tt: doc/model_supply.md
make model-coupling # quadrature error and phase noise against m_eff, three schematic points: doc/coupling_sweep.md
make plots        # the datasheet's waveform and mismatch plots from tran_hi, startup and mc at tt
```

`make model RANGE=hi CORNER=ss` runs the model bench at that corner (VDD and T as for `make tran`) and prints the range's frequency, quadrature error and phase noise at every code.

Each installs the Python packages it needs (requirements.txt). `make tune`, `make span` (codes 0 and 15 of every band, as the rows for a typical die at -40 C and 85 C use them), `make startup`, `make mc`, `make pn` and `make model` run the other benches, and `make signoff` the whole sign-off. CORNER=ss selects the slow corner (ss, wcs passives) and CORNER=ff the fast one (ff, bcs passives), and VDD and T override its supply and temperature. `make mc` takes CORNER, RANGE and CODE as `make tran` does, and SAMPLES (default 30). Its defaults are the CI row's (tt, high range, code 8). A record made with fewer samples than the CI row's 30, or for some conditions only (`python3 tools/records.py crossings --only ss_hot`), goes to build/records/ and never into doc/. `make settle` is written by tools/settle_record.py (15 runs of about 6 minutes, two at a time); no row judges it, so CI does not run it.

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/spurquad.toml` simulates every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level spurquad.sp |
| benches/ | ngspice decks of the benches, and the shared testbench |
| spurquad/ | the measurements (numpy) that every bench runs as its post script, and the model |
| tests/ | pytest of the measurements and of the record generator, with inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| layout/ | the KLayout script that draws qcore from the kit's PCells |
| doc/ | datasheet, design review, design notes, the records and the plots |
| tools/ | setup, the waveform and layout plots, and the generators of the records |
