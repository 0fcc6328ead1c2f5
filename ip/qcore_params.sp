* Sizes shared by the qcore schematic and its layout script (layout/qcore.py)

* Schmitt pair, one half of each device
.param pair_w=27u pair_l=0.3u pair_ng=4

* rsil loads
.param load_w=1u load_l=35u

* tail switches and sink units, 57 uA a unit at nbias
.param switch_w=18u switch_l=0.13u switch_ng=2
.param unit_w=8u unit_l=0.5u unit_ng=2
.param tail_units=13 coupling_units=11

* coupling devices, one half of each
.param coupling_w=18u coupling_l=0.3u coupling_ng=2

* coupling gate cmim and bias rppd
.param gate_cap_side=22u
.param gate_bias_w=0.5u gate_bias_l=21u

* fixed timing capacitor, units of 15 fF, the count on each node's strip
.param timing_side=3.16u timing_units=5
