* wiring capacitors of a sampler whose gate_tn was left out
.subckt sampler INP INN TMP TMN VCMI VSS
Cw0 gate_tp VSS 60f
Cw1 gate_tp TMP 20f
Cw2 INP VSS 15f
.ends
