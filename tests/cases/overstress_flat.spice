* ==============================================================================
* overstress_flat.spice  two-level cell flattened as Magic names it
* ==============================================================================
.subckt outer IN OUT BODY VDD VSS
XM0  IN         OUT  VSS        BODY  sg13_lv_nmos  w=1u  l=0.13u  ad=2.6e-13  as=2.6e-13
XM1  IN         OUT  xpart_mid  VSS   sg13_lv_nmos  w=1u  l=0.13u
XM2  xpart_mid  VDD  OUT        VDD   sg13_lv_pmos  w=1u  l=0.13u
X3   OUT        VSS  cap_cmim   l=2u  w=2u
Cw0  OUT        VSS  5e-15
.ends outer
