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

The coupling from Q to I is crossed and the one from I to Q straight, so Q lags I. Each cap_bank switches its binary-weighted code units and its two trim units onto one core's timing nodes. Every whole-circuit bench simulates qcore from its extracted layout and the other blocks from their schematics.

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

Every row is judged at tt (1.20 V, 27 C), ss_cold (ss with wcs passives, 1.08 V, -40 C) and ff_hot (ff with bcs passives, 1.32 V, 85 C), and each figure is the worst over the points it is judged at, with the corner in parentheses. The hot and cold tuning rows are judged at ss with wcs passives, 85 C and 1.08 V and at ff with bcs passives, -40 C and 1.32 V, and again at the other end of the supply range (ss with wcs passives, 85 C and 1.32 V, and ff with bcs passives, -40 C and 1.08 V). The low-supply swing rows are judged at ff with bcs passives, 85 C and 1.08 V, and a typical die at tt at -40 C and 85 C.

The figures are from the CI run of commit 3c6370d (57 min 42 s on 8 cores), in which every bench simulates qcore from its extracted layout and the other blocks from their schematics, with the faster core and the two-bit coarse trim. The band column gives the band that each bench served at tt, ss_cold and ff_hot, found by the bench itself. The schematic and model columns of the earlier sheet were of the slower core with one band a range and are left out until they are made again on this circuit.

