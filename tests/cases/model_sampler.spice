* ==============================================================================
* model_sampler.spice  made-up sampler for the model bench's capacitor reading
* ==============================================================================
* Every value is round, so each capacitor follows by hand: a 10 um square
* cap_cmim is 151.6 fF, a 10 x 8 um one 121.44 fF.
.subckt sampler INP INN BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4 TMP TMN FINP FINN
+ TP1 TP2 TP3 TP4 TP5 TP6 TN1 TN2 TN3 TN4 TN5 TN6
+ HP1 HP2 HP3 HP4 HP5 HP6 HN1 HN2 HN3 HN4 HN5 HN6
+ VCMI PHI1 PHI1B PHI1E VDD VSS
X1 TMP BP1 cap_cmim l=10u w=10u
X2 TMP BP2 cap_cmim l=10u w=10u
X3 TMP BP3 cap_cmim l=10u w=8u
X4 BP4 TMP cap_cmim w=10u l=10u
X5 TMN BN1 cap_cmim l=10u w=10u
X6 TMN BN2 cap_cmim l=10u w=10u
X7 TMN BN3 cap_cmim l=10u w=10u
X8 TMN BN4 cap_cmim l=10u w=10u
X9 TP1 FINP cap_cmim l=1.24u w=1.24u
C1 TMP BP1 1e-15
C2 TMP BN1 0.5f
C3 TMP VSS 20f
C4 TMP TMN 4f
C5 TMN VSS 25f
C6 TP1 VSS 3f
C7 TP1 FINP 2f
C8 TP1 HP1 1f
C9 TP1 TN4 0.5f
.ends sampler
