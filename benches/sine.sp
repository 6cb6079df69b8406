* sine  stage converting a -1 dBFS 4.9 MHz sine at 10 MS/s
* ==============================================================================
* sine.sp  forced-code weights, then 100 cycles of the tone
* ==============================================================================
.include benches/fixture.spice
.include benches/stage_sources.spice
.include benches/initial_state.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Tone from cycle 28, 49 periods in 100 samples
* ------------------------------------------------------------------------------
* The phase stays 0 because a sine source gives VA sin(phase) before its delay.
vtone   tone   held   sin(0 {0.5*10**(-1/20)} {0.49/period} {first} 0 0)
rtone   tone   vin    1m

.control
save v(clk) v(phi2e) v(holdp) v(holdn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vin) i(vdd)
+ v(xdut.phi1) v(xdut.tmp) v(xdut.tmn) v(xdut.finp) v(xdut.finn)
+ v(xdut.bp1) v(xdut.bp2) v(xdut.bp3) v(xdut.bp4) v(xdut.bn1) v(xdut.bn2) v(xdut.bn3) v(xdut.bn4)
+ v(xdut.tp1) v(xdut.tp2) v(xdut.tp3) v(xdut.tp4) v(xdut.tp5) v(xdut.tp6)
+ v(xdut.tn1) v(xdut.tn2) v(xdut.tn3) v(xdut.tn4) v(xdut.tn5) v(xdut.tn6)
tran 1n 12825n uic
write bench.raw
meas tran supply_current avg i(vdd) from=2800n to=12800n
let power_mw = -supply_current*@vdd[dc]*1000
echo "power_mw = $&power_mw"
.endc
.end
