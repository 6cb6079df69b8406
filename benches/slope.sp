* slope  residue error of an input that moves in the amplify phase
* ==============================================================================
* slope.sp  held input with two slewing amplify phases
* ==============================================================================
.include benches/fixture.spice
.include benches/initial_state.spice
.option num_threads=1
.param period=100n slew=13.7e6

* ------------------------------------------------------------------------------
* Cycle plan
* ------------------------------------------------------------------------------
* The input holds +0.1 V through every sampling instant. In the amplify
* phases of cycles 5 and 9 it slews by +13.7 and -13.7 mV/ns, the peak slope
* of the -1 dBFS 4.9 MHz tone, from 12.5 ns before the PHI2E fall until
* 4.5 ns after it, and returns to +0.1 V early in the next track phase.
* Samples 3 and 4 (7 and 8) are the held reference, and samples 6 and 10
* show what the slewing cycle leaves in the next.

* ------------------------------------------------------------------------------
* Supply, references, clock
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
xsrc    refp refn cm ibias vdd 0  bench_sources
vclk01  clk01  0      pulse(0 1 10n 100p 100p 49.9n {period})
xclk    clk    clk01  vdd 0  bench_clock
vreset  reset  0      pulse(0 {vdd} 30n 100p 100p 25n {period})

* ------------------------------------------------------------------------------
* Input through the 200 ohm driver, flash running free
* ------------------------------------------------------------------------------
vin     vin    0      pwl(0 0.1 598n 0.1 615n {0.1 + slew*17n} 620n 0.1
+                         998n 0.1 1015n {0.1 - slew*17n} 1020n 0.1)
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
save v(clk) v(phi2e) v(holdp) v(holdn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vin)
tran 1n 1225n uic
write bench.raw
.endc
.end
