* ==============================================================================
* sampler.spice  SHA-less sampling network with matched bootstrapped paths
* ==============================================================================
* Junction areas and perimeters are left at 0 on every device, so the kit
* wrappers compute them from w, l and ng.

* ------------------------------------------------------------------------------
* Constant-VGS bootstrap
* ------------------------------------------------------------------------------
* IN is the channel side, GATE the boosted gate net, CLK high tracks.
* GATE reaches IN + VDD while tracking. xprotect keeps the discharge device
* below VDD and itself holds IN + VT from drain to source, with no current,
* while the pmos n-wells ride on the boost node.
* At turn-on the boost plate shares its charge with GATE before xbot_in
* conducts, which pushed the floating bottom plate 0.35 V below VSS at
* ff_cold, so xclamp ties it to IN from the CLK edge on.
.subckt sampler_boost IN GATE CLK CLKB VDD VSS side=12.6u wpass=2u wdis=1u wclamp=0.5u

xboost       boost  bottom  cap_cmim  w={side}  l={side}

xcharge_bot  bottom CLKB    VSS     VSS     sg13_lv_nmos  w=1u       l=0.13u  ng=1   $ 0.2 pF to VSS in 49 ns, any size
xcharge_top  VDD    GATE    boost   boost   sg13_lv_pmos  w=1u       l=0.13u  ng=1   $ refills the boost charge lost to GATE
xbot_in      bottom GATE    IN      VSS     sg13_lv_nmos  w={wpass}  l=0.13u  ng=2   $ bottom plate to IN, VGS = VDD
xclamp       bottom CLK     IN      VSS     sg13_lv_nmos  w={wclamp} l=0.13u  ng=1   $ catches the bottom plate at turn-on
xtop_gate    GATE   control boost   boost   sg13_lv_pmos  w={wpass}  l=0.13u  ng=2   $ boost plate onto GATE
xfollow      control GATE   bottom  VSS     sg13_lv_nmos  w=0.5u     l=0.13u  ng=1   $ holds control at IN while tracking
xstart       control CLK    bottom  VSS     sg13_lv_nmos  w=1u       l=0.13u  ng=1   $ starts the turn-on ahead of xclamp
xrelease     control CLK    VDD     VDD     sg13_lv_pmos  w=0.5u     l=0.13u  ng=1   $ control to VDD in hold
xprotect     GATE   VDD     discharge VSS   sg13_lv_nmos  w={wdis}   l=0.13u  ng=1   $ caps discharge node at VDD - VT
xdischarge   discharge CLKB VSS     VSS     sg13_lv_nmos  w={wdis}   l=0.13u  ng=1   $ opens the switch
.ends sampler_boost

* ------------------------------------------------------------------------------
* Flash input capacitor
* ------------------------------------------------------------------------------
* Cin = 16 Cfu, with Cfu = 1.5 fF/um2 x 1.24u x 1.24u + 40 aF/um x 4.96u = 2.5 fF
.subckt sampler_cin PLUS MINUS
xu1   PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu2   PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu3   PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu4   PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu5   PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu6   PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu7   PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu8   PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu9   PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu10  PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu11  PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu12  PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu13  PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu14  PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu15  PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
xu16  PLUS  MINUS  cap_cmim  w=1.24u  l=1.24u
.ends sampler_cin

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------
.subckt sampler INP INN BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4 TMP TMN FINP FINN
+ TP1 TP2 TP3 TP4 TP5 TP6 TN1 TN2 TN3 TN4 TN5 TN6
+ HP1 HP2 HP3 HP4 HP5 HP6 HN1 HN2 HN3 HN4 HN5 HN6
+ VCMI PHI1 PHI1B PHI1E VDD VSS

* ------------------------------------------------------------------------------
* Path matching
* ------------------------------------------------------------------------------
* Unit switch finger w = 0.3u (main) and 1.2u (top plate), l = 0.13u.
* (W/L)SM = 4 x 5 fingers x 0.3u/0.13u = 46.2, (W/L)SF = 8 x 0.3u/0.13u = 18.5
* (W/L)SM / (W/L)SF = 20 / 8 = 2.5 = CSM / CSF = 0.60 pF / 0.24 pF
* MDAC top plate 15 fingers, flash top plate 1 finger, ratio 15 = 600 fF / 40 fF
* RS at VGS 1.05 V tt (0.95 V ss_cold), channel 0.6 V, table switch_ron_nmos
*   SM 8.26k/46.2 = 179 ohm (12.6k/46.2 = 272), SF x 2.5 = 447 ohm (680)
* Rtop at VCMI 0.70 V, same drive
*   MDAC 8.52k/138 = 62 ohm (13.1k/138 = 95), flash x 15 = 923 ohm (1.42k)
* (RS + Rtop) C, tt (ss_cold)
*   MDAC   179 x 600f + 62 x 600f = 0.14 ns (0.22 ns)
*   flash  447 x 240f + 923 x 40f = 0.14 ns (0.22 ns)
* The flash top plate also carries Cth and the comparator input, so its
* charge-equivalent delay gains Rtop x (Cth + Cload), about 25 ps for k = 1, 6.
* The top-plate switches are made wide for that reason.
* On the extraction each FIN bus carries about 170 fF of wiring beside its
* 240 fF of Cin, and the boosted gate nets 57 fF (SF) and 67 fF (SM). Both
* boost capacitors are large against their gate nets, so that each boosted
* VGS stays near VDD over the input swing and neither path's delay follows
* the input, which at ss_cold would put a third harmonic into the held
* charge. The bus load, which the W/L ratio does not see, leaves the flash
* path 0.17 ns behind the MDAC path at tt and 0.29 ns at ss_cold, about 4 mV
* of aperture at the tone's 13.7 mV/ns.

