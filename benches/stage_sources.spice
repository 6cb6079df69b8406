* ==============================================================================
* stage_sources.spice  forced-code schedule shared by the sine and ramp benches
* ==============================================================================
* Cycle n starts with the CLK rise at 10 + 100 n ns. Cycles 0 to 3 warm up at
* the first forced condition, cycles 4 to 27 hold threshold j = 1 to 6 and
* force codes j - 1 and j for two cycles each. The override changes 0.3 ns
* after each CLK rise.
* The held input moves 5 ns after the CLK rise that ends its last forced
* cycle, after the PHI2E fall at every corner, because the input trunks
* couple to the MDAC bottom plates and an input that moves in the amplify
* phase moves the residue that the back end takes.
.param period=100n first=2815n

* ------------------------------------------------------------------------------
* Clock and back-end reset
* ------------------------------------------------------------------------------
vclk01  clk01  0      pulse(0 1 10n 100p 100p 49.9n {period})
xclk    clk    clk01  vdd 0  bench_clock
vreset  reset  0      pulse(0 {vdd} 30n 100p 100p 25n {period})

* ------------------------------------------------------------------------------
* Override: FORCE through cycle 27, codes 0 0 1 1 2 2 3 3 4 4 5 5 6 6 by pairs
* ------------------------------------------------------------------------------
vforce  forces 0      pwl(0 1 2810.3n 1 2810.4n 0)
vfc0    fc0s   0      pwl(0 0 610.3n 0 610.4n 1 1010.3n 1 1010.4n 0 1410.3n 0 1410.4n 1
+                         1810.3n 1 1810.4n 0 2210.3n 0 2210.4n 1 2610.3n 1 2610.4n 0)
vfc1    fc1s   0      pwl(0 0 1010.3n 0 1010.4n 1 1810.3n 1 1810.4n 0 2610.3n 0 2610.4n 1
+                         2810.3n 1 2810.4n 0)
vfc2    fc2s   0      pwl(0 0 1810.3n 0 1810.4n 1 2810.3n 1 2810.4n 0)
xdforce force  forces vdd 0  bench_logic
xdc2    fc2    fc2s   vdd 0  bench_logic
xdc1    fc1    fc1s   vdd 0  bench_logic
xdc0    fc0    fc0s   vdd 0  bench_logic

* ------------------------------------------------------------------------------
* Held thresholds, -312.5 to +312.5 mV, four cycles each
* ------------------------------------------------------------------------------
vheld   held   0      pwl(0 -0.3125 815n -0.3125 815.1n -0.1875 1215n -0.1875 1215.1n -0.0625
+                         1615n -0.0625 1615.1n 0.0625 2015n 0.0625 2015.1n 0.1875
+                         2415n 0.1875 2415.1n 0.3125 2815n 0.3125 2815.1n 0)

* ------------------------------------------------------------------------------
* Column signal through the 200 ohm driver
* ------------------------------------------------------------------------------
binp    inps   0      v = {vcm} + v(vin)/2
binn    inns   0      v = {vcm} - v(vin)/2
rinp    inps   inp    200
rinn    inns   inn    200

* ------------------------------------------------------------------------------
* Stage and back end
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
xsrc    refp refn cm ibias vdd 0  bench_sources
xdut    vdd 0 inp inn refp refn cm ibias clk force fc2 fc1 fc0 resp resn
+       t0 t1 t2 t3 t4 t5 phi2e  bidfront
xbe     resp resn phi2e holdp holdn cm reset vdd 0  backend
