* ==============================================================================
* comparator_no_dummy.spice  input pair without its neutralising dummies
* ==============================================================================
.subckt comparator INP INN FINP FINN HP HN REFA REFB VCM PHI1 PHI1B PHIC OUT VDD VSS
xm0   tail  PHIC  VSS   VSS  sg13_lv_nmos  w=4u    l=0.13u  ng=2
xm1   dp    INP   tail  VSS  sg13_lv_nmos  w=8u    l=0.26u  ng=4
xm2   dn    INN   tail  VSS  sg13_lv_nmos  w=8u    l=0.26u  ng=4
.ends comparator