* ------------------------------------------------------------------------------
* SM bootstraps and MDAC switches
* ------------------------------------------------------------------------------
xboost_smp  INP  gate_smp  PHI1  PHI1B  VDD  VSS  sampler_boost  side=20u    wpass=2u  wdis=1u   $ 600 fF against 67 fF of extracted gate net
xboost_smn  INN  gate_smn  PHI1  PHI1B  VDD  VSS  sampler_boost  side=20u    wpass=2u  wdis=1u   $ as SM+

xsmp1  INP  gate_smp  BP1  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=5   $ quarter of SM, one Cu
xsmp2  INP  gate_smp  BP2  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=5   $ quarter of SM, one Cu
xsmp3  INP  gate_smp  BP3  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=5   $ quarter of SM, one Cu
xsmp4  INP  gate_smp  BP4  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=5   $ quarter of SM, one Cu
xsmn1  INN  gate_smn  BN1  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=5   $ quarter of SM, one Cu
xsmn2  INN  gate_smn  BN2  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=5   $ quarter of SM, one Cu
xsmn3  INN  gate_smn  BN3  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=5   $ quarter of SM, one Cu
xsmn4  INN  gate_smn  BN4  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=5   $ quarter of SM, one Cu

* ------------------------------------------------------------------------------
* SF bootstraps and flash switches
* ------------------------------------------------------------------------------
xboost_sfp  INP  gate_sfp  PHI1  PHI1B  VDD  VSS  sampler_boost  side=24u    wpass=1u  wdis=1u   $ 870 fF against 57 fF of extracted gate net
xboost_sfn  INN  gate_sfn  PHI1  PHI1B  VDD  VSS  sampler_boost  side=24u    wpass=1u  wdis=1u   $ as SF+

xsfp  INP  gate_sfp  FINP  VSS  sg13_lv_nmos  w=2.4u  l=0.13u  ng=8   $ (W/L)SM / 2.5
xsfn  INN  gate_sfn  FINN  VSS  sg13_lv_nmos  w=2.4u  l=0.13u  ng=8   $ (W/L)SM / 2.5

* ------------------------------------------------------------------------------
* PHI1E tree and top-plate bootstraps
* ------------------------------------------------------------------------------
* One inverter makes the local complement of PHI1E, whose rise is the sampling
* edge, and its output net splits once into equal branches to the two sides.
* Each side has one boosted gate net shared by the MDAC switch and its six
* flash switches, so MDAC and flash open on the same gate waveform and their
* skew is the gate-net wire delay alone, about 100 ohm x 40 fF = 4 ps.
* PHI1E itself drives the release devices, so control rises before the
* discharge starts and the boost plate is never drained.
xtree  phi1e_n  PHI1E  VDD  VSS  sg13g2_inv_4                                                  $ 45 ps into 25 fF, table stdcell_delay

xboost_tp  VCMI  gate_tp  PHI1E  phi1e_n  VDD  VSS  sampler_boost  side=23u    wpass=3u  wdis=3u  wclamp=1.5u   $ 800 fF against 90 fF of gate net
xboost_tn  VCMI  gate_tn  PHI1E  phi1e_n  VDD  VSS  sampler_boost  side=23u    wpass=3u  wdis=3u  wclamp=1.5u   $ as P side

xtmp  TMP  gate_tp  VCMI  VSS  sg13_lv_nmos  w=18u   l=0.13u  ng=15   $ 15 top-plate units, 62 ohm
xtmn  TMN  gate_tn  VCMI  VSS  sg13_lv_nmos  w=18u   l=0.13u  ng=15   $ 15 top-plate units, 62 ohm
xtp1  TP1  gate_tp  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtp2  TP2  gate_tp  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtp3  TP3  gate_tp  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtp4  TP4  gate_tp  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtp5  TP5  gate_tp  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtp6  TP6  gate_tp  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtn1  TN1  gate_tn  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtn2  TN2  gate_tn  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtn3  TN3  gate_tn  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtn4  TN4  gate_tn  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtn5  TN5  gate_tn  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15
xtn6  TN6  gate_tn  VCMI  VSS  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1    $ one unit, MDAC / 15

