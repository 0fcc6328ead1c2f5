# spurquad datasheet

spurquad is the quadrature LO generator of a low-IF receiver on IHP SG13G2. Two relaxation oscillators, I and Q, are locked 90 degrees apart by strong cross-coupling, and source followers drive the switch gates of a passive mixer from them through coupling capacitors. A range pin, a 2-bit coarse trim and a 4-bit code set the frequency, 0.9 to 1.1 GHz on the high range and 0.45 to 0.55 GHz on the low range, at every process, supply and temperature.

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

The coupling from Q to I is crossed and the one from I to Q straight, so Q lags I. Each cap_bank switches its binary-weighted units onto one core's timing nodes. Every whole-circuit bench simulates qcore from its extracted layout and the other blocks from their schematics.

## Pins

| pin | direction | range | description |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | supply |
| vss | supply | 0 V | ground |
| iref | in | 100 uA at 27 C | reference current into the bias mirror's diode. The pin sits at 0.657 V at tt, 0.732 V at ss_cold and 0.588 V at ff_hot (v_iref from tran_hi in the CI run of commit 45d6831), so the source that feeds it must stay in saturation with 0.35 V across it at a 1.08 V supply. The testbench feeds it from a kit PMOS mirror (24 um by 1 um). |
| en | in | 0 or vdd, static | enable, 1 = running |
| lo | in | 0 or vdd, static | range select, 0 = high range (1 GHz), 1 = low range (500 MHz) |
| code0 to code3 | in | 0 or vdd, static | bank code, binary with code0 the least significant bit. Code 0 gives the highest frequency. |
| ctrim0, ctrim1 | in | 0 or vdd, static | coarse trim, binary with ctrim0 the least significant bit, four bands of 16 codes a range. Band 0 (both low) is the fastest. The receiver picks the band and the code at power-up for the die and the temperature it finds. |
| vg | in | 0.55 V | mixer gate bias, set by the receiver |
| lo_ip, lo_in | out | centred on vg | I to the mixer switch gates, AC-coupled onto vg |
| lo_qp, lo_qn | out | centred on vg | Q to the mixer switch gates, AC-coupled onto vg, lagging I by 90 degrees |

## Operating conditions

| quantity | value |
|---|---|
| supply vdd | 1.08 to 1.32 V (1.20 V typical) |
| temperature | -40 to 85 C |
| iref | 100 uA at 27 C, made as a bandgap voltage across rsil, so it follows 1/R of rsil |
| vg | 0.55 V in the testbenches, set by the receiver |
| mixer load | the switch gates of one passive mixer, two 32 um by 0.13 um sg13_lv_nmos on each output pin (about 100 fF) |
| pin drive | en, lo, code and ctrim pins driven through 1 kohm from the supply rails, static in use |

The benches run at three corners: tt (1.20 V, 27 C), ss_cold (ss with wcs passives, 1.08 V, -40 C) and ff_hot (ff with bcs passives, 1.32 V, 85 C).

## Results

Every row is judged at tt (1.20 V, 27 C), ss_cold (ss with wcs passives, 1.08 V, -40 C) and ff_hot (ff with bcs passives, 1.32 V, 85 C), and each figure is the worst over the corners it is judged at, with the corner in parentheses. The hot and cold tuning rows are judged at ss with wcs passives at 85 C and ff with bcs passives at -40 C.

These results predate the swing fix at ff, 85 C and 1.08 V (isolated followers, larger input capacitors and units at 8/7 of their current) and the model's grounded calibration, which moved most figures and added four rows. The README's results table gives the CI run after them, and this sheet is redrawn from one final run once the coarse trim has landed.

The extracted-core column is the CI run of commit 45d6831, in which every bench simulates qcore from its extracted layout and the other blocks from their schematics. The schematic column is the circuit before it was re-centred on the extracted core, from the signoff run of commit 0af6be3 (tune_lo and start-up at ss_cold from commit c450aa3, pn from commit 10caac2). The model column comes from the model bench in the same CI run of commit 45d6831, except the hot and cold tuning rows, which come from the model's tuning map (commit 35b3c42, before the drain stubs). The model has no figure for the rows left blank.