| row | figure | limit | extracted core | margin | status | band |
|---|---|---|---|---|---|---|
| quadrature | I and Q locked, Q lagging by 80 to 100 deg (1 = yes) | at least 1 | 1 |  | met | tran_hi 0, 1, 0 |
| tune_hi_top | high range, top over every band and code | at least 1.1 GHz | 1.498 (tt) | 0.398 GHz | met | all |
| tune_hi_bottom | high range, bottom | at most 0.9 GHz | 0.633 (ss_cold) | 0.267 GHz | met | all |
| tune_hi_step | high range, largest step between codes of the bands that reach 0.9 to 1.1 GHz | at most 4 % | 3.41 (ff_hot) | 0.59 % | met | 0 and 1, 1 and 2, 0 and 1 |
| tune_hi_gap | high range, largest gap between successive frequencies over 0.9 to 1.1 GHz (a row of the project) | at most 4 % | 2.35 (tt) | 1.65 % | met | all |
| tune_lo_top | low range, top | at least 0.55 GHz | 0.784 (tt) | 0.234 GHz | met | all |
| tune_lo_bottom | low range, bottom | at most 0.45 GHz | 0.311 (ff_hot) | 0.139 GHz | met | all |
| tune_lo_step | low range, largest step | at most 4 % | 3.46 (tt) | 0.54 % | met | 0 and 1, 1, 1 |
| tune_lo_gap | low range, largest gap over 0.45 to 0.55 GHz (a row of the project) | at most 4 % | 2.54 (ss_cold) | 1.46 % | met | all |
| tune_hi_top_hot | high range top, ss with wcs passives, 85 C and 1.08 V | at least 1.1 GHz | 1.118 | 0.018 GHz | met | 0 |
| tune_hi_bottom_cold | high range bottom, ff with bcs passives, -40 C and 1.32 V | at most 0.9 GHz | 0.841 | 0.059 GHz | met | 3 |
| tune_hi_step_hot, _cold | high range step at those two points | at most 4 % | 3.13, 1.40 | 0.87 % | met | 0; 2 and 3 |
| tune_hi_top_hot_high_supply | high range top, ss with wcs passives, 85 C and 1.32 V (a row of the project) | at least 1.1 GHz | 1.129 | 0.029 GHz | met | 0 |
| tune_hi_bottom_cold_low_supply | high range bottom, ff with bcs passives, -40 C and 1.08 V (a row of the project) | at most 0.9 GHz | 0.881 | 0.019 GHz | met | 3 |
| tune_hi_step_hot_high_supply, _cold_low_supply | high range step at those two points (rows of the project) | at most 4 % | 3.80, 1.34 | 0.20 % | met | 0; 2 and 3 |
| tune_lo_top_hot | low range top, ss with wcs passives, 85 C and 1.08 V | at least 0.55 GHz | 0.585 | 0.035 GHz | met | 0 |
| tune_lo_bottom_cold | low range bottom, ff with bcs passives, -40 C and 1.32 V | at most 0.45 GHz | 0.393 | 0.057 GHz | met | 3 |
| tune_lo_step_hot, _cold | low range step at those two points | at most 4 % | 3.36, 1.83 | 0.64 % | met | 0; 2 and 3 |
| tune_lo_top_hot_high_supply | low range top, ss with wcs passives, 85 C and 1.32 V (a row of the project) | at least 0.55 GHz | 0.575 | 0.025 GHz | met | 0 |
| tune_lo_bottom_cold_low_supply | low range bottom, ff with bcs passives, -40 C and 1.08 V (a row of the project) | at most 0.45 GHz | 0.421 | 0.029 GHz | met | 3 |
| tune_lo_step_hot_high_supply, _cold_low_supply | low range step at those two points (rows of the project) | at most 4 % | 3.63, 1.70 | 0.37 % | met | 0; 2 and 3 |
| tune_hi_top_tt_hot, _bottom_tt_cold | typical die, high range top at 85 C and bottom at -40 C (rows of the project) | at least 1.1, at most 0.9 GHz | 1.295, 0.716 | 0.195, 0.184 GHz | met | 0; 3 |
| tune_lo_top_tt_hot, _bottom_tt_cold | typical die, low range top at 85 C and bottom at -40 C (rows of the project) | at least 0.55, at most 0.45 GHz | 0.680, 0.314 | 0.130, 0.136 GHz | met | 0; 3 |
| phase_error_hi | phase error, high range, codes 0, 8, 15 | within 2 deg | -0.44 (ff_hot) | 1.56 deg | met | 0, 1, 0 |
| phase_error_lo | phase error, low range | within 2 deg | -0.44 (tt) | 1.56 deg | met | 0, 1, 1 |
| phase_error_mismatch | phase error, mean and 3 sigma of 30 seeds, tt, code 8 | within 3 deg | -1.14 to 0.36 | 1.86 deg | met | 0 in every seed |
| phase_error_stretch | phase error, stretch goal | within 1 deg | -0.44 (ff_hot) | 0.56 deg | met (stretch) | 0, 1, 0 |
| amplitude_hi | I/Q amplitude ratio, high range | within 0.3 dB | 0.055 (ff_hot) | 0.245 dB | met | 0, 1, 0 |
| amplitude_lo | I/Q amplitude ratio, low range | within 0.3 dB | 0.022 (tt) | 0.278 dB | met | 0, 1, 1 |
| amplitude_mismatch | amplitude ratio, mean and 3 sigma of 30 seeds, tt | within 0.3 dB | -0.04 to 0.10 | 0.20 dB | met | 0 in every seed |
| swing_hi | smaller differential swing at the mixer gates, high range | at least 400 mVpp | 562 (ff_hot) | 162 mVpp | met | 0, 1, 0 |
| swing_lo | the same, low range | at least 400 mVpp | 738 (ff_hot) | 338 mVpp | met | 0, 1, 1 |
| swing_hi_low_supply | the same, high range, ff with bcs passives, 85 C, 1.08 V | at least 400 mVpp | 462 | 62 mVpp | met | 0 |
| swing_lo_low_supply | the same, low range, at that point | at least 400 mVpp | 654 | 254 mVpp | met | 1 |
| startup_time | enable to 90% amplitude, four kicks, code 8 | at most 50 ns | 4.20 (ss_cold) | 46 ns | met | 0, 1, 0 |
| startup_order | I leads Q after every start (1 = yes) | at least 1 | 1 |  | met | 0, 1, 0 |
| phase_noise | phase noise at 1 MHz from 1 GHz, an estimate, at the serving band's code nearest 1 GHz | at most -85 dBc/Hz | -92.88 (ss_cold) | 7.88 dB | met | 0 code 15, 1 code 7, 0 code 15 |
| phase_noise_stretch | the same, stretch goal at tt | at most -92 dBc/Hz | -94.13 | 2.13 dB | met (stretch) | 0 code 15 |
| power | supply power at tt, high range | at most 9 mW | 8.26 | 0.74 mW | met | 0 |
| model_frequency | the model's frequency against the transistors, codes 0, 8, 15 of each range's serving band | at most 3 % | 2.74 (ss_cold) | 0.26 % | met | high 0, 1, 0; low 0, 1, 1 |
| bank_hi_capacitance | one bank's differential capacitance at code 15 of the high range, band 0, at 1 GHz (a row of the project) | at least 450 fF | 541 (ff_hot) | 91 fF | met | 0 |

