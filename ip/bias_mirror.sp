* Cascoded bias mirror: nbias for every unit sink, vcg and vfb gate biases
.subckt bias_mirror vdd vss iref en nbias vcg vfb

* Junction areas are left at zero, so the kit computes them from w and ng.
* en is not used. Every leg stays biased while the IP is disabled, so that
* enable moves no bias net and iref always keeps its path to vss.

* Reference leg
* The iref pin is also the cascode gate. iref follows 1/R of rsil, so the
* drop across xrcas holds the reference drain near 0.25 V at every corner.
xrcas iref nbias vss rsil w=0.5u l=180u $ 2.5 kohm, 0.24 V at iref
xmcas nbias iref nref vss sg13_lv_nmos w=32u l=0.5u ng=8 $ four units wide, so it drops little with only 0.09 V across it at ff_hot
xmref nref nbias vss vss sg13_lv_nmos w=14u l=0.5u ng=4 $ 1.75 units carry iref, so a unit sinks 57 uA
xdnb nbias vss cap_cmim w=36u l=36u $ 2 pF decoupling beside the 4 pF of sink gates

* vcg leg
xrcg vdd vcg vss rsil w=0.5u l=256u $ 3.5 kohm, one unit current drops 0.2 V
xmcgc vcg iref ncg vss sg13_lv_nmos w=18u l=0.5u ng=4 $ same current density as xmcas
xmcg ncg nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ one unit
xdcg vcg vss cap_cmim w=36u l=36u $ 2 pF, 80 ohm at 1 GHz against the rppd-fed gates

* vfb leg
xrfb vdd vfb vss rsil w=0.5u l=127u $ 1.75 kohm, one unit current drops 0.1 V
xmfbc vfb iref nfb vss sg13_lv_nmos w=18u l=0.5u ng=4 $ same current density as xmcas
xmfb nfb nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ one unit
xdfb vfb vss cap_cmim w=36u l=36u $ 2 pF, 80 ohm at 1 GHz against the rppd-fed gates

* Estimated wire loads
cwnb nbias vss 20f
cwcg vcg vss 10f
cwfb vfb vss 10f
cwir iref vss 5f
cwnr nref vss 2f
cwng ncg vss 2f
cwnf nfb vss 2f
.ends
