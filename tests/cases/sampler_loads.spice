* ==============================================================================
* sampler_loads.spice  top-plate wiring of a made-up extracted sampler
* ==============================================================================
.subckt comparator TP1 TN1 VSS
cinside  TP1  VSS  100f
.ends comparator

.subckt sampler TMP TMN TP1 TN1 TP2 TN2 INP FINP VSS
X0    TMP  BP1  cap_cmim  l=9.95u  w=9.95u
Cw0   TMP  VSS  8e-15
Cw1   TMP  TMN  2.0e-15
Cw2   TN1  TP2  1.5f
Cw3   TP1  VSS  0.5f
Cw4   BP1  VSS  40f
Cw5   TMP  INP  1f
Cw6   FINP TP1  4f
.ends sampler
