* RC pieces of gate_tp in the form Magic writes them
.subckt sampler TMP TP1 VCMI VSS
X0 gate_tp__a_1t0 xboost_tp_control xboost_tp_boost__w_1t2 VSS sg13_lv_pmos w=1u l=0.13u
X1 TMP gate_tp__a_1t5 VCMI VSS sg13_lv_nmos w=1.2u l=0.13u
X2 VCMI gate_tp__a_1t6 TP1__label3xt0 VSS sg13_lv_nmos w=1.2u l=0.13u
X3 xboost_tp_bottom gate_tp VCMI VSS sg13_lv_nmos w=1u l=0.13u
Rw0 gate_tp__a_1t0 gate_tp 20.0
Rw1 gate_tp gate_tp__a_1n1 30.0
Rw2 gate_tp__a_1n1 gate_tp__a_1t5 10.0
Rw3 gate_tp__a_1n1 gate_tp__a_1t6 40.0
Rw4 TP1 TP1__label3xt0 2.0
.ends
