* ==============================================================================
* overstress_unknown.spice  cell with an instance of no known subcircuit
* ==============================================================================
.subckt outer IN OUT BODY VDD VSS
xfirst  IN   OUT   VSS  BODY  sg13_lv_nmos  w=1u  l=0.13u
xother  IN   OUT   VDD  VSS   missing_cell
.ends outer
