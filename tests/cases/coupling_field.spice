* made-up extracted field, every plate net loaded
.subckt sampler FINP FINN TP1 TP2 TP3 TP4 TP5 TP6 TN1 TN2 TN3 TN4 TN5 TN6 VSS
Cw0 FINP VSS 100f
Cw1 FINN VSS 9.9e-14
Cw2 TP1 VSS 2e-14
Cw3 TN1 VSS 2e-14
Cw4 TP1 FINP 5e-15
Cw5 TN1 FINN 5e-15
Cw6 TP2 VSS 2e-14
Cw7 TN2 VSS 2e-14
Cw8 TP2 FINP 5e-15
Cw9 TN2 FINN 5e-15
Cw10 TP3 VSS 2e-14
Cw11 TN3 VSS 2e-14
Cw12 TP3 FINP 5e-15
Cw13 TN3 FINN 5e-15
Cw14 TP4 VSS 2e-14
Cw15 TN4 VSS 2e-14
Cw16 TP4 FINP 5e-15
Cw17 TN4 FINN 5e-15
Cw18 TP5 VSS 2e-14
Cw19 TN5 VSS 2e-14
Cw20 TP5 FINP 5e-15
Cw21 TN5 FINN 5e-15
Cw22 TP6 VSS 2e-14
Cw23 TN6 VSS 2e-14
Cw24 TP6 FINP 5e-15
Cw25 TN6 FINN 5e-15
Cw26 TN1 TP4 1e-15
Cw27 TN1 TP4 0.5f
Cw28 HP1 TN4 3e-16
Cw29 HN2 TP5 5e-16
Cw30 HP1 TP1 1.7e-15
Cw31 FINP TN2 2e-16
Cw32 FINN TP3 4e-17
Cw33 FINP TP1 1e-15
.ends
