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

RESULTS_TABLE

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

Each installs the Python packages it needs (requirements.txt). `make tune`, `make startup`, `make mc`, `make pn` and `make mc-split` run the other benches, and `make signoff` the whole sign-off. CORNER=ss selects the slow corner (ss, wcs passives) and CORNER=ff the fast one (ff, bcs passives), and VDD and T override its supply and temperature.

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/spurquad.toml` simulates every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level spurquad.sp |
| benches/ | ngspice decks of the benches, and the shared testbench |
| spurquad/ | the measurements (numpy) that every bench runs as its post script |
| tests/ | pytest of the measurements, with inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design notes, the split mismatch record |
