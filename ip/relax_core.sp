* relax_core: source-coupled NMOS multivibrator, rsil loads, tails cut by en
.subckt relax_core vdd vss en nbias dp dn ta tb

* Junction areas are left at zero, so the kit computes them from w and ng.

* loads
xrla vdd dp vss rsil w=1u l=64u $ 448 ohm, 0.31 V core step at I_T 0.35 mA
xrlb vdd dn vss rsil w=1u l=64u $ 448 ohm, 0.31 V core step at I_T 0.35 mA

* Schmitt pair
xma dp dn ta vss sg13_lv_nmos w=40u l=0.3u ng=8 $ L 0.3 um for low V_T at ss and cold, W for gm/I near 12 at I_T
xmb dn dp tb vss sg13_lv_nmos w=40u l=0.3u ng=8 $ L 0.3 um for low V_T at ss and cold, W for gm/I near 12 at I_T

* tails
xsa ta en sa vss sg13_lv_nmos w=10u l=0.13u ng=2 $ enable switch, 30 mV drop at I_T
xsb tb en sb vss sg13_lv_nmos w=10u l=0.13u ng=2 $ enable switch, 30 mV drop at I_T
xka sa nbias vss vss sg13_lv_nmos w=56u l=0.5u ng=14 $ seven units, I_T
xkb sb nbias vss vss sg13_lv_nmos w=56u l=0.5u ng=14 $ seven units, I_T

* wiring, estimated
cwda dp vss 5f
cwdb dn vss 5f
cwta ta vss 5f
cwtb tb vss 5f
.ends
