* qcore: both relaxation cores with their timing capacitors, and both coupling pairs
.include qcore_params.sp

.subckt qcore vdd vss en nbias vcg dip din dqp dqn ta tb qa qb

* core I, loads
xlia vdd dip vss rsil w={load_w} l={load_l} $ 246 ohm, 0.36 V core step at I_T 0.74 mA
xlib vdd din vss rsil w={load_w} l={load_l}

* core I, Schmitt pair in two halves a device
xmia1 dip din ta vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} $ 54 um in all at L 0.3 um, low V_T at ss and cold
xmia2 dip din ta vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
xmib1 din dip tb vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
xmib2 din dip tb vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}

* core I, tails
xsia ta en kia vss sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng} $ enable switch, 30 mV drop at I_T
xsib tb en kib vss sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}
xkia1 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng} $ 13 units, I_T 0.74 mA
xkia2 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia3 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia4 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia5 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia6 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia7 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia8 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia9 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia10 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia11 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia12 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkia13 kia nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib1 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib2 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib3 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib4 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib5 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib6 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib7 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib8 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib9 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib10 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib11 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib12 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkib13 kib nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}

* core I, fixed timing capacitor in 15 fF units, half of them each way
xcia1 ta tb cap_cmim w={timing_side} l={timing_side} $ 150 fF in all
xcia2 ta tb cap_cmim w={timing_side} l={timing_side}
xcia3 ta tb cap_cmim w={timing_side} l={timing_side}
xcia4 ta tb cap_cmim w={timing_side} l={timing_side}
xcia5 ta tb cap_cmim w={timing_side} l={timing_side}
xcib1 tb ta cap_cmim w={timing_side} l={timing_side}
xcib2 tb ta cap_cmim w={timing_side} l={timing_side}
xcib3 tb ta cap_cmim w={timing_side} l={timing_side}
xcib4 tb ta cap_cmim w={timing_side} l={timing_side}
xcib5 tb ta cap_cmim w={timing_side} l={timing_side}

* core Q, loads
xlqa vdd dqp vss rsil w={load_w} l={load_l} $ 246 ohm, 0.36 V core step at I_T 0.74 mA
xlqb vdd dqn vss rsil w={load_w} l={load_l}

* core Q, Schmitt pair in two halves a device
xmqa1 dqp dqn qa vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng} $ 54 um in all at L 0.3 um, low V_T at ss and cold
xmqa2 dqp dqn qa vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
xmqb1 dqn dqp qb vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
xmqb2 dqn dqp qb vss sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}

* core Q, tails
xsqa qa en kqa vss sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng} $ enable switch, 30 mV drop at I_T
xsqb qb en kqb vss sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng}
xkqa1 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng} $ 13 units, I_T 0.74 mA
xkqa2 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa3 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa4 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa5 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa6 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa7 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa8 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa9 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa10 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa11 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa12 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqa13 kqa nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb1 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb2 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb3 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb4 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb5 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb6 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb7 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb8 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb9 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb10 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb11 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb12 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqb13 kqb nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}

* core Q, fixed timing capacitor in 15 fF units, half of them each way
xcqa1 qa qb cap_cmim w={timing_side} l={timing_side} $ 150 fF in all
xcqa2 qa qb cap_cmim w={timing_side} l={timing_side}
xcqa3 qa qb cap_cmim w={timing_side} l={timing_side}
xcqa4 qa qb cap_cmim w={timing_side} l={timing_side}
xcqa5 qa qb cap_cmim w={timing_side} l={timing_side}
xcqb1 qb qa cap_cmim w={timing_side} l={timing_side}
xcqb2 qb qa cap_cmim w={timing_side} l={timing_side}
xcqb3 qb qa cap_cmim w={timing_side} l={timing_side}
xcqb4 qb qa cap_cmim w={timing_side} l={timing_side}
xcqb5 qb qa cap_cmim w={timing_side} l={timing_side}

* coupling I to Q, straight
xgiqa ta ga_iq cap_cmim w={gate_cap_side} l={gate_cap_side} $ 0.73 pF against about 100 fF of gate passes 0.88 of the triangle
xgiqb tb gb_iq cap_cmim w={gate_cap_side} l={gate_cap_side}
xriqa ga_iq vcg vss rppd w={gate_bias_w} l={gate_bias_l} $ 11 kohm, bias RC near 8 ns
xriqb gb_iq vcg vss rppd w={gate_bias_w} l={gate_bias_l}
xciqa1 dqp ga_iq t_iq vss sg13_lv_nmos w={coupling_w} l={coupling_l} ng={coupling_ng} $ 36 um in all, width and current by 1/k, m_eff near 0.44
xciqa2 dqp ga_iq t_iq vss sg13_lv_nmos w={coupling_w} l={coupling_l} ng={coupling_ng}
xciqb1 dqn gb_iq t_iq vss sg13_lv_nmos w={coupling_w} l={coupling_l} ng={coupling_ng}
xciqb2 dqn gb_iq t_iq vss sg13_lv_nmos w={coupling_w} l={coupling_l} ng={coupling_ng}
xsiq t_iq en k_iq vss sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng} $ enable switch
xkiq1 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng} $ 11 units, I_C 0.63 mA
xkiq2 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkiq3 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkiq4 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkiq5 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkiq6 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkiq7 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkiq8 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkiq9 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkiq10 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkiq11 k_iq nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}

* coupling Q to I, crossed
xgqia qa ga_qi cap_cmim w={gate_cap_side} l={gate_cap_side} $ 0.73 pF against about 100 fF of gate passes 0.88 of the triangle
xgqib qb gb_qi cap_cmim w={gate_cap_side} l={gate_cap_side}
xrqia ga_qi vcg vss rppd w={gate_bias_w} l={gate_bias_l} $ 11 kohm, bias RC near 8 ns
xrqib gb_qi vcg vss rppd w={gate_bias_w} l={gate_bias_l}
xcqia1 din ga_qi t_qi vss sg13_lv_nmos w={coupling_w} l={coupling_l} ng={coupling_ng} $ 36 um in all, width and current by 1/k, m_eff near 0.44
xcqia2 din ga_qi t_qi vss sg13_lv_nmos w={coupling_w} l={coupling_l} ng={coupling_ng}
xcqib1 dip gb_qi t_qi vss sg13_lv_nmos w={coupling_w} l={coupling_l} ng={coupling_ng}
xcqib2 dip gb_qi t_qi vss sg13_lv_nmos w={coupling_w} l={coupling_l} ng={coupling_ng}
xsqi t_qi en k_qi vss sg13_lv_nmos w={switch_w} l={switch_l} ng={switch_ng} $ enable switch
xkqi1 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng} $ 11 units, I_C 0.63 mA
xkqi2 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqi3 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqi4 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqi5 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqi6 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqi7 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqi8 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqi9 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqi10 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}
xkqi11 k_qi nbias vss vss sg13_lv_nmos w={unit_w} l={unit_l} ng={unit_ng}

.ends
