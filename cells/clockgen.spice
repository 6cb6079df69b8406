* ==============================================================================
* clockgen.spice  non-overlapping stage phases from both CLK edges
* ==============================================================================
* Each tap is a long-channel inverter followed by a short-channel inverter that
* restores the edge, so every gap grows with the logic at slow corners as the
* kit delay cells did. Tap times are at tt from the CLK port, rise/fall, and
* each output adds 0.1 to 0.2 ns of gate and driver delay. Junction areas and
* perimeters are left at 0 so that the kit wrappers compute them from w and ng.
.subckt clockgen CLK PHI1 PHI1B PHI1E PHIC PHI2 PHI2B PHI2E VDD VSS

* ------------------------------------------------------------------------------
* Delay taps
* ------------------------------------------------------------------------------
* The slow stages are narrow so that they load the taps before them lightly.
* The pmos width of each sets the fall of its tap against the rise.
xs1n    slow1  CLK    VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.35u  ng=1  $ tap05 0.27/0.22 ns
xs1p    slow1  CLK    VDD  VDD  sg13_lv_pmos  w=0.76u  l=0.35u  ng=1  $ pmos width sets the tap fall
xr1n    tap05  slow1  VSS  VSS  sg13_lv_nmos  w=1.4u   l=0.13u  ng=1  $ drives the PHI2E nor, 25 fF
xr1p    tap05  slow1  VDD  VDD  sg13_lv_pmos  w=2.8u   l=0.13u  ng=2  $ 2x nmos

xs2n    slow2  tap05  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.74u  ng=1  $ tap08 0.66/0.64 ns
xs2p    slow2  tap05  VDD  VDD  sg13_lv_pmos  w=0.61u  l=0.74u  ng=1  $ pmos width sets the tap fall
xr2n    tap08  slow2  VSS  VSS  sg13_lv_nmos  w=0.8u   l=0.13u  ng=1  $ two gates and the next stage, 15 fF
xr2p    tap08  slow2  VDD  VDD  sg13_lv_pmos  w=1.6u   l=0.13u  ng=1  $ 2x nmos

xs3n    slow3  tap08  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.70u  ng=1  $ tap13 1.14/1.15 ns
xs3p    slow3  tap08  VDD  VDD  sg13_lv_pmos  w=0.59u  l=0.70u  ng=1  $ pmos width sets the tap fall
xr3n    tap13  slow3  VSS  VSS  sg13_lv_nmos  w=1.6u   l=0.13u  ng=1  $ PHIC driver and two nands, 35 fF
xr3p    tap13  slow3  VDD  VDD  sg13_lv_pmos  w=3.2u   l=0.13u  ng=2  $ 2x nmos

* Only the fall of tap25 makes an edge, so the last two stages favour it.
xs4n    slow4  tap13  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.98u  ng=1  $ tap19 1.42/1.72 ns
xs4p    slow4  tap13  VDD  VDD  sg13_lv_pmos  w=0.19u  l=0.98u  ng=1  $ narrow, delays the fall of tap19
xr4n    tap19  slow4  VSS  VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  $ next stage and the PHIC chain only
xr4p    tap19  slow4  VDD  VDD  sg13_lv_pmos  w=1u     l=0.13u  ng=1  $ 2x nmos

xs5n    slow5  tap19  VSS  VSS  sg13_lv_nmos  w=0.15u  l=0.48u  ng=1  $ tap25 1.7/2.5 ns
xs5p    slow5  tap19  VDD  VDD  sg13_lv_pmos  w=0.24u  l=0.78u  ng=1  $ long, holds PHI2 back behind the later PHIC
xr5n    tap25  slow5  VSS  VSS  sg13_lv_nmos  w=1.4u   l=0.13u  ng=1  $ two nors, 35 fF
xr5p    tap25  slow5  VDD  VDD  sg13_lv_pmos  w=2.8u   l=0.13u  ng=2  $ 2x nmos

* ------------------------------------------------------------------------------
* Early track phase, high from tap13 rise to tap05 fall
* ------------------------------------------------------------------------------
xg1ena  n1e    tap13  g1ex VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  $ two in series
xg1enb  g1ex   tap05  VSS  VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1  $ as xg1ena
xg1epa  n1e    tap13  VDD  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ parallel pair, fanout 3 into xd1e
xg1epb  n1e    tap05  VDD  VDD  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1  $ as xg1epa
xd1en   PHI1E  n1e    VSS  VSS  sg13_lv_nmos  w=2.5u   l=0.13u  ng=1  $ 40 fF in 115 ps at ss_cold
xd1ep   PHI1E  n1e    VDD  VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=2  $ 2x nmos

* ------------------------------------------------------------------------------
* Track phase, high from tap13 rise to tap08 fall
* ------------------------------------------------------------------------------
xg1na   n1     tap13  g1x  VSS  sg13_lv_nmos  w=5u     l=0.13u  ng=2  $ two in series, 130 fF of drivers
xg1nb   g1x    tap08  VSS  VSS  sg13_lv_nmos  w=5u     l=0.13u  ng=2  $ as xg1na
xg1pa   n1     tap13  VDD  VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=2  $ parallel pair
xg1pb   n1     tap08  VDD  VDD  sg13_lv_pmos  w=5u     l=0.13u  ng=2  $ as xg1pa
xd1n    PHI1   n1     VSS  VSS  sg13_lv_nmos  w=16u    l=0.13u  ng=8   $ 230 fF in 135 ps at ss_cold
xd1p    PHI1   n1     VDD  VDD  sg13_lv_pmos  w=30u    l=0.13u  ng=15  $ 1.9x nmos for equal edges

