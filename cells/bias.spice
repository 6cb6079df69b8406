* ==============================================================================
* bias.spice  OTA bias mirror and VCMI replica
* ==============================================================================
* Junction areas and perimeters are left at 0 so that the sg13_lv wrappers
* compute them from w and ng.
.subckt bias IBIAS VCMI VBN VBC VBPC VBCM VDD VSS

* ------------------------------------------------------------------------------
* Input mirror
* ------------------------------------------------------------------------------
xm1   IBIAS  IBIAS  VSS    VSS  sg13_lv_nmos  w=1.2u  l=0.5u        $ bias unit, 10 uA at 8.3 uA/um, gm/ID 10.5
xr1   IBIAS  VBN    VSS    rppd  w=0.5u  l=38u                      $ 19.4 kohm by sweep, filter, no DC current
xc1   VBN    VSS    cap_cmim  w=18u  l=18u                          $ 0.5 pF filter capacitor
xm2   pbias  VBN    VSS    VSS  sg13_lv_nmos  w=1.2u  l=0.5u        $ one bias unit
xm3   pbias  pbias  VDD    VDD  sg13_lv_pmos  w=3.3u  l=0.5u        $ gm/ID 9.8, 3.06 uA/um at 10 uA

* ------------------------------------------------------------------------------
* VCMI replica of the input pair
* ------------------------------------------------------------------------------
* VCMI is one input-pair VGS, body effect included, above a resistor drop that
* stands for the tail headroom, so it follows the pair over the corners.
xm4   VCMI   pbias  VDD    VDD  sg13_lv_pmos  w=19.8u l=0.5u  ng=6  $ 60 uA, sets the VCMI output conductance
xm5   VCMI   VCMI   tailr  VSS  sg13_lv_nmos  w=14u   l=0.26u ng=4  $ four input-pair fingers at 80 uA, 5.7 uA/um
xr2   tailr  VSS    VSS    rppd  w=2u    l=21u                      $ 2.75 kohm by sweep, 0.22 V of tail headroom at 80 uA
xc2   VCMI   VSS    cap_cmim  w=25.8u  l=25.8u                      $ 1 pF reservoir for the top-plate switches
xc3   tailr  VSS    cap_cmim  w=25.8u  l=25.8u                      $ 1 pF, leaves 1/gm of xm5 as the fast output resistance

* ------------------------------------------------------------------------------
* NMOS cascode bias
* ------------------------------------------------------------------------------
xm6   VBC    pbias  VDD    VDD  sg13_lv_pmos  w=6.6u  l=0.5u  ng=2  $ 20 uA, returns through xm5
xr3   VBC    VCMI   VSS    rppd  w=0.5u  l=19u                      $ 9.8 kohm by sweep, 0.2 V above VCMI for the pair VDS

* ------------------------------------------------------------------------------
* PMOS cascode bias
* ------------------------------------------------------------------------------
xm7   pcasc  pcasc  VDD    VDD  sg13_lv_pmos  w=5u    l=0.26u       $ load density, 2 uA/um at 10 uA
xr4   pcasc  VBPC   VSS    rppd  w=0.5u  l=47.5u                    $ 24.3 kohm by sweep, 0.24 V of load VSD
xm8   VBPC   VBN    VSS    VSS  sg13_lv_nmos  w=1.2u  l=0.5u        $ one bias unit

* ------------------------------------------------------------------------------
* CMFB reference
* ------------------------------------------------------------------------------
xm9   VBCM   pbias  VDD    VDD  sg13_lv_pmos  w=3.3u  l=0.5u        $ 10 uA
xm10  VBCM   VBCM   VSS    VSS  sg13_lv_nmos  w=1.44u l=0.5u        $ bias unit plus 20%, matches the sinks at their 0.6 V drain

.ends bias
