* Testbench stimulus shared by the spurquad decks

* Reference current: a bandgap-like voltage across a kit rsil resistor,
* so iref tracks 1/R of rsil at the run's corner and temperature.
* The copy leaves through 200 kohm and 0.5 pF, as from the receiver's
* bias generator output.
.subckt iref_source out vss
vbg bg vss 0.1
vsense bg sense 0
xrref sense vss vss rsil w=1u l=140u
fcopy vss out vsense 1
rout out vss 200k
cout out vss 0.5p
.ends

* Switch-gate load of one mixer input, 100 fF of sg13_lv gates
.subckt mixer_gate g bias
xsw1 bias g bias bias sg13_lv_nmos w=32u l=0.13u ng=8
xsw2 bias g bias bias sg13_lv_nmos w=32u l=0.13u ng=8
.ends
