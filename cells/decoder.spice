* ==============================================================================
* decoder.spice  calibration override and DAC switch drive
* ==============================================================================
* Static CMOS and transmission gates, no kit cells. FORCE and FCODE change
* about 0.3 ns after the CLK rise, while PHI2 is still high, so they pass only
* while PHI1 is high. Junction areas and perimeters are left at 0 so that the
* kit wrappers compute them from w and ng. Internal names differ from every
* port name in more than case, because ngspice folds case.
.subckt decoder C0 C1 C2 C3 C4 C5 FORCE FCODE2 FCODE1 FCODE0 PHI1 PHI2
+ T0 T1 T2 T3 T4 T5
+ UP1 UP1B MID1 MID1B DN1 DN1B
+ UP2 UP2B MID2 MID2B DN2 DN2B
+ UP3 UP3B MID3 MID3B DN3 DN3B
+ VDD VSS

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------
xholdn   hold  PHI1  VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  $ eight latch gates, about 5 fF
xholdp   hold  PHI1  VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  $ 2x nmos for equal edges

* ------------------------------------------------------------------------------
* Override latch, transparent while PHI1 is high
* ------------------------------------------------------------------------------
xlforce  FORCE   forced  forcedb  PHI1 hold VDD VSS  decoder_latch
xlcode2  FCODE2  code2   code2b   PHI1 hold VDD VSS  decoder_latch
xlcode1  FCODE1  code1   code1b   PHI1 hold VDD VSS  decoder_latch
xlcode0  FCODE0  code0   code0b   PHI1 hold VDD VSS  decoder_latch

* ------------------------------------------------------------------------------
* Forced code to thermometer, forced(k) high when the code exceeds k
* ------------------------------------------------------------------------------
* The gates take the strongly driven complements. Step 3 is code2 itself.
* step0 = code2 + code1 + code0
xs0na    step0  code2b  s0a    VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  $ three in series, 3x unit
xs0nb    s0a    code1b  s0b    VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  $ as xs0na
xs0nc    s0b    code0b  VSS    VSS  sg13_lv_nmos  w=1.2u   l=0.13u  ng=1  $ as xs0na
xs0pa    step0  code2b  VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ one mux gate and T load, static
xs0pb    step0  code1b  VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ as xs0pa
xs0pc    step0  code0b  VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ as xs0pa

* step1 = code2 + code1
xs1na    step1  code2b  s1a    VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ two in series, 2x unit
xs1nb    s1a    code1b  VSS    VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ as xs1na
xs1pa    step1  code2b  VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ unit pmos, one mux gate
xs1pb    step1  code1b  VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ as xs1pa

* step2 = code2 + code1 code0
xs2na    step2  code2b  s2a    VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ in series with the pair below, 2x unit
xs2nb    s2a    code1b  VSS    VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ parallel pair, 2x unit
xs2nc    s2a    code0b  VSS    VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ as xs2nb
xs2pa    step2  code2b  VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ unit pmos
xs2pb    step2  code1b  s2b    VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  $ two in series
xs2pc    s2b    code0b  VDD    VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  $ as xs2pb

* step4 = code2 (code1 + code0)
xs4na    step4  code2b  VSS    VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1  $ unit nmos
xs4nb    step4  code1b  s4a    VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ two in series
xs4nc    s4a    code0b  VSS    VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ as xs4nb
xs4pa    s4b    code2b  VDD    VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  $ two in series
xs4pb    step4  code1b  s4b    VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  $ parallel pair under xs4pa
xs4pc    step4  code0b  s4b    VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  $ as xs4pb

* step5 = code2 code1
xs5na    step5  code2b  VSS    VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1  $ unit nmos
xs5nb    step5  code1b  VSS    VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1  $ as xs5na
xs5pa    s5a    code2b  VDD    VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  $ two in series
xs5pb    step5  code1b  s5a    VDD  sg13_lv_pmos  w=1.2u   l=0.13u  ng=1  $ as xs5pa

* ------------------------------------------------------------------------------
* Override multiplexer, thermometer outputs
* ------------------------------------------------------------------------------
* A transmission gate passes the comparator latch or the forced step to T(k).
xm0fn    T0  forced   step0  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ T load 15 fF in about 40 ps
xm0fp    T0  forcedb  step0  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ 1.5x nmos for equal drive
xm0cn    T0  forcedb  C0     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0fn
xm0cp    T0  forced   C0     VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0fp
xm1fn    T1  forced   step1  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0fn
xm1fp    T1  forcedb  step1  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0fp
xm1cn    T1  forcedb  C1     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0cn
xm1cp    T1  forced   C1     VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0cp
xm2fn    T2  forced   step2  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0fn
xm2fp    T2  forcedb  step2  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0fp
xm2cn    T2  forcedb  C2     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0cn
xm2cp    T2  forced   C2     VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0cp
xm3fn    T3  forced   code2  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ from the code2 latch node
xm3fp    T3  forcedb  code2  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0fp
xm3cn    T3  forcedb  C3     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0cn
xm3cp    T3  forced   C3     VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0cp
xm4fn    T4  forced   step4  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0fn
xm4fp    T4  forcedb  step4  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0fp
xm4cn    T4  forcedb  C4     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0cn
xm4cp    T4  forced   C4     VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0cp
xm5fn    T5  forced   step5  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0fn
xm5fp    T5  forcedb  step5  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0fp
xm5cn    T5  forcedb  C5     VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ as xm0cn
xm5cp    T5  forced   C5     VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xm0cp

