* ==============================================================================
* overstress_cell.spice  two-level cell for the stress figure
* ==============================================================================
.subckt inner A B VDD VSS
xlow   A     B     mid   VSS  sg13_lv_nmos  w=1u  l=0.13u   $ drain, gate, source, body
xhigh  mid   VDD   B     VDD  sg13_lv_pmos  w=1u  l=0.13u
.ends inner

.subckt outer IN OUT BODY VDD VSS
xfirst  IN   OUT   VSS  BODY  sg13_lv_nmos  w=1u  l=0.13u
xpart   IN   OUT   VDD  VSS   inner
xcap    OUT  VSS   cap_cmim  w=2u  l=2u
cload   OUT  VSS   5f
.ends outer
