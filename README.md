# spurquad

spurquad is the quadrature LO generator of a low-IF receiver on IHP SG13G2. Two relaxation oscillators, I and Q, are locked 90 degrees apart by strong cross-coupling (m = Gmc/Gm near 0.46), which lowers phase noise and the sensitivity of quadrature to core mismatch without an inductor. It covers 0.9 to 1.1 GHz on the high range and 0.45 to 0.55 GHz on the low range, from a 1.08 to 1.32 V supply over -40 to 85 C, and drives the switch gates of a passive mixer through source followers and coupling capacitors. The circuit is hand-written SPICE on the kit's sg13_lv transistors, rsil and rppd resistors and cap_cmim capacitors. There is no logic.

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

Every row of the specification is judged at three corners: tt (1.20 V, 27 C), ss_cold (ss, wcs passives, 1.08 V, -40 C) and ff_hot (ff, bcs passives, 1.32 V, 85 C). The hot and cold tuning rows are judged at ss with wcs passives at 85 C and at ff with bcs passives at -40 C, and the low-supply swing rows at ff with bcs passives, 85 C and 1.08 V. Each figure is the worst over the corners it is judged at.

The current column is the CI run of commit 2efee92 in a clean clone (`bash .ci/run`, signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0, 28 min 16 s on 8 cores), in which every bench simulates qcore from its extracted layout and the other blocks from their schematics. The CI run of commit 36e3683, on the same circuit and benches, gave every figure of the table, m_eff and v_iref again, and took 20 min 35 s. The earlier column is the CI run of commit 45d6831, before the swing fix at ff, 85 C and 1.08 V (followers in isolboxes, 0.6 pF input capacitors and every sink unit at 8/7 of its current), the seeded tune benches and the model's grounded calibration. The margin is the current figure's distance to its limit.

