* agreement  stage residue over each segment's redundancy range, forced codes
* ==============================================================================
* agreement.sp  forced-code residue transfer curve on transistors
* ==============================================================================
.include benches/fixture.spice
.include benches/initial_state.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Clock and back-end reset
* ------------------------------------------------------------------------------
* Cycle n starts with the CLK rise at 10 + 100 n ns.
.param period=100n
vclk01  clk01  0      pulse(0 1 10n 100p 100p 49.9n {period})
xclk    clk    clk01  vdd 0  bench_clock
vreset  reset  0      pulse(0 {vdd} 30n 100p 100p 25n {period})

* ------------------------------------------------------------------------------
* Forced codes and held inputs of each point
* ------------------------------------------------------------------------------
* The agreement bench appends vforce, vfc2 to vfc0 and vheld as PWL
* sources, 4 warm-up cycles and 28 points, so the run ends after the last
* point's PHI2E fall.
xdforce force  forces vdd 0  bench_logic
xdc2    fc2    fc2s   vdd 0  bench_logic
xdc1    fc1    fc1s   vdd 0  bench_logic
xdc0    fc0    fc0s   vdd 0  bench_logic
rvin    held   vin    1m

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

.control
save v(clk) v(phi2e) v(holdp) v(holdn) v(resp) v(resn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vin)
tran 1n 3230n uic
write bench.raw
.endc
.end
