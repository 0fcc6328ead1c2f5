* coupling_pair: soft limiter steering I_C into the other core's loads
.subckt coupling_pair vdd vss en nbias vcg sa sb dp dn

* gate coupling from the sensed timing nodes; 96 fF and 50 kohm, 5 ns
xcca sa ga cap_cmim w=8u l=8u
xccb sb gb cap_cmim w=8u l=8u
xrba ga vcg vss rppd w=0.5u l=96u
xrbb gb vcg vss rppd w=0.5u l=96u

* pair, gm near 0.5 of a core device at I_C/2
xma dp ga tail vss sg13_lv_nmos w=20u l=0.3u ng=4
xmb dn gb tail vss sg13_lv_nmos w=20u l=0.3u ng=4

* tail switch and sink, 6 units (I_C)
xs tail en sk vss sg13_lv_nmos w=10u l=0.13u ng=2
xk sk nbias vss vss sg13_lv_nmos w=48u l=0.5u ng=12

* wiring, estimated
cwga ga vss 2f
cwgb gb vss 2f
cwt tail vss 3f
.ends
