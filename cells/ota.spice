* ==============================================================================
* ota.spice  fully differential two-stage Miller OTA, NMOS input pair
* ==============================================================================
* Junction areas and perimeters are left at 0 so that the sg13_lv wrappers
* compute them from w and ng. Densities are from the tt tables of
* sizing/gmid.py; currents in the comments are the tt operating point.
.subckt ota INP INN OUTP OUTN VCMFB VBN VBC VBPC PHI1 PHI1B VDD VSS

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
xm1   dp    INP   tail  VSS  sg13_lv_nmos  w=24.5u  l=0.26u  ng=7   $ gm/ID 14.2 at 5.65 uA/um, 124 uA, 1.85 mS
xm2   dn    INN   tail  VSS  sg13_lv_nmos  w=24.5u  l=0.26u  ng=7   $ matched to xm1
xm3   tail  VBN   VSS   VSS  sg13_lv_nmos  w=33.6u  l=0.5u   ng=28  $ 28 bias units, 249 uA at its 0.23 V drain

* ------------------------------------------------------------------------------
* Telescopic cascodes
* ------------------------------------------------------------------------------
xm4   s1p   VBC   dp    VSS  sg13_lv_nmos  w=24.5u  l=0.26u  ng=7   $ same density as xm1
xm5   s1n   VBC   dn    VSS  sg13_lv_nmos  w=24.5u  l=0.26u  ng=7   $ same density as xm2
xm6   s1p   VBPC  cp    VDD  sg13_lv_pmos  w=70u    l=0.26u  ng=20  $ same density as xm8
xm7   s1n   VBPC  cn    VDD  sg13_lv_pmos  w=70u    l=0.26u  ng=20  $ same density as xm9

* ------------------------------------------------------------------------------
* First-stage loads and common-mode sense
* ------------------------------------------------------------------------------
* The load gates sit at the midpoint of two high resistors, so the loads are
* current sources for the difference and diodes for the common mode. This
* fixes the first-stage common mode at VDD minus one load VSG. The capacitors
* across the resistors carry fast common-mode steps to the load gates.
xm8   cp    mid   VDD   VDD  sg13_lv_pmos  w=70u    l=0.26u  ng=20  $ gm/ID 15 at 2 uA/um, low VSG for cascode headroom
xm9   cn    mid   VDD   VDD  sg13_lv_pmos  w=70u    l=0.26u  ng=20  $ matched to xm8
xr1   s1p   mid   VSS   rhigh  w=0.5u  l=147u                       $ 476 kohm by sweep, sets the first-stage gain
xr2   s1n   mid   VSS   rhigh  w=0.5u  l=147u                       $ matched to xr1
xc3   mid   s1p   cap_cmim  w=16.3u  l=16.3u                        $ 400 fF, 70% of a common-mode step at once
xc4   mid   s1n   cap_cmim  w=16.3u  l=16.3u                        $ matched to xc3

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
xm10  OUTP  s1p   VDD   VDD  sg13_lv_pmos  w=140u   l=0.26u  ng=40  $ twice the load width, 286 uA, 4 mS
xm11  OUTN  s1n   VDD   VDD  sg13_lv_pmos  w=140u   l=0.26u  ng=40  $ matched to xm10
xm12  OUTP  VBN   VSS   VSS  sg13_lv_nmos  w=20.4u  l=0.5u   ng=17  $ fixed part, 17 bias units, 181 uA
xm13  OUTN  VBN   VSS   VSS  sg13_lv_nmos  w=20.4u  l=0.5u   ng=17  $ matched to xm12
xm14  OUTP  VCMFB VSS   VSS  sg13_lv_nmos  w=13.2u  l=0.5u   ng=11  $ CMFB part, 11 bias units, 104 uA
xm15  OUTN  VCMFB VSS   VSS  sg13_lv_nmos  w=13.2u  l=0.5u   ng=11  $ matched to xm14

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
xr3   s1p   zp    VSS   rppd   w=2u    l=4u                         $ 552 ohm by sweep, near (Cc + CL)/(gm2 Cc)
xr4   s1n   zn    VSS   rppd   w=2u    l=4u                         $ matched to xr3
xc1   zp    OUTP  cap_cmim  w=22.3u  l=22.3u                        $ 0.75 pF, set by the noise budget
xc2   zn    OUTN  cap_cmim  w=22.3u  l=22.3u                        $ matched to xc1

* ------------------------------------------------------------------------------
* First-stage reset
* ------------------------------------------------------------------------------
* The OTA runs open loop during PHI1, with its inputs held at VCMI and its
* outputs shorted elsewhere. Shorting the first-stage outputs keeps the offset
* and the last residue off the Miller capacitors at the start of amplify.
* The Miller capacitors lose the last residue through this short and the
* output short in series, so the two set the memory from cycle to cycle. At
* 4u/8u each they left 4e-4 of a 0.5 V residue step in the next cycle at
* ss_cold (a 6 ns loop in 49 ns of track), and at 12u/24u 2.3e-4 on the
* extracted sampler, over the benches' 0.1 mV between two cycles of a code.
xm16  s1p   PHI1  s1n   VSS  sg13_lv_nmos  w=24u    l=0.13u  ng=12  $ twice the earlier 12u, half its resistance
xm17  s1p   PHI1B s1n   VDD  sg13_lv_pmos  w=48u    l=0.13u  ng=24  $ transmission gate, s1 sits near mid-rail

* The load gates are also tied to the first-stage outputs in PHI1, which makes
* the loads plain diodes for a moment. The sense node otherwise keeps a wrong
* charge for about 190 ns (476 kohm halves and 800 fF), long enough for a
* low output common mode to pull the summing nodes down through Cf and starve
* the pair in the next amplify phase, a state the stage left only after ten
* cycles.
xm18  mid   PHI1  s1p   VSS  sg13_lv_nmos  w=2u     l=0.13u         $ 0.8 pF of sense node in 3 ns at ss_cold
xm19  mid   PHI1B s1p   VDD  sg13_lv_pmos  w=4u     l=0.13u         $ transmission gate, 2x nmos

* ------------------------------------------------------------------------------
* Parasitics
* ------------------------------------------------------------------------------
cp1   OUTP  VSS   37f                                               $ estimated plate parasitic of xc1
cp2   OUTN  VSS   37f                                               $ estimated plate parasitic of xc2
cp3   s1p   VSS   20f                                               $ estimated plate parasitic of xc3
cp4   s1n   VSS   20f                                               $ estimated plate parasitic of xc4
cw1   s1p   VSS   5f                                                $ estimated wire load
cw2   s1n   VSS   5f                                                $ estimated wire load
cw3   OUTP  VSS   10f                                               $ estimated wire load
cw4   OUTN  VSS   10f                                               $ estimated wire load

.ends ota