* ------------------------------------------------------------------------------
* DAC capacitor k takes T(2k-2) + T(2k-1) - 1, gated by PHI2
* ------------------------------------------------------------------------------
* Counting ones per pair keeps D equal to the number of ones with a bubble.
xphi2n   phi2n  PHI2  VSS   VSS  sg13_lv_nmos  w=2u     l=0.13u  ng=1  $ six nor inputs, about 25 fF
xphi2p   phi2n  PHI2  VDD   VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=2  $ 2x nmos

xdac1    T0  T1  PHI2  phi2n  UP1 UP1B MID1 MID1B DN1 DN1B  VDD VSS  decoder_pair
xdac2    T2  T3  PHI2  phi2n  UP2 UP2B MID2 MID2B DN2 DN2B  VDD VSS  decoder_pair
xdac3    T4  T5  PHI2  phi2n  UP3 UP3B MID3 MID3B DN3 DN3B  VDD VSS  decoder_pair

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw0      T0  VSS  5f   $ estimated wire load
cw1      T1  VSS  5f   $ estimated wire load
cw2      T2  VSS  5f   $ estimated wire load
cw3      T3  VSS  5f   $ estimated wire load
cw4      T4  VSS  5f   $ estimated wire load
cw5      T5  VSS  5f   $ estimated wire load

.ends decoder

* ==============================================================================
* Static latch, transparent while PHI1 is high
* ==============================================================================
* Q follows D through the pass gate. A clocked inverter holds it while PHI1 is
* low, so no node is left floating over the 100 ns cycle.
.subckt decoder_latch D Q QB PHI1 HOLD VDD VSS
xpassn   Q    PHI1  D     VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  $ input pass gate
xpassp   Q    HOLD  D     VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  $ passes the high level
xoutn    QB   Q     VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ five gate inputs and the mux, 10 fF
xoutp    QB   Q     VDD   VDD  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  $ 2x nmos
xkeepn   Q    HOLD  keepn VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  $ holds Q while PHI1 is low
xkeepn2  keepn QB   VSS   VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  $ as xkeepn
xkeepp   Q    PHI1  keepp VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ 2x nmos
xkeepp2  keepp QB   VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ as xkeepp
.ends decoder_latch

* ==============================================================================
* One DAC capacitor: up, mid or down with complements
* ==============================================================================
* A and B are stable before PHI2 rises, so each gate below changes once per
* edge of PHI2 and no line glitches.
.subckt decoder_pair A B PHI2 PHI2N UP UPB MID MIDB DN DNB VDD VSS

* notboth = not (A B), ungated
xnotbothna  notboth  A     notbothx VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ two in series
xnotbothnb  notbothx B     VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ as xnotbothna
xnotbothpa  notboth  A     VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ four gate loads, static
xnotbothpb  notboth  B     VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1  $ as xnotbothpa

* UP = PHI2 A B
xupna    UP    PHI2N VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ holds UP low while PHI2 is low
xupnb    UP    notboth  VSS   VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ as xupna
xuppa    upx   notboth  VDD   VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=2  $ two in series, 10 fF plus UPB
xuppb    UP    PHI2N upx   VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=2  $ as xuppa
xupbn    UPB   UP    VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ 10 fF in about 40 ps
xupbp    UPB   UP    VDD   VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1  $ 2x nmos

* MIDB = not (PHI2 (A + B) not (A B))
* PHI2 sits at the foot of the stack. With A and B both high the top device is
* off, so the PHI2 edge cannot share the inner node charge onto MIDB; at the
* top it pulled MIDB 130 mV down at tt.
xmidna   MIDB  notboth  midx  VSS  sg13_lv_nmos  w=3u  l=0.13u  ng=2  $ three in series, two 16u pmos gates, 45 fF estimated
xmidnb   midx  A        midy  VSS  sg13_lv_nmos  w=3u  l=0.13u  ng=2  $ as xmidna
xmidnc   midx  B        midy  VSS  sg13_lv_nmos  w=3u  l=0.13u  ng=2  $ as xmidna
xmidnd   midy  PHI2     VSS   VSS  sg13_lv_nmos  w=3u  l=0.13u  ng=2  $ as xmidna
xmidpa   MIDB  PHI2  VDD   VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1  $ pulls MIDB up when PHI2 falls
xmidpb   MIDB  notboth  VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  $ static pull-up, A and B both high
xmidpc   MIDB  A     midz  VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  $ static pull-up, A and B both low, two in series
xmidpd   midz  B     VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  $ as xmidpc
xmidbn   MID   MIDB  VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ two 4u nmos gates
xmidbp   MID   MIDB  VDD   VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1  $ 2x nmos

* DN = PHI2 not A not B
xdnna    DN    PHI2N VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  $ holds DN low while PHI2 is low
xdnnb    DN    A     VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  $ as xdnna
xdnnc    DN    B     VSS   VSS  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1  $ as xdnna
xdnpa    dnx   A     VDD   VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=2  $ three in series, 10 fF plus DNB
xdnpb    dny   B     dnx   VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=2  $ as xdnpa
xdnpc    DN    PHI2N dny   VDD  sg13_lv_pmos  w=4u     l=0.13u  ng=2  $ as xdnpa
xdnbn    DNB   DN    VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1  $ 10 fF in about 40 ps
xdnbp    DNB   DN    VDD   VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1  $ 2x nmos

.ends decoder_pair
