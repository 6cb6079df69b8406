* sampler with one MIM a unit and a few wiring capacitors
.subckt bias IBIAS VSS
cbig IBIAS VSS 1p
.ends
.subckt sampler INP INN BP1 BP2 BP3 BP4 TMP FINP TP1 TP2 TP3 TP4 TP5 TP6 VCMI VSS
X1 TMP BP1 cap_cmim w=10u l=10u
X2 TMP BP2 cap_cmim w=10u l=10u
X3 TMP BP3 cap_cmim w=10u l=10u
X4 TMP BP4 cap_cmim w=10u l=10u
X5 TP1 FINP cap_cmim w=4u l=4u
X6 TP2 FINP cap_cmim w=4u l=4u
X7 TP3 FINP cap_cmim w=4u l=4u
X8 TP4 FINP cap_cmim w=4u l=4u
X9 TP5 FINP cap_cmim w=4u l=4u
X10 TP6 FINP cap_cmim w=4u l=4u
X11 VSS VSS cap_cmim w=1.24u l=1.24u
Cw0 BP1 VSS 10f
Cw1 TMP VSS 20f
Cw2 FINP VSS 30f
Cw3 TP1 VSS 5f
.ends