* The complement takes one stage more, so its two stages are sized for speed:
* PHI1B trails PHI1 by 20 to 30 ps at tt.
xb1n    n1b    n1     VSS  VSS  sg13_lv_nmos  w=8u     l=0.13u  ng=4   $ fanout 3 into xd1b
xb1p    n1b    n1     VDD  VDD  sg13_lv_pmos  w=14u    l=0.13u  ng=7  $ 1.75x nmos
xd1bn   PHI1B  n1b    VSS  VSS  sg13_lv_nmos  w=16u    l=0.13u  ng=8   $ 180 fF in 80 ps at ss_cold
xd1bp   PHI1B  n1b    VDD  VDD  sg13_lv_pmos  w=32u    l=0.13u  ng=16  $ 2x nmos

* ------------------------------------------------------------------------------
* Latch phase, the complement of tap19
* ------------------------------------------------------------------------------
* PHIC rises about 0.9 ns after PHI1 falls, because the Cin and Cth bottom
* plates settle to 1 mV only after about 0.7 ns at ss_cold; PHI2 waits on a
* longer last stage, so comparator and decoder still have 1 ns before it.
xc1n    nc1    tap19  VSS  VSS  sg13_lv_nmos  w=0.4u   l=0.13u  ng=1   $ light load on the slow tap
xc1p    nc1    tap19  VDD  VDD  sg13_lv_pmos  w=0.8u   l=0.13u  ng=1   $ 2x nmos
xc2n    nc2    nc1    VSS  VSS  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1   $ fanout 4
xc2p    nc2    nc1    VDD  VDD  sg13_lv_pmos  w=3u     l=0.13u  ng=2   $ 2x nmos
xdcn    PHIC   nc2    VSS  VSS  sg13_lv_nmos  w=6u     l=0.13u  ng=3   $ six StrongARM clocks, 80 fF
xdcp    PHIC   nc2    VDD  VDD  sg13_lv_pmos  w=12u    l=0.13u  ng=6   $ 2x nmos

* ------------------------------------------------------------------------------
* Amplify phase, low from tap08 rise to tap25 fall
* ------------------------------------------------------------------------------
xg2na   n2     tap25  VSS  VSS  sg13_lv_nmos  w=3u     l=0.13u  ng=2  $ parallel pair
xg2nb   n2     tap08  VSS  VSS  sg13_lv_nmos  w=3u     l=0.13u  ng=2  $ as xg2na
xg2pa   n2     tap25  g2x  VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ two in series, 80 fF of drivers
xg2pb   g2x    tap08  VDD  VDD  sg13_lv_pmos  w=8u     l=0.13u  ng=4  $ as xg2pa
xb2n    n2b    n2     VSS  VSS  sg13_lv_nmos  w=5u     l=0.13u  ng=2   $ fanout 3 into xd2
xb2p    n2b    n2     VDD  VDD  sg13_lv_pmos  w=10u    l=0.13u  ng=5  $ 2x nmos
xd2n    PHI2   n2b    VSS  VSS  sg13_lv_nmos  w=14u    l=0.13u  ng=7   $ 170 fF in 95 ps at ss_cold
xd2p    PHI2   n2b    VDD  VDD  sg13_lv_pmos  w=24u    l=0.13u  ng=12  $ 1.7x nmos for equal edges

* PHI2B is one stage earlier than PHI2; its small driver takes 25 ps back.
xd2bn   PHI2B  n2     VSS  VSS  sg13_lv_nmos  w=7u     l=0.13u  ng=4   $ 120 fF in 130 ps at ss_cold
xd2bp   PHI2B  n2     VDD  VDD  sg13_lv_pmos  w=12u    l=0.13u  ng=6  $ 1.7x nmos

* ------------------------------------------------------------------------------
* Back-end sampling phase, low from tap05 rise to tap25 fall
* ------------------------------------------------------------------------------
* The nor drives the port itself, one stage sooner than PHI2, so PHI2E rises
* about 0.15 ns before PHI2.
xg2ena  PHI2E  tap25  VSS  VSS  sg13_lv_nmos  w=3u     l=0.13u  ng=2  $ parallel pair
xg2enb  PHI2E  tap05  VSS  VSS  sg13_lv_nmos  w=3u     l=0.13u  ng=2  $ as xg2ena
xg2epa  PHI2E  tap25  g2ex VDD  sg13_lv_pmos  w=20u    l=0.13u  ng=10  $ two in series, 40 fF in 140 ps at ss_cold
xg2epb  g2ex   tap05  VDD  VDD  sg13_lv_pmos  w=20u    l=0.13u  ng=10  $ as xg2epa

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw1e    PHI1E  VSS  10f   $ estimated wire load
cw1     PHI1   VSS  30f   $ estimated wire load
cw1b    PHI1B  VSS  30f   $ estimated wire load
cwc     PHIC   VSS  20f   $ estimated wire load
cw2     PHI2   VSS  20f   $ estimated wire load
cw2b    PHI2B  VSS  20f   $ estimated wire load
cw2e    PHI2E  VSS  10f   $ estimated wire load

.ends clockgen
