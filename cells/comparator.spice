* ==============================================================================
* comparator.spice  flash comparator with StrongARM latch and plate switches
* ==============================================================================
* Junction areas and perimeters are left at 0 so that the kit wrappers compute
* them from w and ng.

.subckt comparator INP INN FINP FINN HP HN REFA REFB VCM PHI1 PHI1B PHIC OUT VDD VSS

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
xm0   tail  PHIC  VSS   VSS  sg13_lv_nmos  w=4u    l=0.13u  ng=2   $ 8u tail gained under 1 ps at ss_cold, table latch_delay
xm1   dp    INP   tail  VSS  sg13_lv_nmos  w=16u   l=0.26u  ng=8   $ 4.16 um^2, 608 ps at 3.5 mV ss_cold, tables latch_delay and latch_offset
xm2   dn    INN   tail  VSS  sg13_lv_nmos  w=16u   l=0.26u  ng=8   $ matched to xm1
xm3   lp    ln    dp    VSS  sg13_lv_nmos  w=1.5u  l=0.2u   ng=1   $ l=0.2u has 60 mV less vth than 0.13u at ss_cold, 90 ps faster
xm4   ln    lp    dn    VSS  sg13_lv_nmos  w=1.5u  l=0.2u   ng=1   $ matched to xm3
xm5   lp    ln    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ 1u beat 1.5u and 3u by 40 to 100 ps at ss_cold
xm6   ln    lp    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ matched to xm5

* The top plates float while the latch decides, and the pair drains swing the
* full rail. Each drain therefore also drives the opposite gate through a
* dummy whose two overlaps equal the pair's drain overlap, which turns the
* drain kickback into common mode.
xm35  dp    INN   dp    VSS  sg13_lv_nmos  w=8u    l=0.13u  ng=1   $ 2 x 8u of overlap = 16u pair drain overlap
xm36  dn    INP   dn    VSS  sg13_lv_nmos  w=8u    l=0.13u  ng=1   $ matched to xm35

* ------------------------------------------------------------------------------
* Reset while PHIC low
* ------------------------------------------------------------------------------
xm7   lp    PHIC  VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ resets lp within 0.3 ns at tt
xm8   ln    PHIC  VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ matched to xm7
xm9   dp    PHIC  VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ clears pair drain memory
xm10  dn    PHIC  VDD   VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1   $ matched to xm9

* ------------------------------------------------------------------------------
* Latch node buffers
* ------------------------------------------------------------------------------
* The latch nodes see only these two identical inverters. A NAND latch hung
* directly on lp and ln loads them according to its own state, which gave tens
* of mV of hysteresis.
xm11  sp    lp    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ small symmetric load on lp
xm12  sp    lp    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ 2x nmos for equal edges
xm13  sn    ln    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ matched to xm11
xm14  sn    ln    VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ matched to xm12

* ------------------------------------------------------------------------------
* NOR set-reset latch
* ------------------------------------------------------------------------------
xm15  OUT   sn    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ reset pull-down
xm16  OUT   outb  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ hold pull-down
xm17  pout  sn    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ stacked pull-up, 2u drives a nand2 input and 5 fF
xm18  OUT   outb  pout  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ stacked pull-up
xm19  outb  sp    VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ set pull-down
xm20  outb  OUT   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ hold pull-down
xm21  poutb sp    VDD   VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ mirrors xm17
xm22  outb  OUT   poutb VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ mirrors xm18

* ------------------------------------------------------------------------------
* Cin bottom plates to VCM while PHI1B high
* ------------------------------------------------------------------------------
* VCM is mid-rail, where both halves of the gate have the least drive, so these
* switches set the plate settling before PHIC and are the widest in the cell.
xm23  FINP  PHI1B VCM   VSS  sg13_lv_nmos  w=12u   l=0.13u  ng=6   $ six in parallel on FINP, 1.5x settles the extracted bus at ss_cold
xm24  FINP  PHI1  VCM   VDD  sg13_lv_pmos  w=24u   l=0.13u  ng=12  $ carries most of the charge at VCM, 2x nmos
xm25  FINN  PHI1B VCM   VSS  sg13_lv_nmos  w=12u   l=0.13u  ng=6   $ matched to xm23
xm26  FINN  PHI1  VCM   VDD  sg13_lv_pmos  w=24u   l=0.13u  ng=12  $ matched to xm24

* ------------------------------------------------------------------------------
* Cth bottom plates, REFA and REFB crossed on the PHI1 fall
* ------------------------------------------------------------------------------
xm27  HP    PHI1  REFA  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ track, passes VREFN
xm28  HP    PHI1B REFA  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ track, passes VREFP
xm29  HN    PHI1  REFB  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ matched to xm27
xm30  HN    PHI1B REFB  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ matched to xm28
xm31  HP    PHI1B REFB  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ hold, 2x gave slower PHI1 edges and more error at ss_cold
xm32  HP    PHI1  REFB  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ hold, 2x nmos for equal drive
xm33  HN    PHI1B REFA  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1   $ matched to xm31
xm34  HN    PHI1  REFA  VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1   $ matched to xm32

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwlp  lp    VSS  1f     $ estimated wire load
cwln  ln    VSS  1f     $ estimated wire load
cwdp  dp    VSS  1f     $ estimated wire load
cwdn  dn    VSS  1f     $ estimated wire load
cwtl  tail  VSS  1f     $ estimated wire load
cwsp  sp    VSS  0.5f   $ estimated wire load
cwsn  sn    VSS  0.5f   $ estimated wire load
cwob  outb  VSS  0.5f   $ estimated wire load
cwpo  pout  VSS  0.3f   $ estimated wire load
cwpb  poutb VSS  0.3f   $ estimated wire load
cwout OUT   VSS  1f     $ estimated wire load

.ends comparator
