* ==============================================================================
* extracted_fingers.spice  split fingers and dummy plates as Magic writes them
* ==============================================================================
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=57f pd=0.68u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.1p pd=1.2u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=57f pd=0.68u as=0.1p ps=1.2u w=0.3u l=0.2u pre_layout=0
X3 VSS VSS cap_cmim l=1.24u w=1.24u
X4 A B cap_cmim l=1.24u w=1.24u
Cw0 A VSS 1.5e-15
.ends pair
