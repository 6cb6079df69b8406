* ==============================================================================
* cmfb.spice  switched-capacitor common-mode feedback of the OTA
* ==============================================================================
* Junction areas and perimeters are left at 0 so that the sg13_lv wrappers
* compute them from w and ng.
.subckt cmfb OUTP OUTN VCMFB VCM VBCM PHI1 PHI1B PHI2 PHI2B VDD VSS

* ------------------------------------------------------------------------------
* Sense capacitors
* ------------------------------------------------------------------------------
xc1   VCMFB  OUTP  cap_cmim  w=8.1u  l=8.1u                         $ 100 fF, bottom plate on the output
xc2   VCMFB  OUTN  cap_cmim  w=8.1u  l=8.1u                         $ matched to xc1

* ------------------------------------------------------------------------------
* Refresh capacitors
* ------------------------------------------------------------------------------
* The refresh capacitors are charged to VCM - VBCM during PHI2 and shared with
* the sense capacitors during PHI1, while the outputs are held in reset. Only
* the sense capacitors load the outputs in the amplify phase. Each sharing
* removes Cr / (Cr + Cs) of the common-mode error, three quarters here, so a
* control that has left its range returns within three cycles.
xc3   ap     bp    cap_cmim  w=14.1u l=14.1u                        $ 300 fF, three sense capacitors
xc4   an     bn    cap_cmim  w=14.1u l=14.1u                        $ matched to xc3

* ------------------------------------------------------------------------------
* Refresh switches, PHI2
* ------------------------------------------------------------------------------
xm1   ap     PHI2   VCM    VSS  sg13_lv_nmos  w=2u    l=0.13u       $ 8 to 22 kohm with xm2 at ss_cold, 7 ns on 300 fF
xm2   ap     PHI2B  VCM    VDD  sg13_lv_pmos  w=4u    l=0.13u       $ transmission gate, VCM is mid-rail
xm3   bp     PHI2   VBCM   VSS  sg13_lv_nmos  w=2u    l=0.13u
xm4   bp     PHI2B  VBCM   VDD  sg13_lv_pmos  w=4u    l=0.13u
xm5   an     PHI2   VCM    VSS  sg13_lv_nmos  w=2u    l=0.13u
xm6   an     PHI2B  VCM    VDD  sg13_lv_pmos  w=4u    l=0.13u
xm7   bn     PHI2   VBCM   VSS  sg13_lv_nmos  w=2u    l=0.13u
xm8   bn     PHI2B  VBCM   VDD  sg13_lv_pmos  w=4u    l=0.13u

* ------------------------------------------------------------------------------
* Sharing switches, PHI1
* ------------------------------------------------------------------------------
xm9   ap     PHI1   OUTP   VSS  sg13_lv_nmos  w=2u    l=0.13u
xm10  ap     PHI1B  OUTP   VDD  sg13_lv_pmos  w=4u    l=0.13u
xm11  bp     PHI1   VCMFB  VSS  sg13_lv_nmos  w=2u    l=0.13u
xm12  bp     PHI1B  VCMFB  VDD  sg13_lv_pmos  w=4u    l=0.13u
xm13  an     PHI1   OUTN   VSS  sg13_lv_nmos  w=2u    l=0.13u
xm14  an     PHI1B  OUTN   VDD  sg13_lv_pmos  w=4u    l=0.13u
xm15  bn     PHI1   VCMFB  VSS  sg13_lv_nmos  w=2u    l=0.13u
xm16  bn     PHI1B  VCMFB  VDD  sg13_lv_pmos  w=4u    l=0.13u

* ------------------------------------------------------------------------------
* Parasitics
* ------------------------------------------------------------------------------
cp1   OUTP   VSS   5f                                               $ estimated plate parasitic of xc1
cp2   OUTN   VSS   5f                                               $ estimated plate parasitic of xc2
cp3   bp     VSS   15f                                              $ estimated plate parasitic of xc3
cp4   bn     VSS   15f                                              $ estimated plate parasitic of xc4
cw1   VCMFB  VSS   5f                                               $ estimated wire load

.ends cmfb
