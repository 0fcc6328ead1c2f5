* cap_bank: switched cmim timing capacitance between ta and tb

* Every cmim has its bottom plate (MINUS) on ta or tb, so those plates can be
* merged into one Metal5 plate per timing node and the inner nodes stay light.

* Code unit, high range
.subckt cap_bank_unit ta tb na nb code vss cu=13.1f
.param side={floor(sqrt(2*cu/1.5e-15)*200+0.5)/200*1e-6}

* capacitors, 2 Cu each
xca na ta cap_cmim w={side} l={side}
xcb nb tb cap_cmim w={side} l={side}

* Switch, Ron Cu corner near 1.8 GHz at ss_cold and 2.9 GHz at ff_hot. A unit
* then weighs less where the core is slow and more where it is fast, which
* buys more of the bands' reach than Ron's pull from the supply costs.
xsw na code nb vss sg13_lv_nmos w=0.45u l=0.13u
+ as=0.153p ad=0.153p ps=1.58u pd=1.58u

* inner route and bit bus share, estimated
cwa na vss 0.2f
cwb nb vss 0.2f
.ends

* Code unit, low range
* The switch conducts only when code and lo are both 1, so no inverter is
* needed. The lo device sits on the na side to keep na light on the high
* range, and the instances alternate sides to balance ta and tb.
.subckt cap_bank_unit_low ta tb na nb code lo vss cu=13.1f
.param side={floor(sqrt(2*cu/1.5e-15)*200+0.5)/200*1e-6}

* capacitors, 2 Cu each
xca na ta cap_cmim w={side} l={side}
xcb nb tb cap_cmim w={side} l={side}

* series switch, Ron Cu corner near 2 GHz at ss_cold
xsl na lo mid vss sg13_lv_nmos w=1.7u l=0.13u
+ as=0.578p ad=0.578p ps=4.08u pd=4.08u
xsc mid code nb vss sg13_lv_nmos w=1.7u l=0.13u
+ as=0.578p ad=0.578p ps=4.08u pd=4.08u

* inner route and bit bus share, estimated
cwa na vss 0.2f
cwb nb vss 0.2f
.ends

* Trim unit, high range: weight times a code unit, with its switch widened in
* proportion so it keeps the code unit's RC corner
.subckt cap_bank_trim ta tb na nb ctrim vss cu=13.1f weight=12 wswitch=0.45u ng=4
.param side={floor(sqrt(2*weight*cu/1.5e-15)*200+0.5)/200*1e-6}

* capacitors, 2 weight Cu each
xca na ta cap_cmim w={side} l={side}
xcb nb tb cap_cmim w={side} l={side}

* switch, junction areas from the kit's finger formula
xsw na ctrim nb vss sg13_lv_nmos w={weight*wswitch} l=0.13u ng={ng}

* inner route, estimated
cwa na vss 0.5f
cwb nb vss 0.5f
.ends

* Trim unit, low range, gated by ctrim and lo as the low-range code units are
.subckt cap_bank_trim_low ta tb na nb ctrim lo vss cu=13.1f weight=12 wswitch=1.7u ng=4
.param side={floor(sqrt(2*weight*cu/1.5e-15)*200+0.5)/200*1e-6}

* capacitors, 2 weight Cu each
xca na ta cap_cmim w={side} l={side}
xcb nb tb cap_cmim w={side} l={side}

* series switch
xsl na lo mid vss sg13_lv_nmos w={weight*wswitch} l=0.13u ng={ng}
xsc mid ctrim nb vss sg13_lv_nmos w={weight*wswitch} l=0.13u ng={ng}

* inner route, estimated
cwa na vss 0.5f
cwb nb vss 0.5f
.ends

* Range capacitor, on for lo = 1
.subckt cap_bank_range ta tb na nb lo vss crange=406f
.param side={floor(sqrt(2*crange/1.5e-15)*200+0.5)/200*1e-6}

* capacitors, 2 Crange each
xca na ta cap_cmim w={side} l={side}
xcb nb tb cap_cmim w={side} l={side}

