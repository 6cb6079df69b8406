* settling  residue at the end of amplify against a stretched amplify phase
* ==============================================================================
* settling.sp  +-0.49 V residues, normal and six-fold amplify phases
* ==============================================================================
.include benches/fixture.spice
.include benches/initial_state.spice
* The settling error is a fraction of a millivolt, within the default
* reltol's Newton tolerance on 0.6 V nodes, so the tolerance is tightened here.
.option num_threads=1 reltol=3e-4

* ------------------------------------------------------------------------------
* Cycle plan
* ------------------------------------------------------------------------------
* Cycles 0 to 6 hold +122.5 mV with code 3 forced, so the residue is +0.49 V;
* cycles 7 to 9 hold +2.5 mV with code 4, -0.49 V. Cycles 6 and 9 stretch the
* amplify phase from 50 to 300 ns, and sample 5 (8) against sample 6 (9) gives
* the dynamic settling error at the largest step from reset. Samples 4 and 5
* repeat one condition and make the settle check.

* ------------------------------------------------------------------------------
* Supply, references, clock with stretched cycles, back-end reset
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
xsrc    refp refn cm ibias vdd 0  bench_sources
vclk01  clk01  0      pwl(0n 0 10n 0 10.1n 1 59.9n 1 60n 0 110n 0 110.1n 1 159.9n 1 160n 0 210n 0
+                         210.1n 1 259.9n 1 260n 0 310n 0 310.1n 1 359.9n 1 360n 0 410n 0
+                         410.1n 1 459.9n 1 460n 0 510n 0 510.1n 1 559.9n 1 560n 0 610n 0
+                         610.1n 1 659.9n 1 660n 0 960n 0 960.1n 1 1009.9n 1 1010n 0 1060n 0
+                         1060.1n 1 1109.9n 1 1110n 0 1160n 0 1160.1n 1 1209.9n 1 1210n 0
+                         1510n 0 1510.1n 1)
bclk    clks   0      v = v(clk01)*{vdd}
rclk    clks   clk    50
cclk    clk    0      100f   $ clock line and pad
vrst01  rst01  0      pwl(0n 0 30n 0 30.1n 1 55n 1 55.1n 0 130n 0 130.1n 1 155n 1 155.1n 0 230n 0
+                         230.1n 1 255n 1 255.1n 0 330n 0 330.1n 1 355n 1 355.1n 0 430n 0
+                         430.1n 1 455n 1 455.1n 0 530n 0 530.1n 1 555n 1 555.1n 0 630n 0
+                         630.1n 1 655n 1 655.1n 0 980n 0 980.1n 1 1005n 1 1005.1n 0 1080n 0
+                         1080.1n 1 1105n 1 1105.1n 0 1180n 0 1180.1n 1 1205n 1 1205.1n 0)
breset  reset  0      v = v(rst01)*{vdd}

* ------------------------------------------------------------------------------
* Forced code 3, then 4 from the launch of cycle 7
* ------------------------------------------------------------------------------
vforce  forces 0      1
vfc0    fc0s   0      pwl(0 1 960.3n 1 960.4n 0)
vfc1    fc1s   0      pwl(0 1 960.3n 1 960.4n 0)
vfc2    fc2s   0      pwl(0 0 960.3n 0 960.4n 1)
xdforce force  forces vdd 0  bench_logic
xdc2    fc2    fc2s   vdd 0  bench_logic
xdc1    fc1    fc1s   vdd 0  bench_logic
xdc0    fc0    fc0s   vdd 0  bench_logic

* ------------------------------------------------------------------------------
* Held input through the 200 ohm driver
* ------------------------------------------------------------------------------
vin     vin    0      pwl(0 0.1225 910n 0.1225 910.1n 0.0025)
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
save v(clk) v(phi2e) v(holdp) v(holdn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vin)
tran 1n 1525n uic
write bench.raw
.endc
.end