| row | figure | limit | schematic | extracted core | model | status |
|---|---|---|---|---|---|---|
| quadrature | I and Q locked, Q lagging by 80 to 100 deg (1 = yes) | at least 1 | 1 | 1 | | met |
| tune_hi_top | high range, top of the 16 codes | at least 1.1 GHz | 1.178 (tt) | 1.140 (tt) | 1.132 (tt) | met |
| tune_hi_bottom | high range, bottom of the 16 codes | at most 0.9 GHz | 0.846 (ss_cold) | 0.813 (ss_cold) | 0.816 (ss_cold) | met |
| tune_hi_step | high range, largest step between codes | at most 4 % | 3.61 (ff_hot) | 3.83 (tt) | 3.07 (tt) | met |
| tune_lo_top | low range, top | at least 0.55 GHz | 0.566 (tt) | 0.562 (tt) | 0.562 (tt) | met |
| tune_lo_bottom | low range, bottom | at most 0.45 GHz | 0.420 (ff_hot) | 0.415 (ff_hot) | 0.413 (ff_hot) | met |
| tune_lo_step | low range, largest step | at most 4 % | 3.77 (ss_cold) | 3.27 (ss_cold) | 3.47 (ss_cold) | met |
| tune_hi_top_hot | high range top, ss with wcs passives at 85 C | at least 1.1 GHz | 0.875 | 0.845 | 0.845 | out of reach for a 4-bit bank with 4% steps |
| tune_hi_bottom_cold | high range bottom, ff with bcs passives at -40 C | at most 0.9 GHz | 1.158 | 1.118 | 1.130 | out of reach, as above |
| tune_hi_step_hot, _cold | high range step at those two points | at most 4 % | 3.41, 3.46 | 3.87, 3.67 | | met |
| tune_lo_top_hot | low range top, ss with wcs passives at 85 C | at least 0.55 GHz | 0.425 | 0.416 | 0.419 | out of reach, as above |
| tune_lo_bottom_cold | low range bottom, ff with bcs passives at -40 C | at most 0.45 GHz | 0.559 | 0.573 | 0.567 | out of reach, as above |
| tune_lo_step_hot, _cold | low range step at those two points | at most 4 % | 3.20, 3.40 | 2.98, 3.03 | | met |
| phase_error_hi | phase error, high range, codes 0, 8, 15 | within 2 deg | 0.002 | -0.56 (ff_hot) | -0.15 (tt) | met |
| phase_error_lo | phase error, low range | within 2 deg | 0.002 | -0.59 (ff_hot) | -0.09 (tt) | met |
| phase_error_mismatch | phase error, mean and 3 sigma of 30 seeds, tt, code 8 | within 3 deg | -0.69 to 0.58 | -1.03 to 0.05 | | met |
| phase_error_stretch | phase error, stretch goal | within 1 deg | 0.002 | -0.56 (ff_hot) | -0.15 (tt) | met |
| amplitude_hi | I/Q amplitude ratio, high range | within 0.3 dB | 0.000 | 0.102 (ff_hot) | | met |
| amplitude_lo | I/Q amplitude ratio, low range | within 0.3 dB | 0.000 | 0.031 (ff_hot) | | met |
| amplitude_mismatch | amplitude ratio, mean and 3 sigma of 30 seeds, tt | within 0.3 dB | -0.13 to 0.14 | -0.07 to 0.14 | | met |
| swing_hi | smaller differential swing at the mixer gates, high range | at least 400 mVpp | 529 (ff_hot) | 434 (ff_hot) | | met |
| swing_lo | the same, low range | at least 400 mVpp | 573 (ss_cold) | 570 (ff_hot) | | met |
| startup_time | enable to 90% amplitude, four kicks | at most 50 ns | 4.74 (ss_cold) | 3.71 (ss_cold) | | met |
| startup_order | I leads Q after every start (1 = yes) | at least 1 | 1 | 1 | | met |
| phase_noise | at 1 MHz from 1 GHz, code 6, an estimate | at most -85 dBc/Hz | -90.6 (ss_cold) | -92.3 (ff_hot) | -93.3 (ss_cold) | met |
| phase_noise_stretch | the same, stretch goal at tt | at most -92 dBc/Hz | -91.3 | -93.1 | -93.6 | met |
| power | supply power at tt, high range | at most 9 mW | 5.47 | 5.47 | | met |
| model_frequency | the model against the transistors, codes 0, 8 and 15 of both ranges | at most 3 % | | 2.69 (ss_cold) | | met |

