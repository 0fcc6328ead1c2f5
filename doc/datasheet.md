# spurquad datasheet

spurquad is the quadrature LO generator of a low-IF receiver on IHP SG13G2. Two relaxation oscillators, I and Q, are locked 90 degrees apart by strong cross-coupling, and source followers drive the switch gates of a passive mixer from them through coupling capacitors. A range pin and a 4-bit code set the frequency, 0.9 to 1.1 GHz on the high range and 0.45 to 0.55 GHz on the low range.

```
 iref  en                                   lo  code[3:0]
   |    |                                    |      |
 +-v----v------+  nbias, vcg        +--------v------v--------+  +------------------------+
 | bias_mirror |------------+------>| cap_bank (I)           |  | cap_bank (Q)           |
 +-------------+            |       +-----+-------------+----+  +----+-------------+-----+
        | vfb               |            ta            tb           qa            qb
        |          +--------v--------------+-------------+------------+-------------+----+
        |          | qcore: core I and core Q, each with rsil loads and its fixed         |
        |          | timing cmim; coupling I->Q (straight) and Q->I (crossed) with their  |
        |          | gate cmim and rppd. Drawn common-centroid, simulated extracted.      |
        |          +-----+---------+----------------------------+---------+-------------+
        |             dip|         |din                      dqp|         |dqn
        |          +-----v---------v-----+                +-----v---------v-----+
        +--------->| lo_buffer I         |--> lo_ip,lo_in | lo_buffer Q         |--> lo_qp,lo_qn
                   +---------------------+  (Cc, rppd     +---------------------+
                                             to vg)
```

The coupling from Q to I is crossed and the one from I to Q straight, so Q lags I. Each cap_bank switches its binary-weighted units onto one core's timing nodes. Every whole-circuit bench simulates qcore from its extracted layout and the other blocks from their schematics.

## Pins

| pin | direction | range | description |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | supply |
| vss | supply | 0 V | ground |
| iref | in | 100 uA at 27 C | reference current into the bias mirror's diode. The pin sits at 0.657 V at tt, 0.732 V at ss_cold and 0.588 V at ff_hot (v_iref from tran_hi in the CI run of commit 73257ca), so the source that feeds it must stay in saturation with 0.35 V across it at a 1.08 V supply. The testbench feeds it from a kit PMOS mirror (24 um by 1 um). |
| en | in | 0 or vdd, static | enable, 1 = running |
| lo | in | 0 or vdd, static | range select, 0 = high range (1 GHz), 1 = low range (500 MHz) |
| code0 to code3 | in | 0 or vdd, static | bank code, binary with code0 the least significant bit. Code 0 gives the highest frequency. |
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
| pin drive | en, lo and code pins driven through 1 kohm from the supply rails, static in use |

The benches run at three corners: tt (1.20 V, 27 C), ss_cold (ss with wcs passives, 1.08 V, -40 C) and ff_hot (ff with bcs passives, 1.32 V, 85 C).

## Plots

Each waveform plot comes from one run of its bench through `signoff sim` at the commit named in the caption, on the extracted core. `make plots` runs the three benches again and redraws them.

![I and Q at the mixer gates, tran_hi at tt, code 8](tran_hi_tt_code8.png)

I and Q at the mixer gates over the last 5 ns of the 60 ns run. tran_hi at tt, high range, code 8, extracted core, `signoff sim` at commit 9bcf973.

![Start-up after enable, startup at tt](startup_tt.png)

en and the I and Q differential outputs from 2 ns before to 20 ns after enable, taken as the moment en crosses half the supply. The start shown is the bench's first, with the seeded kick on core I alone. startup at tt, high range, code 8, extracted core, `signoff sim` at commit 9bcf973.

![Phase error over 30 seeds of mismatch, mc at tt](mismatch_phase_tt.png)

Phase error over 30 fixed seeds of device mismatch, with the mean and the bounds at 3 sigma (sample sigma) about it. The phase error is positive when Q lags I by more than 90 degrees. mc at tt, high range, code 8, extracted core, `signoff sim` with 30 samples at commit 9bcf973, as CI runs it.

![qcore layout](qcore_layout.png)

qcore as drawn, 140 by 117 um (16,352 um2, the LVS figure of the CI run of commit 73257ca), showing the main drawn layers. The plot was drawn by `make layout-plot` at commit fcf23d0, and the core's geometry has not changed since.
