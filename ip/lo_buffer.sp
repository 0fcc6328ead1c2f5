* LO buffer: two NMOS source followers driving the mixer gates through Cc
.subckt lo_buffer vdd vss en nbias vfb vg inp inn outp outn

* Junction areas are left at zero, so the kit computes them from w and ng.
* The follower is at L = 0.2 um. Its V_T is about 80 mV below that at
* 0.13 um (ss, -40 C), while a longer L gains only tens of mV of headroom
* for several times the gate area that loads the input divider.
* Each follower sits in its own isolbox with its bulk on its source. With
* the bulk on vss the body effect held its gain near 0.78, which cost the
* swing at ff, 85 C and 1.08 V (design notes, Buffers and bias).
* The coupling capacitors have their bottom plate on the driven side.

* Positive half
xcinp gatep inp cap_cmim w=20u l=20u $ 0.6 pF against about 25 fF at the gate keeps 0.96 of the drain swing
xrgp gatep vfb vss rppd w=0.5u l=16u $ 8.3 kohm, 5.2 ns with the gate node
xfolp vdd gatep srcp srcp sg13_lv_nmos w=30u l=0.2u ng=6
xisop srcp vdd vss isolbox w=10u l=10u $ 7.9 um square of p-well around the follower and its bulk ring
xswp srcp en sinkp vss sg13_lv_nmos w=30u l=0.13u ng=6 $ 25 mV drop at 0.46 mA
xsinkp sinkp nbias vss vss sg13_lv_nmos w=64u l=0.5u ng=16 $ eight units
xccp outp srcp cap_cmim w=28u l=28u $ 1.18 pF against 0.1 pF of mixer gate
xrvgp outp vg vss rppd w=0.5u l=8u $ 4.2 kohm, 5.5 ns with Cc and the mixer gate

* Negative half
xcinn gaten inn cap_cmim w=20u l=20u $ 0.6 pF against about 25 fF at the gate keeps 0.96 of the drain swing
xrgn gaten vfb vss rppd w=0.5u l=16u $ 8.3 kohm, 5.2 ns with the gate node
xfoln vdd gaten srcn srcn sg13_lv_nmos w=30u l=0.2u ng=6
xison srcn vdd vss isolbox w=10u l=10u $ 7.9 um square of p-well around the follower and its bulk ring
xswn srcn en sinkn vss sg13_lv_nmos w=30u l=0.13u ng=6 $ 25 mV drop at 0.46 mA
xsinkn sinkn nbias vss vss sg13_lv_nmos w=64u l=0.5u ng=16 $ eight units
xccn outn srcn cap_cmim w=28u l=28u $ 1.18 pF against 0.1 pF of mixer gate
xrvgn outn vg vss rppd w=0.5u l=8u $ 4.2 kohm, 5.5 ns with Cc and the mixer gate

* Estimated wire and bottom-plate loads
cwip inp vss 5f
cwin inn vss 5f
cwgp gatep vss 1f
cwgn gaten vss 1f
cwsp srcp vss 12f
cwsn srcn vss 12f
cwkp sinkp vss 3f
cwkn sinkn vss 3f
cwop outp vss 5f
cwon outn vss 5f
.ends
