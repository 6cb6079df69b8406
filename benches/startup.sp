* startup  stage from zero supply to settled residue
* ==============================================================================
* startup.sp  1 us supply ramp from zero, then 16 cycles
* ==============================================================================
.include benches/fixture.spice
.option num_threads=1
.param period=100n

* ------------------------------------------------------------------------------
* Supply, references and bias ramp together from zero
* ------------------------------------------------------------------------------
* The bench's clock and reference buffers share the ramped supply, so the
* clock swing and the references follow it up to their final values.
vramp   ramp01 0      pwl(0 0 1u 1)
vdd     vdd    0      pwl(0 0 1u {vdd})
brefp   refps  0      v = {vrefp}*v(ramp01)
brefn   refns  0      v = {vrefn}*v(ramp01)
bcm     cms    0      v = {vcm}*v(ramp01)
rrefp   refps  refp   2
rrefn   refns  refn   2
rcm     cms    cm     2
cdrefp  refp   0      200p
cdrefn  refn   0      200p
cdcm    cm     0      200p
bibias  vdd    ibias  i = 10u*v(ramp01)
vclk01  clk01  0      pulse(0 1 10n 100p 100p 49.9n {period})
xclk    clk    clk01  vdd 0  bench_clock
vrst01  rst01  0      pulse(0 1 30n 100p 100p 25n {period})
breset  reset  0      v = v(rst01)*v(vdd)

* ------------------------------------------------------------------------------
* Input held at +0.1 V through the 200 ohm driver, flash running free
* ------------------------------------------------------------------------------
vin     vin    0      0.1
binp    inps   0      v = v(cm) + v(vin)/2*v(ramp01)
binn    inns   0      v = v(cm) - v(vin)/2*v(ramp01)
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
save v(clk) v(phi2e) v(holdp) v(holdn) v(resp) v(resn)
tran 1n 2625n uic
write bench.raw
.endc
.end
