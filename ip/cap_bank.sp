* cap_bank: switched cmim timing capacitance between the timing nodes ta and tb

* Every cmim has its bottom plate (MINUS) on ta or tb, and its top plate on
* the switch side, so the bottom plates can be merged into one Metal5 plate
* per timing node and the inner nodes stay small.

* Code unit, high range
.subckt cap_bank_unit ta tb na nb code vss cu=12.9f
.param side={floor(sqrt(2*cu/1.5e-15)*200+0.5)/200*1e-6}

* capacitors, 2 Cu each
xca na ta cap_cmim w={side} l={side}
xcb nb tb cap_cmim w={side} l={side}

* switch, corner Ron Cu near 10 GHz at tt
xsw na code nb vss sg13_lv_nmos w=0.6u l=0.13u
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u

* inner route and share of the bit bus, estimated
cwa na vss 0.2f
cwb nb vss 0.2f
.ends

* Code unit, low range only
* The switch conducts only when both code and lo are 1, so no inverter is
* needed. The lo device sits on the na side, which keeps na light on the
* high range; instances alternate sides to balance ta and tb.
.subckt cap_bank_unit_low ta tb na nb code lo vss cu=12.9f
.param side={floor(sqrt(2*cu/1.5e-15)*200+0.5)/200*1e-6}

* capacitors, 2 Cu each
xca na ta cap_cmim w={side} l={side}
xcb nb tb cap_cmim w={side} l={side}

* series switch, each device twice as wide as the high-range switch
xsl na lo mid vss sg13_lv_nmos w=0.8u l=0.13u
+ as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsc mid code nb vss sg13_lv_nmos w=0.8u l=0.13u
+ as=0.272p ad=0.272p ps=2.28u pd=2.28u

* inner route and share of the bit bus, estimated
cwa na vss 0.2f
cwb nb vss 0.2f
.ends

* Range capacitor, on for lo = 1
.subckt cap_bank_range ta tb na nb lo vss crange=390f
.param side={floor(sqrt(2*crange/1.5e-15)*200+0.5)/200*1e-6}

* capacitors, 2 Crange each
xca na ta cap_cmim w={side} l={side}
xcb nb tb cap_cmim w={side} l={side}

* switch, corner Ron Crange near 5 GHz at ss and cold
xsw na lo nb vss sg13_lv_nmos w=10u l=0.13u ng=5
+ as=2.2p ad=2.2p ps=14.2u pd=14.2u

* inner route, estimated
cwa na vss 0.5f
cwb nb vss 0.5f
.ends

* Inner-node steering for one bit
* Minimum PMOS keepers connect the bit's inner buses to the hold rails when
* the bit is off. The rails follow ta and tb through every open unit, so one
* weak device per rail holds them all with little loss; a long keeper on each
* bus would put half its channel charge on the bus instead. The pull-down
* acts on na only, because the closed switch carries nb with it.
.subckt cap_bank_hold na nb code hold_a hold_b vdd vss lpull=15u

* keepers, on for code 0
xka na code hold_a vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkb nb code hold_b vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-down, on for code 1, 200 kohm for each unit on the bus
xpd na code vss vss sg13_lv_nmos w=0.15u l={lpull}
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends

* Inner-node steering for one low-range bit
.subckt cap_bank_hold_low na nb code lo hold_a hold_b vdd vss lpull=7.5u

* keepers, on when code or lo is 0
xkal na lo hold_a vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkac na code hold_a vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbl nb lo hold_b vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbc nb code hold_b vdd sg13_lv_pmos w=0.15u l=0.13u
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-down, on when code and lo are 1
xpdl na lo pd vss sg13_lv_nmos w=0.15u l={lpull}
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdc pd code vss vss sg13_lv_nmos w=0.15u l={lpull}
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends

.subckt cap_bank ta tb lo code0 code1 code2 code3 vdd vss

* Cu is the differential weight of one code step. Low-range units are klow
* times Cu, and the range capacitor krange times Cfix; retune these two for
* the low range, whose regeneration delay does not scale with C.
.param cu=13.1f cfix=208f krange=1.95 klow=1
.param cfix_side={floor(sqrt(cfix/2/1.5e-15)*200+0.5)/200*1e-6}

* fixed capacitor, halves flipped so each node carries one bottom plate
xcfa ta tb cap_cmim w={cfix_side} l={cfix_side}
xcfb tb ta cap_cmim w={cfix_side} l={cfix_side}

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

* low-range units, same weights, sides alternated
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

* range capacitor
xrange ta tb ra rb lo vss cap_bank_range crange={krange*cfix}
xsr ra rb lo hold_a hold_b vdd vss cap_bank_hold lpull=0.5u

* Wiring and merged bottom plates, estimated. Metal5 to substrate is about
* 0.5% of the cmim value above it, plus fringe and the route to the core.
.param cplate={0.005*(cfix/2+30*cu*(1+klow)+2*krange*cfix)+5e-15}
cwa ta vss {cplate}
cwb tb vss {cplate}
.ends
