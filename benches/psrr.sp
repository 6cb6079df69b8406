* psrr  input-referred rejection of 20 mVpp 1 MHz ripple on VDD
* ==============================================================================
* psrr.sp  ripple on three held inputs after four warm-up cycles
* ==============================================================================
.include benches/fixture.spice
.include benches/initial_state.spice
.option num_threads=1
.param period=100n

* ------------------------------------------------------------------------------
* Supply with ripple from 400 ns, references, clock
* ------------------------------------------------------------------------------
* The bench's clock buffer and back end run from a clean supply, so that the
* figure holds only the stage's own rejection.
vdd     vdd    0      sin({vdd} 10m 1meg 400n 0 0)
vddc    vddc   0      {vdd}
xsrc    refp refn cm ibias vdd 0  bench_sources
vclk01  clk01  0      pulse(0 1 10n 100p 100p 49.9n {period})
xclk    clk    clk01  vddc 0  bench_clock
vreset  reset  0      pulse(0 {vdd} 30n 100p 100p 25n {period})

* ------------------------------------------------------------------------------
* Held inputs through the 200 ohm driver, flash running free
* ------------------------------------------------------------------------------
* Cycle n starts with the CLK rise at 10 + 100 n ns. Each held input is
* recorded over one ripple period, +0.1 V over cycles 4 to 13, +0.45 V over
* cycles 16 to 25 and -0.45 V over cycles 28 to 37, the last two after two
* cycles that absorb their step. The input moves 5 ns after a CLK rise, after
* the PHI2E fall, so no residue sees it move.
vin     vin    0      pwl(0 0.1 1415n 0.1 1415.1n 0.45 2615n 0.45 2615.1n -0.45)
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
xbe     resp resn phi2e holdp holdn cm reset vddc 0  backend

.control
save v(clk) v(phi2e) v(holdp) v(holdn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vin)
tran 1n 3825n uic
write bench.raw
.endc
.end
