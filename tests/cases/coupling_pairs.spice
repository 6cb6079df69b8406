* ==============================================================================
* coupling_pairs.spice  made-up sampler wiring with known P and N couplings
* ==============================================================================
.subckt sampler INP INN gate_smp gate_smn gate_sfp gate_sfn gate_tp gate_tn FINP FINN TMP TMN
+ BP1 BN1 BP2 BN2 BP3 BN3 BP4 BN4 TP1 TN1 TP2 TN2 TP3 TN3 TP4 TN4 TP5 TN5 TP6 TN6 HP1 HN1 HP2 HN2 HP3 HN3 HP4 HN4 HP5 HN5 HP6 HN6 VDD VSS
Cw0 INP VSS 2e-14
Cw1 INN VSS 2e-14
Cw2 gate_smp VSS 2e-14
Cw3 gate_smn VSS 2e-14
Cw4 gate_sfp VSS 2e-14
Cw5 gate_sfn VSS 2e-14
Cw6 gate_tp VSS 2e-14
Cw7 gate_tn VSS 2e-14
Cw8 FINP VSS 2e-14
Cw9 FINN VSS 2e-14
Cw10 TMP VSS 2e-14
Cw11 TMN VSS 2e-14
Cw12 BP1 VSS 2e-14
Cw13 BN1 VSS 2e-14
Cw14 BP2 VSS 2e-14
Cw15 BN2 VSS 2e-14
Cw16 BP3 VSS 2e-14
Cw17 BN3 VSS 2e-14
Cw18 BP4 VSS 2e-14
Cw19 BN4 VSS 2e-14
Cw20 TP1 VSS 2e-14
Cw21 TN1 VSS 2e-14
Cw22 TP2 VSS 2e-14
Cw23 TN2 VSS 2e-14
Cw24 TP3 VSS 2e-14
Cw25 TN3 VSS 2e-14
Cw26 TP4 VSS 2e-14
Cw27 TN4 VSS 2e-14
Cw28 TP5 VSS 2e-14
Cw29 TN5 VSS 2e-14
Cw30 TP6 VSS 2e-14
Cw31 TN6 VSS 2e-14
Cw32 HP1 VSS 2e-14
Cw33 HN1 VSS 2e-14
Cw34 HP2 VSS 2e-14
Cw35 HN2 VSS 2e-14
Cw36 HP3 VSS 2e-14
Cw37 HN3 VSS 2e-14
Cw38 HP4 VSS 2e-14
Cw39 HN4 VSS 2e-14
Cw40 HP5 VSS 2e-14
Cw41 HN5 VSS 2e-14
Cw42 HP6 VSS 2e-14
Cw43 HN6 VSS 2e-14
Cw44 INP BP1 3e-15
Cw45 INN BN1 1e-15
Cw46 BN2 INP 4e-16
Cw47 INP INN 5e-16
Cw48 gate_smp VDD 5e-15
Cw49 VDD gate_smn 5f
Cw50 gate_tn VDD 1.5e-15
Cw51 xboost_smp_boost gate_smp 2e-15
Cw52 xboost_smn_boost gate_smn 2.5e-15
.ends sampler