* ------------------------------------------------------------------------------
* MDAC capacitors
* ------------------------------------------------------------------------------
* Cu = 1.5 fF/um2 x 9.95u x 9.95u + 40 aF/um x 39.8u = 150 fF
xcup1  TMP  BP1  cap_cmim  w=9.95u  l=9.95u
xcup2  TMP  BP2  cap_cmim  w=9.95u  l=9.95u
xcup3  TMP  BP3  cap_cmim  w=9.95u  l=9.95u
xcup4  TMP  BP4  cap_cmim  w=9.95u  l=9.95u
xcun1  TMN  BN1  cap_cmim  w=9.95u  l=9.95u
xcun2  TMN  BN2  cap_cmim  w=9.95u  l=9.95u
xcun3  TMN  BN3  cap_cmim  w=9.95u  l=9.95u
xcun4  TMN  BN4  cap_cmim  w=9.95u  l=9.95u

* ------------------------------------------------------------------------------
* Flash capacitors
* ------------------------------------------------------------------------------
xcinp1  TP1  FINP  sampler_cin
xcinp2  TP2  FINP  sampler_cin
xcinp3  TP3  FINP  sampler_cin
xcinp4  TP4  FINP  sampler_cin
xcinp5  TP5  FINP  sampler_cin
xcinp6  TP6  FINP  sampler_cin
xcinn1  TN1  FINN  sampler_cin
xcinn2  TN2  FINN  sampler_cin
xcinn3  TN3  FINN  sampler_cin
xcinn4  TN4  FINN  sampler_cin
xcinn5  TN5  FINN  sampler_cin
xcinn6  TN6  FINN  sampler_cin

* Cth = 5, 3, 1, 1, 3, 5 Cfu for k = 1 to 6
xcthp1_1  TP1  HP1  cap_cmim  w=1.24u  l=1.24u
xcthp1_2  TP1  HP1  cap_cmim  w=1.24u  l=1.24u
xcthp1_3  TP1  HP1  cap_cmim  w=1.24u  l=1.24u
xcthp1_4  TP1  HP1  cap_cmim  w=1.24u  l=1.24u
xcthp1_5  TP1  HP1  cap_cmim  w=1.24u  l=1.24u
xcthp2_1  TP2  HP2  cap_cmim  w=1.24u  l=1.24u
xcthp2_2  TP2  HP2  cap_cmim  w=1.24u  l=1.24u
xcthp2_3  TP2  HP2  cap_cmim  w=1.24u  l=1.24u
xcthp3_1  TP3  HP3  cap_cmim  w=1.24u  l=1.24u
xcthp4_1  TP4  HP4  cap_cmim  w=1.24u  l=1.24u
xcthp5_1  TP5  HP5  cap_cmim  w=1.24u  l=1.24u
xcthp5_2  TP5  HP5  cap_cmim  w=1.24u  l=1.24u
xcthp5_3  TP5  HP5  cap_cmim  w=1.24u  l=1.24u
xcthp6_1  TP6  HP6  cap_cmim  w=1.24u  l=1.24u
xcthp6_2  TP6  HP6  cap_cmim  w=1.24u  l=1.24u
xcthp6_3  TP6  HP6  cap_cmim  w=1.24u  l=1.24u
xcthp6_4  TP6  HP6  cap_cmim  w=1.24u  l=1.24u
xcthp6_5  TP6  HP6  cap_cmim  w=1.24u  l=1.24u

xcthn1_1  TN1  HN1  cap_cmim  w=1.24u  l=1.24u
xcthn1_2  TN1  HN1  cap_cmim  w=1.24u  l=1.24u
xcthn1_3  TN1  HN1  cap_cmim  w=1.24u  l=1.24u
xcthn1_4  TN1  HN1  cap_cmim  w=1.24u  l=1.24u
xcthn1_5  TN1  HN1  cap_cmim  w=1.24u  l=1.24u
xcthn2_1  TN2  HN2  cap_cmim  w=1.24u  l=1.24u
xcthn2_2  TN2  HN2  cap_cmim  w=1.24u  l=1.24u
xcthn2_3  TN2  HN2  cap_cmim  w=1.24u  l=1.24u
xcthn3_1  TN3  HN3  cap_cmim  w=1.24u  l=1.24u
xcthn4_1  TN4  HN4  cap_cmim  w=1.24u  l=1.24u
xcthn5_1  TN5  HN5  cap_cmim  w=1.24u  l=1.24u
xcthn5_2  TN5  HN5  cap_cmim  w=1.24u  l=1.24u
xcthn5_3  TN5  HN5  cap_cmim  w=1.24u  l=1.24u
xcthn6_1  TN6  HN6  cap_cmim  w=1.24u  l=1.24u
xcthn6_2  TN6  HN6  cap_cmim  w=1.24u  l=1.24u
xcthn6_3  TN6  HN6  cap_cmim  w=1.24u  l=1.24u
xcthn6_4  TN6  HN6  cap_cmim  w=1.24u  l=1.24u
xcthn6_5  TN6  HN6  cap_cmim  w=1.24u  l=1.24u

.ends sampler
