* spurquad: quadrature LO generator, top level
.subckt spurquad vdd vss iref en lo code0 code1 code2 code3 ctrim0 ctrim1 vg lo_ip lo_in lo_qp lo_qn

xbias vdd vss iref en nbias vcg vfb bias_mirror

* cores, timing capacitors and coupling: Q to I crossed, I to Q straight, so Q lags I
xqcore vdd vss en nbias vcg dip din dqp dqn ta tb qa qb qcore

* switched timing capacitance
xbank_i ta tb lo code0 code1 code2 code3 ctrim0 ctrim1 vdd vss cap_bank
xbank_q qa qb lo code0 code1 code2 code3 ctrim0 ctrim1 vdd vss cap_bank

* mixer drivers
xbuf_i vdd vss en nbias vfb vg dip din lo_ip lo_in lo_buffer
xbuf_q vdd vss en nbias vfb vg dqp dqn lo_qp lo_qn lo_buffer

xroutes vss dip din dqp dqn ta tb qa qb nbias spurquad_routes
.ends

* routes between blocks, outside qcore's extraction, estimated
.subckt spurquad_routes vss dip din dqp dqn ta tb qa qb nbias
cwdip dip vss 8f
cwdin din vss 8f
cwdqp dqp vss 8f
cwdqn dqn vss 8f
cwta ta vss 6f
cwtb tb vss 6f
cwqa qa vss 6f
cwqb qb vss 6f
cwnb nbias vss 20f
.ends
