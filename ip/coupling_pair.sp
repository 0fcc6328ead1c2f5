* coupling_pair: soft limiter steering I_C into the other core's loads
.subckt coupling_pair vdd vss en nbias vcg sa sb dp dn

* Junction areas are left at zero, so the kit computes them from w and ng.

* gate coupling from the sensed timing nodes
xcca sa ga cap_cmim w=16.3u l=16.3u $ 0.4 pF against about 55 fF of gate passes 0.88 of the sensed triangle
xccb sb gb cap_cmim w=16.3u l=16.3u $ 0.4 pF against about 55 fF of gate passes 0.88 of the sensed triangle
xrba ga vcg vss rppd w=0.5u l=38u $ 20 kohm, bias RC near 9 ns, under the 10 ns start-up rule
xrbb gb vcg vss rppd w=0.5u l=38u $ 20 kohm, bias RC near 9 ns, under the 10 ns start-up rule

* pair
xma dp ga tail vss sg13_lv_nmos w=20u l=0.3u ng=4 $ gm at I_C/2 near 0.46 of a core device at I_T
xmb dn gb tail vss sg13_lv_nmos w=20u l=0.3u ng=4 $ gm at I_C/2 near 0.46 of a core device at I_T

* tail
xs tail en sk vss sg13_lv_nmos w=10u l=0.13u ng=2 $ enable switch
xk sk nbias vss vss sg13_lv_nmos w=48u l=0.5u ng=12 $ six units, I_C

* wiring, estimated
cwga ga vss 2f
cwgb gb vss 2f
cwt tail vss 3f
.ends
