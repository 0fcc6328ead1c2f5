* relax_core: source-coupled NMOS multivibrator, rsil loads, tails cut by en
.subckt relax_core vdd vss en nbias dp dn ta tb

* loads, 500 ohm each: 0.35 V core step at I_T 0.35 mA
xrla vdd dp vss rsil w=1u l=64u
xrlb vdd dn vss rsil w=1u l=64u

* Schmitt pair; L 0.3 um for low V_T at ss and cold, W for gm/I near 15 at 2 I_T
xma dp dn ta vss sg13_lv_nmos w=40u l=0.3u ng=8
xmb dn dp tb vss sg13_lv_nmos w=40u l=0.3u ng=8

* tail switches, 30 mV drop at I_T
xsa ta en sa vss sg13_lv_nmos w=10u l=0.13u ng=2
xsb tb en sb vss sg13_lv_nmos w=10u l=0.13u ng=2

* tail sinks, 7 units each (I_T)
xka sa nbias vss vss sg13_lv_nmos w=56u l=0.5u ng=14
xkb sb nbias vss vss sg13_lv_nmos w=56u l=0.5u ng=14

* wiring, estimated
cwda dp vss 5f
cwdb dn vss 5f
cwta ta vss 5f
cwtb tb vss 5f
.ends