The four hot and cold tuning rows are out of reach for any 4-bit binary bank with 4% steps. A given code moves by about 2.0 between the two points, which would need a bank span of 2.4, while 15 steps of at most 4% span 1.6. The design notes (Tuning over temperature) work this out and record three attempts. A static coarse trim of the bank would close them.

Both phase-noise figures are estimates from .noise densities and a simulated impulse sensitivity, because ngspice has no periodic noise analysis. The model's quadrature error finds the sign of the drawn core's error and a fifth to a quarter of its size, since it counts the coupling between a core's two drains once where it acts twice.

The coupling that the other core sees is m_eff = 0.385 at tt on the extracted core (0.379 to 0.390 over the corners, m_ratio 0.465), from AC runs at qcore's ports in tran_hi of the same CI run.

## Plots

Each waveform plot comes from one run of its bench through `signoff sim` at the commit named in the caption, on the extracted core. `make plots` runs the three benches again and redraws them.

![I and Q at the mixer gates, tran_hi at tt, code 8](tran_hi_tt_code8.png)

I and Q at the mixer gates over the last 5 ns of the 60 ns run. tran_hi at tt, high range, code 8, extracted core, `signoff sim` at commit eb45d39.

![Start-up after enable, startup at tt](startup_tt.png)

en and the I and Q differential outputs from 2 ns before to 20 ns after enable, taken as the moment en crosses half the supply. The start shown is the bench's first, with the seeded kick on core I alone. startup at tt, high range, code 8, extracted core, `signoff sim` at commit eb45d39.

![Phase error over 30 seeds of mismatch, mc at tt](mismatch_phase_tt.png)

Phase error over 30 fixed seeds of device mismatch, with the mean and the bounds at 3 sigma (sample sigma) about it. The phase error is positive when Q lags I by more than 90 degrees. mc at tt, high range, code 8, extracted core, `signoff sim` with 30 samples at commit eb45d39, as CI runs it.

![qcore layout](qcore_layout.png)

qcore as drawn, 140 by 117 um (16,352 um2, the LVS figure of the CI run of commit 45d6831), showing the main drawn layers. The plot was drawn by `make layout-plot` at commit 45d6831, with the open Metal4 stubs on the dip risers.

![Model tuning map](model_tuning_map.png)

Every code's frequency from the model against temperature, at the tt, ss_cold and ff_hot processes with their own passives and supplies, with the transistors at codes 0, 8 and 15 as crosses and the 0.9 to 1.1 GHz and 0.45 to 0.55 GHz bands shaded. Model, and transistors with the extracted core, `make model-map` at commits 3b04c59 to 35b3c42 (before the drain stubs). The record (Tuning map of the model) has the tables.

![Coupling sweep](coupling_sweep.png)

Quadrature error for a 1% C_d mismatch between the cores, and phase noise at 1 MHz, against m_eff up to the Schmitt limit, at tt on the high range at code 8. The lines are the model (extracted core), and the three points are transistors on the schematic with a 5 fF cmim across core Q's timing nodes. `make model-coupling` at commits 3b04c59 and 35b3c42. The record (Coupling sweep of the model) gives the assumptions.

![Frequency against supply](model_supply.png)

Frequency of every code from 1.08 to 1.32 V at tt, model with the transistors at codes 0, 8 and 15 (extracted core). `make model-supply` at commit 35b3c42. Both ranges hold their bands over the supply range.
