* ==============================================================================
* sampler_loads_rc.spice  the wiring of sampler_loads.spice split into RC pieces
* ==============================================================================
.subckt sampler TMP TMN TP1 TN1 TP2 TN2 INP FINP VSS
X0    TMP  BP1  cap_cmim  l=9.95u  w=9.95u
Rw0   TMP  TMP__label1xt0  3.5
Cw0   TMP__label1xt0  VSS  5e-15
Cw7   TMP  VSS__label2xt4  3e-15
Cw1   TMP__label1xt0  TMN  2.0e-15
Cw2   TN1  TP2  1.5f
Cw3   TP1  VSS  0.5f
Cw4   BP1  VSS  40f
Cw5   TMP  INP__a_n10_20t1  1f
Cw6   FINP TP1  4f
.ends sampler
