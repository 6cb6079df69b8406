* ==============================================================================
* fixture.spice  bench references, back-end load and stage instance
* ==============================================================================
* Bench parts only. The stage itself is the included top cell.
.include cells/bidfront.spice

* ==============================================================================
* References, bias current and override inputs
* ==============================================================================
.subckt bench_sources VREFP VREFN VCM IBIAS VDD VSS
vrefp   refp   VSS   {vrefp}
vrefn   refn   VSS   {vrefn}
vcm     refc   VSS   {vcm}
rrefp   refp   VREFP  2      $ reference buffer output resistance
rrefn   refn   VREFN  2
rcm     refc   VCM    2
cdrefp  VREFP  VSS    200p   $ reference decoupling
cdrefn  VREFN  VSS    200p
cdcm    VCM    VSS    200p
ibias   VDD    IBIAS  10u
.ends bench_sources

* ==============================================================================
* Back end: sampling switches, input capacitance, hold and reset
* ==============================================================================
* The back end samples on the fall of the PHI2E port. Its capacitors are reset
* to VCM from 20 to 45 ns after the CLK rise, as stage two would disturb them,
* and the held residue is read 10 ns after the CLK rise.
.subckt backend RESP RESN PHI2E HOLDP HOLDN VCM RESET VDD VSS
xinv    phi2eb  PHI2E   VDD VSS  sg13g2_inv_2
xsnp    RESP    PHI2E   HOLDP  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2
xspp    RESP    phi2eb  HOLDP  VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=4
xsnn    RESN    PHI2E   HOLDN  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=2
xspn    RESN    phi2eb  HOLDN  VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=4
xcbp    HOLDP   VSS     cap_cmim  w=15.25u  l=15.25u        $ 0.35 pF back-end input
xcbn    HOLDN   VSS     cap_cmim  w=15.25u  l=15.25u
xresb   resetb  RESET   VDD VSS  sg13g2_inv_1
xrnp    HOLDP   RESET   VCM    VSS  sg13_lv_nmos  w=1u  l=0.13u
xrpp    HOLDP   resetb  VCM    VDD  sg13_lv_pmos  w=2u  l=0.13u
xrnn    HOLDN   RESET   VCM    VSS  sg13_lv_nmos  w=1u  l=0.13u
xrpn    HOLDN   resetb  VCM    VDD  sg13_lv_pmos  w=2u  l=0.13u
.ends backend

* ==============================================================================
* Bench logic driver with real edges, input 0 or 1
* ==============================================================================
.subckt bench_logic OUT IN VDD VSS
bin     level  VSS    v = v(IN)*v(VDD)
rin     level  slow   1k
cin     slow   VSS    20f
xi1     mid    slow   VDD VSS  sg13g2_inv_1
xi2     OUT    mid    VDD VSS  sg13g2_inv_1
.ends bench_logic

* ==============================================================================
* Bench clock buffer, input 0 or 1
* ==============================================================================
* A kit driver shapes the clock edges and feeds the CLK port through 50 ohm;
* the bare pulse source on the port stalled the time step at ff_cold.
.subckt bench_clock OUT IN VDD VSS
bin     level  VSS    v = v(IN)*v(VDD)
rin     level  slow   1k
cin     slow   VSS    50f
xi1     mid    slow   VDD VSS  sg13g2_inv_2
xi2     drive  mid    VDD VSS  sg13g2_inv_8
rout    drive  OUT    50
cout    OUT    VSS    100f   $ clock line and pad
.ends bench_clock