* switch, Ron Crange corner near 4 GHz at ss_cold, seven times the top of
* the low range, junction areas from the kit's finger formula
xsw na lo nb vss sg13_lv_nmos w=24u l=0.13u ng=12

* inner route, estimated
cwa na vss 0.5f
cwb nb vss 0.5f
.ends

* Bus hold for one bit
* Minimum keepers tie an open bit's buses to the hold rails. The rails follow
* ta and tb through every open unit, so one weak device per rail holds them
* all. A long keeper on each bus would put half its channel charge there and
* cost about 3 fF of grounded capacitance per bus. The pull-down acts on na
* alone, because the closed switch carries nb with it.
.subckt cap_bank_hold na nb code hold_a hold_b vdd vss lpull=15u

* keepers, minimum size
xka na code hold_a vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkb nb code hold_b vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-down, 200 kohm over the bus's unit count at ff and cold
xpd na code vss vss sg13_lv_nmos w=0.15u l={lpull}
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends

* Bus hold for one low-range bit
.subckt cap_bank_hold_low na nb code lo hold_a hold_b vdd vss lpull=7.5u

* keepers, minimum size, on when code or lo is 0
xkal na lo hold_a vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkac na code hold_a vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbl nb lo hold_b vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbc nb code hold_b vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-down, on when code and lo are 1, sized as in cap_bank_hold
xpdl na lo pd vss sg13_lv_nmos w=0.15u l={lpull}
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdc pd code vss vss sg13_lv_nmos w=0.15u l={lpull}
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends

.subckt cap_bank ta tb lo code0 code1 code2 code3 ctrim0 ctrim1 vdd vss

* Cu is the differential weight of one code step, and every cmim follows
* from these values. The fixed timing capacitance sits in qcore. Retune the
* low range with crange and klow (low-range unit over Cu), because the
* regeneration delay of the core does not scale with C. Each low-range bit
* weighs about 0.15 unit less than binary at ss_cold, so the low-range unit is
* held at 61 fF to keep the step from code 3 to 4 under 4% there.
.param cu=37.5f crange=1000f klow=1.632

* Coarse trim. Each weight is a little under 16 code units, so adjacent
* bands overlap by about one code at every corner.
.param wtrim=14

* hold rails, above 200 kohm at every corner
xrha hold_a vss vdd vdd sg13_lv_pmos w=0.15u l=5u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrhb hold_b vss vdd vdd sg13_lv_pmos w=0.15u l=5u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* high-range units, weights 1, 2, 4, 8
xh0a ta tb h0a h0b code0 vss cap_bank_unit cu={cu}
xh1a ta tb h1a h1b code1 vss cap_bank_unit cu={cu}
xh1b ta tb h1a h1b code1 vss cap_bank_unit cu={cu}
xh2a ta tb h2a h2b code2 vss cap_bank_unit cu={cu}
xh2b ta tb h2a h2b code2 vss cap_bank_unit cu={cu}
xh2c ta tb h2a h2b code2 vss cap_bank_unit cu={cu}
xh2d ta tb h2a h2b code2 vss cap_bank_unit cu={cu}
xh3a ta tb h3a h3b code3 vss cap_bank_unit cu={cu}
xh3b ta tb h3a h3b code3 vss cap_bank_unit cu={cu}
xh3c ta tb h3a h3b code3 vss cap_bank_unit cu={cu}
xh3d ta tb h3a h3b code3 vss cap_bank_unit cu={cu}
xh3e ta tb h3a h3b code3 vss cap_bank_unit cu={cu}
xh3f ta tb h3a h3b code3 vss cap_bank_unit cu={cu}
xh3g ta tb h3a h3b code3 vss cap_bank_unit cu={cu}
xh3h ta tb h3a h3b code3 vss cap_bank_unit cu={cu}

