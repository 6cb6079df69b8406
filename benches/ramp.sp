* ramp  stage converting a 100-cycle ramp over 0.95 of full scale
* ==============================================================================
* ramp.sp  forced-code weights, then a ramp from -0.475 to +0.475 V
* ==============================================================================
.include benches/fixture.spice
.include benches/stage_sources.spice
.include benches/initial_state.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Ramp from cycle 28 to the end of cycle 127
* ------------------------------------------------------------------------------
vramp   ramp   held   pwl(0 0 2815n 0 2815.1n -0.475 12815n 0.475)
rramp   ramp   vin    1m

.control
save v(clk) v(phi2e) v(holdp) v(holdn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vin)
tran 1n 12825n uic
write bench.raw
.endc
.end
