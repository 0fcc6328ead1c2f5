# spurquad

spurquad is the quadrature LO generator of a low-IF receiver on IHP SG13G2. Two relaxation oscillators, I and Q, are locked 90 degrees apart by strong cross-coupling (m = Gmc/Gm near 0.46), which lowers phase noise and the sensitivity of quadrature to core mismatch without an inductor. It covers 0.9 to 1.1 GHz on the high range and 0.45 to 0.55 GHz on the low range, from a 1.08 to 1.32 V supply over -40 to 85 C, and drives the switch gates of a passive mixer through source followers and coupling capacitors. The circuit is hand-written SPICE on the kit's sg13_lv transistors, rsil and rppd resistors and cap_cmim capacitors. There is no logic.

```
 iref  en                                 lo  code[3:0]
   |    |                                  |      |
 +-v----v------+  nbias vcg vfb       +----v------v------+   +------------------+
 | bias_mirror |-------------+------->| cap_bank (I)     |   | cap_bank (Q)     |
 +-------------+             |        +---+---------+----+   +---+---------+----+
                             |            ta        tb           qa        qb
                      +------v------+     |         |            |         |
        rsil loads -> | relax_core  |<----+---------+    +-------+---------+--+
                      |     I       |  ta,tb (timing)    | relax_core Q       |
                      +--+---+------+                    +--+---+-------------+
                      dip|   |din   ta,tb AC-coupled     dqp|   |dqn
                         |   |   +---------------------+    |   |
                         |   |   | coupling_pair I->Q  |-->-+---+   (straight)
                         |   |   +---------------------+
                         +-<-+---| coupling_pair Q->I  |<-- qa,qb AC-coupled  (crossed)
                         |   |   +---------------------+
                    +----v---v----+                      +----v---v----+
                    | lo_buffer I |--Cc--> lo_ip, lo_in  | lo_buffer Q |--Cc--> lo_qp, lo_qn
                    +-------------+   rppd to vg         +-------------+   rppd to vg
```

## Results

Every figure below is from the schematic (no layout is extracted yet), from one `signoff run signoff/spurquad.toml` of commit f59a288 in a clean clone on 2026-12-23 (signoff 1.6c, ngspice 45, IHP SG13G2 0.3.0). The run ended SIGNOFF OPEN. The tt column is the typical corner (tt, 1.20 V, 27 C, iref from a typical rsil), and the next column the worst value over tt, ss_cold and ff_hot.

| bench | figure | tt | worst of the three corners | limit |
|---|---|---|---|---|
| tran_hi | frequency at codes 0, 8, 15 | 1.167, 0.935, 0.810 GHz | | |
| tran_hi | phase error (0 when Q lags I by exactly 90 degrees) | 0.002 deg | 0.003 deg (ff_hot) | within 2 deg |
| tran_hi | I/Q amplitude ratio | 0.000 dB | 0.000 dB | within 0.3 dB |
| tran_hi | swing at the mixer gates, smaller of I and Q | 527 mVpp | 454 mVpp (ff_hot) | at least 400 mVpp |
| tran_hi | supply power | 5.45 mW | | at most 9 mW at tt |
| tran_hi | coupling ratio m_ratio (no limit) | 0.459 | | |
| tran_lo | frequency at codes 0, 8, 15 | 0.564, 0.463, 0.404 GHz | | |
| tran_lo | phase error | 0.002 deg | 0.002 deg (tt) | within 2 deg |
| tran_lo | swing at the mixer gates | 546 mVpp | 522 mVpp (ff_hot) | at least 400 mVpp |
| tune_hi | highest and lowest of the 16 codes | 1.163, 0.810 GHz | 1.163 (tt), 0.842 (ff_hot) GHz | 1.1 and 0.9 GHz |
| tune_hi | largest step between adjacent codes | 3.24 % | 3.24 % (tt) | at most 4 % |
| tune_lo | highest and lowest of the 16 codes | 0.564, 0.404 GHz | 0.564 (tt), 0.443 (ff_hot) GHz | 0.55 and 0.45 GHz |
| tune_lo | largest step between adjacent codes | 2.82 % | 3.02 % (ss_cold) | at most 4 % |
| startup | enable to 90% amplitude, worst of the four kicks | 3.55 ns | 3.67 ns (ss_cold) | at most 50 ns |
| startup | I leads Q after all four kicks | yes | yes | yes |
| mc | phase error, mean plus and minus three sigma, 30 seeds | -0.93 to 0.74 deg | (tt only) | within 3 deg |
| mc | I/Q amplitude ratio, mean plus and minus three sigma, 30 seeds | -0.17 to 0.15 dB | (tt only) | within 0.3 dB |
| pn | phase noise at 1 MHz from 0.98 GHz (code 6, the code nearest 1 GHz), an estimate | -91.3 dBc/Hz | -90.6 dBc/Hz (ss_cold) | at most -85 dBc/Hz, -92 dBc/Hz stretch at tt |
| pn | share of the bias path through nbias (no limit) | -106.3 dBc/Hz | -106.3 dBc/Hz (tt) | |
| pn | bias path as df/d(iref) times the noise referred to iref (no limit) | -110.4 dBc/Hz | -110.4 dBc/Hz (tt) | |

