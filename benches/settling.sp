* settling  residue at the end of amplify against a stretched amplify phase
* ==============================================================================
* settling.sp  +-0.49 V residues, normal and six-fold amplify phases
* ==============================================================================
.include benches/fixture.spice
.include benches/initial_state.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Cycle plan
* ------------------------------------------------------------------------------
* Cycles 0 to 5 hold +122.5 mV with code 3 forced, so the residue is +0.49 V;
* cycles 6 to 11 hold +2.5 mV with code 4, -0.49 V. Cycles 5 and 11 stretch
* the amplify phase from 50 to 300 ns, and sample 4 (10) against sample 5
* (11) gives the dynamic settling error at the largest step from reset.
* Samples 3 and 4 (9 and 10) repeat one condition and make the settle check.

* ------------------------------------------------------------------------------
* Supply, references, clock with stretched cycles, back-end reset
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
xsrc    refp refn cm ibias vdd 0  bench_sources
vclk01  clk01  0      pwl(0n 0 10n 0 10.1n 1 59.9n 1 60n 0 110n 0 110.1n 1 159.9n 1
+                         160n 0 210n 0 210.1n 1 259.9n 1 260n 0 310n 0 310.1n 1
+                         359.9n 1 360n 0 410n 0 410.1n 1 459.9n 1 460n 0 510n 0
+                         510.1n 1 559.9n 1 560n 0 860n 0 860.1n 1 909.9n 1 910n 0
+                         960n 0 960.1n 1 1009.9n 1 1010n 0 1060n 0 1060.1n 1 1109.9n 1
+                         1110n 0 1160n 0 1160.1n 1 1209.9n 1 1210n 0 1260n 0 1260.1n 1
+                         1309.9n 1 1310n 0 1360n 0 1360.1n 1 1409.9n 1 1410n 0 1710n 0
+                         1710.1n 1)
xclk    clk    clk01  vdd 0  bench_clock
vrst01  rst01  0      pwl(0n 0 30n 0 30.1n 1 55n 1 55.1n 0 130n 0 130.1n 1 155n 1
+                         155.1n 0 230n 0 230.1n 1 255n 1 255.1n 0 330n 0 330.1n 1
+                         355n 1 355.1n 0 430n 0 430.1n 1 455n 1 455.1n 0 530n 0
+                         530.1n 1 555n 1 555.1n 0 880n 0 880.1n 1 905n 1 905.1n 0
+                         980n 0 980.1n 1 1005n 1 1005.1n 0 1080n 0 1080.1n 1 1105n 1
+                         1105.1n 0 1180n 0 1180.1n 1 1205n 1 1205.1n 0 1280n 0
+                         1280.1n 1 1305n 1 1305.1n 0 1380n 0 1380.1n 1 1405n 1
+                         1405.1n 0)
breset  reset  0      v = v(rst01)*{vdd}

* ------------------------------------------------------------------------------
* Forced code 3, then 4 from the launch of cycle 6
* ------------------------------------------------------------------------------
vforce  forces 0      1
vfc0    fc0s   0      pwl(0 1 860.3n 1 860.4n 0)
vfc1    fc1s   0      pwl(0 1 860.3n 1 860.4n 0)
vfc2    fc2s   0      pwl(0 0 860.3n 0 860.4n 1)
xdforce force  forces vdd 0  bench_logic
xdc2    fc2    fc2s   vdd 0  bench_logic
xdc1    fc1    fc1s   vdd 0  bench_logic
xdc0    fc0    fc0s   vdd 0  bench_logic

* ------------------------------------------------------------------------------
* Held input through the 200 ohm driver, moved in track after the PHI2E fall
* ------------------------------------------------------------------------------
vin     vin    0      pwl(0 0.1225 865n 0.1225 865.1n 0.0025)
binp    inps   0      v = {vcm} + v(vin)/2
binn    inns   0      v = {vcm} - v(vin)/2
rinp    inps   inp    200
rinn    inns   inn    200

* ------------------------------------------------------------------------------
* Stage and back end
* ------------------------------------------------------------------------------
xdut    vdd 0 inp inn refp refn cm ibias clk force fc2 fc1 fc0 resp resn
+       t0 t1 t2 t3 t4 t5 phi2e  bidfront
xbe     resp resn phi2e holdp holdn cm reset vdd 0  backend

.control
save v(clk) v(phi2e) v(holdp) v(holdn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vin) v(xdut.phi2)
tran 1n 1725n uic
write bench.raw
.endc
.end
