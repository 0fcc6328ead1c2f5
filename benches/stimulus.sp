* Testbench stimulus shared by the spurquad decks

* Reference current: a bandgap-like voltage across a kit rsil resistor, so
* iref tracks 1/R of rsil at the run's corner and temperature, delivered by a
* kit PMOS mirror from the run's supply as the receiver's bias generator does.
* The loop amplifier belongs to that generator, not to the IP.
* iref_fixed=1 replaces the rsil leg by a fixed 100 uA, and iref_scale
* scales either one.
* Clamp diodes hold the mirror's gate within a diode drop of the rails, as a
* real amplifier's output would be. Without them the operating point could
* also converge with the gate near 11 kV, the mirror off and iref at 0.
.param iref_fixed=0 iref_scale=1
.subckt iref_source out vdd vss
vbg bg vss {0.1*iref_scale*(1-iref_fixed)}
xrref sense vss vss rsil w=1u l=140u
ifix sense vss {100u*iref_scale*iref_fixed}
eloop drive vss sense bg 1e4
rloop drive gate 1meg
cloop gate vss 100p
dclamp_top gate vdd clamp
dclamp_bottom vss gate clamp
.model clamp d
csense sense vss 0.2p
xmref sense gate vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmout out gate vdd vdd sg13_lv_pmos w=24u l=1u ng=4
cout out vss 0.5p
.ends

* Switch-gate load of one mixer input, 100 fF of sg13_lv gates
.subckt mixer_gate g bias
xsw1 bias g bias bias sg13_lv_nmos w=32u l=0.13u ng=8
xsw2 bias g bias bias sg13_lv_nmos w=32u l=0.13u ng=8
.ends
