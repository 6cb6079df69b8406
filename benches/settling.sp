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
* Cycles 0 to 13 hold +122.5 mV with code 3 forced, so the residue is +0.49 V;
* cycles 14 to 19 hold +2.5 mV with code 4, -0.49 V. Cycles 13 and 19 stretch
* the amplify phase from 50 to 300 ns, and sample 12 (18) against sample 13
* (19) gives the dynamic settling error at the largest step from reset.
* Samples 11 and 12 (17 and 18) repeat one condition and make the settle check.

* ------------------------------------------------------------------------------
* Supply, references, clock with stretched cycles, back-end reset
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
xsrc    refp refn cm ibias vdd 0  bench_sources
vclk01  clk01  0      pwl(0n 0 10n 0 10.1n 1 59.9n 1 60n 0 110n 0 110.1n 1 159.9n 1 160n 0 210n 0
+                         210.1n 1 259.9n 1 260n 0 310n 0 310.1n 1 359.9n 1 360n 0
+                         410n 0 410.1n 1 459.9n 1 460n 0 510n 0 510.1n 1 559.9n 1
+                         560n 0 610n 0 610.1n 1 659.9n 1 660n 0 710n 0 710.1n 1
+                         759.9n 1 760n 0 810n 0 810.1n 1 859.9n 1 860n 0 910n 0
+                         910.1n 1 959.9n 1 960n 0 1010n 0 1010.1n 1 1059.9n 1
+                         1060n 0 1110n 0 1110.1n 1 1159.9n 1 1160n 0 1210n 0
+                         1210.1n 1 1259.9n 1 1260n 0 1310n 0 1310.1n 1 1359.9n 1
+                         1360n 0 1660n 0 1660.1n 1 1709.9n 1 1710n 0 1760n 0
+                         1760.1n 1 1809.9n 1 1810n 0 1860n 0 1860.1n 1 1909.9n 1
+                         1910n 0 1960n 0 1960.1n 1 2009.9n 1 2010n 0 2060n 0
+                         2060.1n 1 2109.9n 1 2110n 0 2160n 0 2160.1n 1 2209.9n 1
+                         2210n 0 2510n 0 2510.1n 1)
xclk    clk    clk01  vdd 0  bench_clock
vrst01  rst01  0      pwl(0n 0 30n 0 30.1n 1 55n 1 55.1n 0 130n 0 130.1n 1 155n 1 155.1n 0 230n 0
+                         230.1n 1 255n 1 255.1n 0 330n 0 330.1n 1 355n 1 355.1n 0
+                         430n 0 430.1n 1 455n 1 455.1n 0 530n 0 530.1n 1 555n 1
+                         555.1n 0 630n 0 630.1n 1 655n 1 655.1n 0 730n 0 730.1n 1
+                         755n 1 755.1n 0 830n 0 830.1n 1 855n 1 855.1n 0 930n 0
+                         930.1n 1 955n 1 955.1n 0 1030n 0 1030.1n 1 1055n 1
+                         1055.1n 0 1130n 0 1130.1n 1 1155n 1 1155.1n 0 1230n 0
+                         1230.1n 1 1255n 1 1255.1n 0 1330n 0 1330.1n 1 1355n 1
+                         1355.1n 0 1680n 0 1680.1n 1 1705n 1 1705.1n 0 1780n 0
+                         1780.1n 1 1805n 1 1805.1n 0 1880n 0 1880.1n 1 1905n 1
+                         1905.1n 0 1980n 0 1980.1n 1 2005n 1 2005.1n 0 2080n 0
+                         2080.1n 1 2105n 1 2105.1n 0 2180n 0 2180.1n 1 2205n 1
+                         2205.1n 0)
breset  reset  0      v = v(rst01)*{vdd}

* ------------------------------------------------------------------------------
* Forced code 3, then 4 from the launch of cycle 14
* ------------------------------------------------------------------------------
vforce  forces 0      1
vfc0    fc0s   0      pwl(0 1 1660.3n 1 1660.4n 0)
vfc1    fc1s   0      pwl(0 1 1660.3n 1 1660.4n 0)
vfc2    fc2s   0      pwl(0 0 1660.3n 0 1660.4n 1)
xdforce force  forces vdd 0  bench_logic
xdc2    fc2    fc2s   vdd 0  bench_logic
xdc1    fc1    fc1s   vdd 0  bench_logic
xdc0    fc0    fc0s   vdd 0  bench_logic

* ------------------------------------------------------------------------------
* Held input through the 200 ohm driver
* ------------------------------------------------------------------------------
vin     vin    0      pwl(0 0.1225 1610n 0.1225 1610.1n 0.0025)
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
tran 1n 2525n uic
write bench.raw
.endc
.end