xsh0 h0a h0b code0 hold_a hold_b vdd vss cap_bank_hold lpull=15u
xsh1 h1a h1b code1 hold_a hold_b vdd vss cap_bank_hold lpull=7.5u
xsh2 h2a h2b code2 hold_a hold_b vdd vss cap_bank_hold lpull=3.75u
xsh3 h3a h3b code3 hold_a hold_b vdd vss cap_bank_hold lpull=1.9u

* low-range units, weights 1, 2, 4, 8
xl0a ta tb l0a l0b code0 lo vss cap_bank_unit_low cu={cu*klow}
xl1a ta tb l1a l1b code1 lo vss cap_bank_unit_low cu={cu*klow}
xl1b tb ta l1b l1a code1 lo vss cap_bank_unit_low cu={cu*klow}
xl2a ta tb l2a l2b code2 lo vss cap_bank_unit_low cu={cu*klow}
xl2b tb ta l2b l2a code2 lo vss cap_bank_unit_low cu={cu*klow}
xl2c ta tb l2a l2b code2 lo vss cap_bank_unit_low cu={cu*klow}
xl2d tb ta l2b l2a code2 lo vss cap_bank_unit_low cu={cu*klow}
xl3a ta tb l3a l3b code3 lo vss cap_bank_unit_low cu={cu*klow}
xl3b tb ta l3b l3a code3 lo vss cap_bank_unit_low cu={cu*klow}
xl3c ta tb l3a l3b code3 lo vss cap_bank_unit_low cu={cu*klow}
xl3d tb ta l3b l3a code3 lo vss cap_bank_unit_low cu={cu*klow}
xl3e ta tb l3a l3b code3 lo vss cap_bank_unit_low cu={cu*klow}
xl3f tb ta l3b l3a code3 lo vss cap_bank_unit_low cu={cu*klow}
xl3g ta tb l3a l3b code3 lo vss cap_bank_unit_low cu={cu*klow}
xl3h tb ta l3b l3a code3 lo vss cap_bank_unit_low cu={cu*klow}

xsl0 l0a l0b code0 lo hold_a hold_b vdd vss cap_bank_hold_low lpull=7.5u
xsl1 l1a l1b code1 lo hold_a hold_b vdd vss cap_bank_hold_low lpull=3.75u
xsl2 l2a l2b code2 lo hold_a hold_b vdd vss cap_bank_hold_low lpull=1.9u
xsl3 l3a l3b code3 lo hold_a hold_b vdd vss cap_bank_hold_low lpull=0.95u

* trim units, weights wtrim and 2 wtrim
xt0 ta tb t0a t0b ctrim0 vss cap_bank_trim cu={cu} weight={wtrim} ng=8
xt1 ta tb t1a t1b ctrim1 vss cap_bank_trim cu={cu} weight={2*wtrim} ng=16
xst0 t0a t0b ctrim0 hold_a hold_b vdd vss cap_bank_hold lpull={15u/wtrim}
xst1 t1a t1b ctrim1 hold_a hold_b vdd vss cap_bank_hold lpull={7.5u/wtrim}
xtl0 ta tb tl0a tl0b ctrim0 lo vss cap_bank_trim_low cu={cu*klow} weight={wtrim} ng=8
xtl1 tb ta tl1b tl1a ctrim1 lo vss cap_bank_trim_low cu={cu*klow} weight={2*wtrim} ng=16
xstl0 tl0a tl0b ctrim0 lo hold_a hold_b vdd vss cap_bank_hold_low lpull={7.5u/wtrim}
xstl1 tl1a tl1b ctrim1 lo hold_a hold_b vdd vss cap_bank_hold_low lpull={3.75u/wtrim}

* range capacitor
xrange ta tb ra rb lo vss cap_bank_range crange={crange}
xsr ra rb lo hold_a hold_b vdd vss cap_bank_hold lpull=0.5u

* Wiring and merged bottom plates, estimated: Metal5 to substrate is about
* 0.5% of the cmim above it, plus 5 fF of fringe and route to the core.
.param cplate={0.005*((30+6*wtrim)*cu*(1+klow)+2*crange)+5e-15}
cwa ta vss {cplate}
cwb tb vss {cplate}
.ends