| row | figure | limit | commit 45d6831 | commit 2efee92 | margin | status |
|---|---|---|---|---|---|---|
| quadrature | I and Q locked, Q lagging by 80 to 100 deg (1 = yes) | at least 1 | 1 | 1 | | met |
| tune_hi_top | high range, top of the 16 codes | at least 1.1 GHz | 1.140 (tt) | 1.169 (tt) | 0.069 GHz | met |
| tune_hi_bottom | high range, bottom of the 16 codes | at most 0.9 GHz | 0.813 (ss_cold) | 0.838 (ss_cold) | 0.062 GHz | met |
| tune_hi_step | high range, largest step between codes | at most 4 % | 3.83 (tt) | 3.77 (tt) | 0.23 % | met |
| tune_hi_gap | high range, largest gap between successive frequencies over 0.9 to 1.1 GHz (a row of the project) | at most 4 % | | 3.59 (tt) | 0.41 % | met |
| tune_lo_top | low range, top | at least 0.55 GHz | 0.562 (tt) | 0.571 (tt) | 0.021 GHz | met |
| tune_lo_bottom | low range, bottom | at most 0.45 GHz | 0.415 (ff_hot) | 0.421 (ff_hot) | 0.029 GHz | met |
| tune_lo_step | low range, largest step | at most 4 % | 3.27 (ss_cold) | 3.38 (ss_cold) | 0.62 % | met |
| tune_lo_gap | low range, largest gap over 0.45 to 0.55 GHz (a row of the project) | at most 4 % | | 3.38 (ss_cold) | 0.62 % | met |
| tune_hi_top_hot | high range top, ss with wcs passives at 85 C | at least 1.1 GHz | 0.845 | 0.870 | -0.230 GHz | out of reach |
| tune_hi_bottom_cold | high range bottom, ff with bcs passives at -40 C | at most 0.9 GHz | 1.118 | 1.138 | -0.238 GHz | out of reach |
| tune_hi_step_hot, _cold | high range step at those two points | at most 4 % | 3.87, 3.67 | 3.77, 3.64 | 0.23 % | met |
| tune_lo_top_hot | low range top, ss with wcs passives at 85 C | at least 0.55 GHz | 0.416 | 0.426 | -0.124 GHz | out of reach |
| tune_lo_bottom_cold | low range bottom, ff with bcs passives at -40 C | at most 0.45 GHz | 0.573 | 0.571 | -0.121 GHz | out of reach |
| tune_lo_step_hot, _cold | low range step at those two points | at most 4 % | 2.98, 3.03 | 3.07, 3.12 | 0.88 % | met |
| phase_error_hi | phase error, high range, codes 0, 8, 15 | within 2 deg | -0.56 (ff_hot) | -0.55 (ff_hot) | 1.45 deg | met |
| phase_error_lo | phase error, low range | within 2 deg | -0.59 (ff_hot) | -0.58 (ff_hot) | 1.42 deg | met |
| phase_error_mismatch | phase error, mean and 3 sigma of 30 seeds, tt, code 8 | within 3 deg | -1.03 to 0.05 | -1.03 to 0.05 | 1.97 deg | met |
| phase_error_stretch | phase error, stretch goal | within 1 deg | -0.56 (ff_hot) | -0.55 (ff_hot) | 0.45 deg | met (stretch) |
| amplitude_hi | I/Q amplitude ratio, high range | within 0.3 dB | 0.102 (ff_hot) | 0.086 (ff_hot) | 0.214 dB | met |
| amplitude_lo | I/Q amplitude ratio, low range | within 0.3 dB | 0.031 (ff_hot) | 0.029 (ff_hot) | 0.271 dB | met |
| amplitude_mismatch | amplitude ratio, mean and 3 sigma of 30 seeds, tt | within 0.3 dB | -0.07 to 0.14 | -0.06 to 0.12 | 0.18 dB | met |
| swing_hi | smaller differential swing at the mixer gates, high range | at least 400 mVpp | 434 (ff_hot) | 578 (ff_hot) | 178 mVpp | met |
| swing_lo | the same, low range | at least 400 mVpp | 570 (ff_hot) | 719 (ff_hot) | 319 mVpp | met |
| swing_hi_low_supply | the same, high range, ff with bcs passives, 85 C, 1.08 V | at least 400 mVpp | 330 (signoff sim at commit aa4475b, same circuit) | 477 | 77 mVpp | met |
| swing_lo_low_supply | the same, low range, at that point | at least 400 mVpp | | 638 | 238 mVpp | met |
| startup_time | enable to 90% amplitude, four kicks | at most 50 ns | 3.71 (ss_cold) | 6.57 (ss_cold) | 43 ns | met |
| startup_order | I leads Q after every start (1 = yes) | at least 1 | 1 | 1 | | met |
| phase_noise | phase noise at 1 MHz from 1 GHz, an estimate (code 6) | at most -85 dBc/Hz | -92.3 (ff_hot) | -92.7 (ff_hot) | 7.7 dB | met |
| phase_noise_stretch | the same, stretch goal at tt | at most -92 dBc/Hz | -93.1 | -93.5 | 1.5 dB | met (stretch) |
| power | supply power at tt, high range | at most 9 mW | 5.47 | 6.30 | 2.7 mW | met |
| model_frequency | the model's frequency against the transistors, codes 0, 8, 15 of both ranges | at most 3 % | 2.69 (ss_cold) | 2.22 (ss_cold) | 0.78 % | met |

Every miss is listed in `signoff/pending`, which CI prints, with its figure. The four hot and cold tuning rows are out of reach for any 4-bit binary bank with 4% steps, as the design notes work out (Tuning over temperature), and three recorded attempts kept the best bank. The locked rows list those attempts as out_of_reach, which signoff reads as file names, so it reports each row as an error, not as out of reach; the pending list says so. A typical die at -40 C and at 85 C is out of reach for the same reason, and is listed with its figures from the model's tuning map. The faster core and the coarse trim that will close them are sized in the design notes (Sizing of a faster core) from the speed record (Period against added capacitance, extracted core, commit 026a9c2).

The tune benches start every code with the coupling gates and vcg seeded where they settle and run eight of its own cycles after 6 ns, in place of 35 ns. At tt they agree with the 35 ns bench within 0.04% at every code of the high range and 0.08% of the low range, at 14.4 and 22.6 core-seconds a code against 28.9 and 28.8 (design notes, Benches). Their ten runs took 35 of the 110 minutes of simulation in the spec check (32%) in the CI run of commit 36e3683, and 42 of 146 (29%) in that of commit 2efee92, each summed from the times of the run folders' files; the bank fault reruns tune_hi at the three corners on top.