pn is an estimate, not a periodic noise analysis. It measures the impulse sensitivity (ISF) of ta and dip by charge injection, takes the other six core nodes from them by symmetry with four spot injections as a check, and runs .noise at 32 frozen phases of the ISF-weighted sum of all eight held node currents, so each noise source's shares of the nodes it reaches add with their signs. The noise of nbias, vcg and the four coupling gates is followed with signed transfers across the cycle. The rest of the noise in excess of the 1 GHz floor at 1 MHz is added with its magnitudes in phase, which bounds it from above, and that bound is about 70% of the estimate at each corner, so the stretch row's miss is partly the estimate's. The bias path is 1 to 3% of the estimate, checked a second way as the tuning slope df/d(iref) from a 1 uA step times the noise referred to the iref pin (-0.36, 0.23 and 0.02 MHz/uA at tt, ss_cold and ff_hot). A run takes about 4 minutes a corner.

The tune rows are not met for a typical die at either end of the temperature range (tt at -40 C and 85 C, rows of the project's own configuration). At 85 C the high range tops out at 1.005 GHz and at -40 C it bottoms out at 0.989 GHz. Between -40 C and 85 C the whole band of a typical die moves by a factor of about 1.41, so covering 0.9 to 1.1 GHz at both ends would take a band ratio of about 1.72, against the 1.44 that the 16 codes give. The CI corners hide this, because they pair cold with wcs and hot with bcs passives. A static coarse trim is the planned fix. Every unmet row and every part not built yet is listed in `signoff/pending`, which CI prints.

![I and Q at the mixer gates, tran_hi at tt, code 8](doc/tran_hi_tt_code8.png)

The split mismatch runs ("Split mismatch runs" in doc, made by `make mc-split`, 30 seeds each, schematic, commit f59a288) put the sigma of the phase error at 0.08 degrees with mismatch on the coupling pairs alone and 0.29 degrees with mismatch on everything else alone. The cores' frequency matching therefore sets the quadrature error, as the plan expected.

The crossings record ("Crossings of the sign-off corners" in doc, made by `make crossings`, schematic, commit ee8700e) runs tran_hi, tran_lo and startup at the seven crossings and the tune benches at tt, -40 C and 85 C. Every run locked in quadrature and started with I leading. Apart from the four tuning misses above, one figure misses: the high-range swing at ff with bcs passives, 1.08 V and 85 C is 380.5 mVpp at code 0, against 400 mVpp. Across the crossings the high range runs from 0.58 GHz (ff with wcs passives at 85 C, code 15) to 1.71 GHz (ff at -40 C, code 0), which shows again how far one code moves.

The mismatch record ("Mismatch at the corners" in doc, made by `make mc-corners`, 30 seeds a case, schematic, commit 05141e1) holds the phase error within -0.56 to 0.79 deg at ss_cold, -0.99 to 1.34 deg at ff_hot and -1.05 to 1.30 deg on the low range at code 15 (mean plus and minus three sigma, limit 3 deg), and the amplitude ratio within 0.18 dB everywhere (limit 0.3 dB).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 100 uA at 27 C, proportional to 1/R of rsil (a bandgap voltage across rsil) |
| en | in | enable, static, 1 = running |
| lo | in | static, 0 = high range (1 GHz), 1 = low range (500 MHz) |
| code0 to code3 | in | static bank code, binary, code 0 is the highest frequency |
| vg | in | mixer gate bias, set by the receiver |
| lo_ip, lo_in, lo_qp, lo_qn | out | mixer switch gates, AC-coupled onto vg |

## Running it

On a fresh machine the two commands are

```
make tran     # whole circuit, RANGE=hi|lo CODE=n CORNER=tt|ss|ff VDD= T= (defaults hi, 8, tt)
make test     # pytest on the measurement code
```

and the records outside CI, each written into doc/ by tools/records.py with at most two simulations at a time:

```
make crossings    # tran_hi, tran_lo, startup at the corner crossings, tune at tt, -40 and 85 C: doc/crossings.md
make mc-corners   # mismatch bench, 30 seeds at ss_cold, ff_hot and low range code 15: doc/mismatch_corners.md
make mc-split     # mismatch on the coupling pairs alone and on the rest alone, 30 seeds: doc/mismatch_split.md
make settle       # time from a code change to a settled frequency at five conditions: doc/settling.md
```

Each installs the Python packages it needs (requirements.txt). `make tune`, `make startup`, `make mc` and `make pn` run the other benches, and `make signoff` the whole sign-off. CORNER=ss selects the slow corner (ss, wcs passives) and CORNER=ff the fast one (ff, bcs passives), and VDD and T override its supply and temperature. `make mc` takes CORNER, RANGE and CODE as `make tran` does, and SAMPLES (default 30). Its defaults are the CI row's (tt, high range, code 8). A record made with fewer samples than the CI row's 30, or for some conditions only (`python3 tools/records.py crossings --only ss_hot`), goes to build/records/ and never into doc/. `make settle` is written by tools/settle_record.py (15 runs of about 6 minutes, two at a time); no row judges it, so CI does not run it.

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/spurquad.toml` simulates every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level spurquad.sp |
| benches/ | ngspice decks of the benches, and the shared testbench |
| spurquad/ | the measurements (numpy) that every bench runs as its post script |
| tests/ | pytest of the measurements and of the record generator, with inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design notes, the crossings and mismatch records |
| tools/ | setup, the waveform plot and the generator of the records |
