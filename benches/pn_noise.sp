pn_noise: noise of the ISF-weighted sum of the core's node currents at frozen phases
.param lo_level=0 en_start=1 en_at=1n
.include $ROOT/benches/testbench.inc
.include $ROOT/benches/static_code.inc
* The band and code are the cycle deck's, which the pn bench sets from the
* control section (pn.setting_control) on these defaults.
.param code_level0=0 code_level1=0 code_level2=0 code_level3=0
.csparam supply={vdd}

* Every core node is held at its frozen voltage through a noiseless 1 ohm,
* whose voltage is the node's short-circuit noise current. The coupling gates
* are held through 1 H, so their rppd noise still reaches them.
vhold_ta hold_ta 0 0
vhold_tb hold_tb 0 0
vhold_qa hold_qa 0 0
vhold_qb hold_qb 0 0
vhold_dip hold_dip 0 0
vhold_din hold_din 0 0
vhold_dqp hold_dqp 0 0
vhold_dqn hold_dqn 0 0
rhold_ta hold_ta xdut.ta 1 noisy=0
rhold_tb hold_tb xdut.tb 1 noisy=0
rhold_qa hold_qa xdut.qa 1 noisy=0
rhold_qb hold_qb xdut.qb 1 noisy=0
rhold_dip hold_dip xdut.dip 1 noisy=0
rhold_din hold_din xdut.din 1 noisy=0
rhold_dqp hold_dqp xdut.dqp 1 noisy=0
rhold_dqn hold_dqn xdut.dqn 1 noisy=0

vhold_ga_iq hold_ga_iq 0 0
vhold_gb_iq hold_gb_iq 0 0
vhold_ga_qi hold_ga_qi 0 0
vhold_gb_qi hold_gb_qi 0 0
lhold_ga_iq hold_ga_iq xdut.xqcore.ga_iq 1
lhold_gb_iq hold_gb_iq xdut.xqcore.gb_iq 1
lhold_ga_qi hold_ga_qi xdut.xqcore.ga_qi 1
lhold_gb_qi hold_gb_qi xdut.xqcore.gb_qi 1

* ISF-weighted sum, gains set for each phase. Each term is the current the
* node's noise injects into it, so the sources' own signs carry through.
esum_ta sum_1 0 xdut.ta hold_ta 0
esum_tb sum_2 sum_1 xdut.tb hold_tb 0
esum_qa sum_3 sum_2 xdut.qa hold_qa 0
esum_qb sum_4 sum_3 xdut.qb hold_qb 0
esum_dip sum_5 sum_4 xdut.dip hold_dip 0
esum_din sum_6 sum_5 xdut.din hold_din 0
esum_dqp sum_7 sum_6 xdut.dqp hold_dqp 0
esum_dqn sum sum_7 xdut.dqn hold_dqn 0

* Nets whose noise is followed on its own: their signed transfer to the sum
* from an injected current, and their short-circuit noise with all of them held
iinject_nbias 0 xdut.nbias dc 0 ac 0
iinject_vcg 0 xdut.vcg dc 0 ac 0
iinject_ga_iq 0 xdut.xqcore.ga_iq dc 0 ac 0
iinject_gb_iq 0 xdut.xqcore.gb_iq dc 0 ac 0
iinject_ga_qi 0 xdut.xqcore.ga_qi dc 0 ac 0
iinject_gb_qi 0 xdut.xqcore.gb_qi dc 0 ac 0
vsplit_nbias split_nbias 0 0
vsplit_vcg split_vcg 0 0
vsplit_ga_iq split_ga_iq 0 0
vsplit_gb_iq split_gb_iq 0 0
vsplit_ga_qi split_ga_qi 0 0
vsplit_gb_qi split_gb_qi 0 0
rsplit_nbias split_nbias xdut.nbias 1e12 noisy=0
rsplit_vcg split_vcg xdut.vcg 1e12 noisy=0
rsplit_ga_iq split_ga_iq xdut.xqcore.ga_iq 1e12 noisy=0
rsplit_gb_iq split_gb_iq xdut.xqcore.gb_iq 1e12 noisy=0
rsplit_ga_qi split_ga_qi xdut.xqcore.ga_qi 1e12 noisy=0
rsplit_gb_qi split_gb_qi xdut.xqcore.gb_qi 1e12 noisy=0

* sums of two held nets' currents for their correlation, gains set by the control section
epair_nbias pair_1 0 xdut.nbias split_nbias 0
epair_vcg pair_2 pair_1 xdut.vcg split_vcg 0
epair_ga_iq pair_3 pair_2 xdut.xqcore.ga_iq split_ga_iq 0
epair_gb_iq pair_4 pair_3 xdut.xqcore.gb_iq split_gb_iq 0
epair_ga_qi pair_5 pair_4 xdut.xqcore.ga_qi split_ga_qi 0
epair_gb_qi pair pair_5 xdut.xqcore.gb_qi split_gb_qi 0

* reference step for the iref-referred noise
iprobe 0 iref dc 0 ac 0
.end