![I and Q at the mixer gates, tran_hi at tt, code 8](doc/tran_hi_tt_code8.png)

The coupling that the other core sees is m_eff = m_ratio C_c / (C_c + C_gg). tran prints both from AC runs at qcore's ports: m_ratio is 0.469 and m_eff 0.388 at tt on the extracted core (0.380 to 0.392 over the three corners, CI run of commit 2efee92), because the coupling gate buses add about 30 fF a gate. The design notes say why it stays below 0.4.

The model (spurquad/model.py) gives each core's period as T = 4 C_d V_H / I_T + 2 t_d - 4 r tau_s, with V_H following r with a slope that a core run with grounded cmim measures, and every parameter from block runs of its own bench at the corner it is judged at (Model in the design notes). It is held within 3% of the transistors at codes 0, 8 and 15 of both ranges, and prints its quadrature error and phase noise beside them as estimates.

pn is an estimate, not a periodic noise analysis. It measures the impulse sensitivity (ISF) of ta and dip by charge injection, takes the other six core nodes from them by symmetry with four spot injections as a check, and runs .noise at 32 frozen phases of the ISF-weighted sum of all eight held node currents, so each noise source's shares of the nodes it reaches add with their signs. The noise of nbias, vcg and the four coupling gates is followed with signed transfers across the cycle. The rest of the noise in excess of the 1 GHz floor at 1 MHz is added with its magnitudes in phase, which bounds it from above, and that bound is about 70% of the estimate at each corner, so the estimate errs high. The bias path is 1 to 3% of the estimate, checked a second way as the tuning slope df/d(iref) from a 1 uA step times the noise referred to the iref pin.

qcore, the drawn core, is 140 by 117 um (16,352 um2, the LVS figure of the CI run). It passes the kit's DRC with no error and LVS, and `signoff run signoff/qcore.toml` ends SIGNOFF PASS with core_quadrature met at the three corners on its extraction. Its layout and the hand bound of the timing-node resistance are in the design notes (Layout).

![qcore layout](doc/qcore_layout.png)

The records outside CI are in doc/. The crossings record (Crossings of the sign-off corners, schematic, commit c450aa3) runs tran_hi, tran_lo and start-up at seven crossings and the tune benches at tt, -40 C and 85 C. Every run locked in quadrature and started with I leading, and the only misses are the tuning of a typical die at -40 C and 85 C. The mismatch record (Mismatch at the corners, schematic, commit c450aa3, 30 seeds a case) holds the phase error within -0.86 to 0.74 deg and the amplitude ratio within 0.17 dB at ss_cold, ff_hot and on the low range at code 15. The split runs (Split mismatch runs, schematic, commit 7f92b44) put three sigma of the phase error at 0.15 deg with mismatch on the coupling pairs alone and 0.61 deg with mismatch on the rest alone, so the cores' frequency matching sets the quadrature error. The settling record (Code-change settling, schematic, commit dc9a173) is described in the design notes. The model's records (Tuning map of the model, Frequency against supply and Coupling sweep, model and transistors with the extracted core, commits 3b04c59 to 35b3c42, before the drain stubs) give every code from -40 to 85 C at the three corner processes, the frequency from 1.08 to 1.32 V at tt, and the quadrature error and phase noise against m_eff.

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

Each installs the Python packages it needs (requirements.txt). `make tune`, `make startup`, `make mc`, `make pn` and `make model` run the other benches, and `make signoff` the whole sign-off. CORNER=ss selects the slow corner (ss, wcs passives) and CORNER=ff the fast one (ff, bcs passives), and VDD and T override its supply and temperature. `make mc` takes CORNER, RANGE and CODE as `make tran` does, and SAMPLES (default 30). Its defaults are the CI row's (tt, high range, code 8). A record made with fewer samples than the CI row's 30, or for some conditions only (`python3 tools/records.py crossings --only ss_hot`), goes to build/records/ and never into doc/. `make settle` is written by tools/settle_record.py (15 runs of about 6 minutes, two at a time); no row judges it, so CI does not run it.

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
