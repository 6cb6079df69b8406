* recovery  stage back from another corner's state and an over-range input
* ==============================================================================
* recovery.sp  held input, two over-range cycles, ten cycles to recover
* ==============================================================================
.include benches/fixture.spice
.include benches/initial_state.spice
.option num_threads=1
.param period=100n

* ------------------------------------------------------------------------------
* Supply, references, clock
* ------------------------------------------------------------------------------
* The initial state holds the tt operating point, so at the other corners the
* stage also starts from another corner's state.
vdd     vdd    0      {vdd}
xsrc    refp refn cm ibias vdd 0  bench_sources
vclk01  clk01  0      pulse(0 1 10n 100p 100p 49.9n {period})
xclk    clk    clk01  vdd 0  bench_clock
vreset  reset  0      pulse(0 {vdd} 30n 100p 100p 25n {period})

* ------------------------------------------------------------------------------
* Input at +0.1 V, +0.6 V in cycle 4 and -0.6 V in cycle 5, flash running free
* ------------------------------------------------------------------------------
vin     vin    0      pwl(0 0.1 400n 0.1 400.1n 0.6 500n 0.6 500.1n -0.6 600n -0.6 600.1n 0.1)
binp    inps   0      v = {vcm} + v(vin)/2
binn    inns   0      v = {vcm} - v(vin)/2
rinp    inps   inp    200
rinn    inns   inn    200
vforce  force  0      0
vfc2    fc2    0      0
vfc1    fc1    0      0
vfc0    fc0    0      0

* ------------------------------------------------------------------------------
* Stage and back end
* ------------------------------------------------------------------------------
xdut    vdd 0 inp inn refp refn cm ibias clk force fc2 fc1 fc0 resp resn
+       t0 t1 t2 t3 t4 t5 phi2e  bidfront
xbe     resp resn phi2e holdp holdn cm reset vdd 0  backend

.control
save v(clk) v(phi2e) v(holdp) v(holdn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vin) v(resp) v(resn)
tran 1n 1625n uic
write bench.raw
.endc
.end