phase_noise is an estimate from .noise densities and a simulated impulse sensitivity, because ngspice has no periodic noise analysis. It reads -94.13, -92.88 and -93.16 dBc/Hz at tt, ss_cold and ff_hot. The impulse sensitivity still moves with the settling after the kick, and taking it later in that settling moved the estimate by up to 2 dB in trial runs, so the estimate should be read to about 2 dB. That still leaves 5.9 dB to the limit at every corner, but not the stretch goal's margin of 2.13 dB at tt.

A code's frequency moves with the supply, because each bank unit's switch passes more of its capacitance with more gate drive. The effect is largest at ss with wcs passives and 85 C, where band 0's largest step is 3.13% at 1.08 V and 3.80% at 1.32 V, and at ff with bcs passives and -40 C, where the slowest setting runs at 0.881 GHz at 1.08 V and 0.841 GHz at 1.32 V (tune_hi in the same CI run).

The coupling that the other core sees is m_eff = 0.445 at tt on the extracted core (0.437 to 0.453 over the corners, m_ratio 0.527), from AC runs at qcore's ports in tran_hi of the same CI run.

## Plots

Each waveform plot comes from one run of its bench through `signoff sim` at the commit named in the caption, on the extracted core. The waveform and model plots below are of the slower core with one band a range, and `make plots` runs the three benches again and redraws them.

![I and Q at the mixer gates, tran_hi at tt, code 8](tran_hi_tt_code8.png)

I and Q at the mixer gates over the last 5 ns of the 60 ns run. tran_hi at tt, high range, code 8, extracted core, `signoff sim` at commit eb45d39.

![Start-up after enable, startup at tt](startup_tt.png)

en and the I and Q differential outputs from 2 ns before to 20 ns after enable, taken as the moment en crosses half the supply. The start shown is the bench's first, with the seeded kick on core I alone. startup at tt, high range, code 8, extracted core, `signoff sim` at commit eb45d39.

![Phase error over 30 seeds of mismatch, mc at tt](mismatch_phase_tt.png)

Phase error over 30 fixed seeds of device mismatch, with the mean and the bounds at 3 sigma (sample sigma) about it. The phase error is positive when Q lags I by more than 90 degrees. mc at tt, high range, code 8, extracted core, `signoff sim` with 30 samples at commit eb45d39, as CI runs it.

![qcore layout](qcore_layout.png)

qcore as drawn for the faster core, 217 by 124 um (26,897 um2, the LVS figure of the CI run of commit ae7b5e7), showing the main drawn layers. The plot was drawn by `make layout-plot` at commit 7923a63.

![Model tuning map](model_tuning_map.png)

Every code's frequency from the model against temperature, at the tt, ss_cold and ff_hot processes with their own passives and supplies, with the transistors at codes 0, 8 and 15 as crosses and the 0.9 to 1.1 GHz and 0.45 to 0.55 GHz bands shaded. Model, and transistors with the extracted core, `make model-map` at commits 3b04c59 to 35b3c42 (before the drain stubs). The record (Tuning map of the model) has the tables.

![Coupling sweep](coupling_sweep.png)

Quadrature error for a 1% C_d mismatch between the cores, and phase noise at 1 MHz, against m_eff up to the Schmitt limit, at tt on the high range at code 8. The lines are the model (extracted core), and the three points are transistors on the schematic with a 5 fF cmim across core Q's timing nodes. `make model-coupling` at commits 3b04c59 and 35b3c42. The record (Coupling sweep of the model) gives the assumptions.

![Frequency against supply](model_supply.png)

Frequency of every code from 1.08 to 1.32 V at tt, model with the transistors at codes 0, 8 and 15 (extracted core). `make model-supply` at commit 35b3c42. Both ranges hold their bands over the supply range.
