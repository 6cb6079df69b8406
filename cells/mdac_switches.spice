* ==============================================================================
* mdac_switches.spice  flip-around, DAC reference and output reset switches
* ==============================================================================
* Junction areas and perimeters come from the kit wrappers (as, ad, ps, pd 0).
.subckt mdac_switches BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4 OUTP OUTN VREFP VREFN VCM
+ UP1 UP1B MID1 MID1B DN1 DN1B
+ UP2 UP2B MID2 MID2B DN2 DN2B
+ UP3 UP3B MID3 MID3B DN3 DN3B
+ PHI1 PHI1B PHI2 PHI2B VDD VSS

* ------------------------------------------------------------------------------
* DAC capacitors 1 to 3, positive side
* ------------------------------------------------------------------------------
* Up takes the positive side to VREFP and the negative side to VREFN.
xp1  BP1 UP1 UP1B MID1 MID1B DN1 DN1B VREFP VCM VREFN VDD VSS  mdac_reference
xp2  BP2 UP2 UP2B MID2 MID2B DN2 DN2B VREFP VCM VREFN VDD VSS  mdac_reference
xp3  BP3 UP3 UP3B MID3 MID3B DN3 DN3B VREFP VCM VREFN VDD VSS  mdac_reference

* ------------------------------------------------------------------------------
* DAC capacitors 1 to 3, negative side
* ------------------------------------------------------------------------------
xn1  BN1 DN1 DN1B MID1 MID1B UP1 UP1B VREFP VCM VREFN VDD VSS  mdac_reference
xn2  BN2 DN2 DN2B MID2 MID2B UP2 UP2B VREFP VCM VREFN VDD VSS  mdac_reference
xn3  BN3 DN3 DN3B MID3 MID3B UP3 UP3B VREFP VCM VREFN VDD VSS  mdac_reference

* ------------------------------------------------------------------------------
* Flip-around capacitor to the output in amplify
* ------------------------------------------------------------------------------
* At ss_cold a gate at VDD barely turns either device on near 0.6 V (a 1/1 um
* pair is 57 kohm there), so the switch is wide: 1.8 kohm at mid-rail, ss_cold.
xfpn  BP4  PHI2   OUTP  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8   $ lower half of the 0.35 to 0.85 V swing
xfpp  BP4  PHI2B  OUTP  VDD  sg13_lv_pmos  w=32u  l=0.13u  ng=16  $ 59 kohm um at 0.6 V, ss_cold
xfnn  BN4  PHI2   OUTN  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8
xfnp  BN4  PHI2B  OUTN  VDD  sg13_lv_pmos  w=32u  l=0.13u  ng=16

* ------------------------------------------------------------------------------
* Output reset in track
* ------------------------------------------------------------------------------
* Shorting the outputs clears the last residue; the CMFB holds the common mode.
xrsn  OUTP  PHI1   OUTN  VSS  sg13_lv_nmos  w=24u l=0.13u  ng=12  $ twice the earlier 12u, with the OTA's s1 short
xrsp  OUTP  PHI1B  OUTN  VDD  sg13_lv_pmos  w=48u l=0.13u  ng=24  $ clears the Miller charge inside the track

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwp4  BP4  VSS  4f    $ estimated wire load, flip-around bottom plate
cwn4  BN4  VSS  4f    $ estimated wire load
cwop  OUTP VSS  10f   $ estimated wire load, residue to the back end
cwon  OUTN VSS  10f   $ estimated wire load

.ends mdac_switches

* ==============================================================================
* One bottom plate to a high, middle or low reference
* ==============================================================================
* HIGH and LOW name the two decoder lines that select VREFP and VREFN here.
.subckt mdac_reference PLATE HIGH HIGHB MID MIDB LOW LOWB VREFP VCM VREFN VDD VSS
xhp  PLATE  HIGHB  VREFP  VDD  sg13_lv_pmos  w=4u   l=0.13u  ng=2   $ 0.85 V, pmos alone, 1.2 kohm at ss_cold
xmn  PLATE  MID    VCM    VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=2   $ 0.60 V sits in the dead band of both at ss_cold
xmp  PLATE  MIDB   VCM    VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=8   $ 3.7 kohm at ss_cold, 0.55 ns on Cu
xln  PLATE  LOW    VREFN  VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=2   $ 0.35 V, nmos alone, 1.2 kohm at ss_cold
cw   PLATE  VSS    3f     $ estimated wire load
.ends mdac_reference
