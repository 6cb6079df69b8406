* model field deck, drawn field trip shifts, residue line and path delays
* ==============================================================================
* model_field.sp  stage at code 3, plates and residue read directly
* ==============================================================================
.include benches/fixture.spice
.include benches/initial_state.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Clock, back-end reset and code 3 forced throughout
* ------------------------------------------------------------------------------
* Cycle n starts with the CLK rise at 10 + 100 n ns.
vclk01  clk01  0      pulse(0 1 10n 100p 100p 49.9n 100n)
xclk    clk    clk01  vdd 0  bench_clock
vreset  reset  0      pulse(0 {vdd} 30n 100p 100p 25n 100n)
vforce  forces 0      1
vfc2    fc2s   0      0
vfc1    fc1s   0      1
vfc0    fc0s   0      1
xdforce force  forces vdd 0  bench_logic
xdc2    fc2    fc2s   vdd 0  bench_logic
xdc1    fc1    fc1s   vdd 0  bench_logic
xdc0    fc0    fc0s   vdd 0  bench_logic

* ------------------------------------------------------------------------------
* Input through the 200 ohm column driver
* ------------------------------------------------------------------------------
* Cycle 0 warms the stage up at -100 mV, cycle 1 holds -100 mV and cycle 2
* +100 mV, and each plate difference and the residue are straight lines in
* the input between them (linear within 0.2% over the six thresholds).
* Cycle 3 ramps at 13.7 mV/ns through 0 V at 360.3 ns, its nominal sampling
* instant, and stops 1 ns later, before PHIC, because the input trunks couple
* to the plates. Held levels move 5 ns after the CLK rise.
.param slope = 13.7e6
.param zero  = 360.3n
.param lead  = 10n
.param stop  = 1n
bdiff   vin    0      v = pwl(time, 0, -0.1, 215n, -0.1, 215.1n, 0.1,
+ 315n, 0.1, 315.1n, {-slope * lead}, {zero - lead}, {-slope * lead},
+ {zero + stop}, {slope * stop}, 500n, {slope * stop})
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
vhalf   half   0      {vdd / 2}

* ------------------------------------------------------------------------------
* Run and readings
* ------------------------------------------------------------------------------
.control
save v(vin) v(xdut.phi1e) v(xdut.phic) v(phi2e) v(half) v(resp) v(resn)
+    v(xdut.tp1) v(xdut.tn1) v(xdut.tp2) v(xdut.tn2) v(xdut.tp3) v(xdut.tn3)
+    v(xdut.tp4) v(xdut.tn4) v(xdut.tp5) v(xdut.tn5) v(xdut.tp6) v(xdut.tn6)
* The run starts from the designed initial state with uic and one warm-up
* cycle. A start from the operating point saved that cycle, but it stopped
* with a time step too small at tt with mismatch.
tran 0.1n 412n 0 5n uic

* Per cycle: PHI1E fall, the input at it and 1 ns earlier, the residue at the
* next PHI2E fall, and each comparator's plates 50 ps before the PHIC rise.
* Edges are found after a time rather than counted.
let halfvdd = v(half)[0]
let residue = v(resp) - v(resn)
let flash1 = v(xdut.tn1) - v(xdut.tp1)
let flash2 = v(xdut.tn2) - v(xdut.tp2)
let flash3 = v(xdut.tn3) - v(xdut.tp3)
let flash4 = v(xdut.tn4) - v(xdut.tp4)
let flash5 = v(xdut.tn5) - v(xdut.tp5)
let flash6 = v(xdut.tn6) - v(xdut.tp6)
echo "cycle,sample_ns,source_v,early_v,mdac_v,flash1_v,flash2_v,flash3_v,flash4_v,flash5_v,flash6_v" > field.csv
let cycle = 0
while cycle <= 3
  let tclock = cycle * 100n + 30n
  let tsample = -1
  let tlatch = -1
  let tread = -1
  meas tran tsample when v(xdut.phi1e)=$&halfvdd fall=1 td=$&tclock
  meas tran tlatch when v(xdut.phic)=$&halfvdd rise=1 td=$&tsample
  meas tran tread when v(phi2e)=$&halfvdd fall=1 td=$&tsample
  if (tsample < 0) | (tlatch < 0) | (tread < 0)
    echo "model field deck: clock edge of cycle $&cycle not found"
    quit 1
  end
  let tplate = tlatch - 50p
  let tearly = tsample - 1n
  meas tran source find v(vin) at=$&tsample
  meas tran early find v(vin) at=$&tearly
  meas tran rmdac find residue at=$&tread
  meas tran r1 find flash1 at=$&tplate
  meas tran r2 find flash2 at=$&tplate
  meas tran r3 find flash3 at=$&tplate
  meas tran r4 find flash4 at=$&tplate
  meas tran r5 find flash5 at=$&tplate
  meas tran r6 find flash6 at=$&tplate
  let sample_ns = tsample * 1e9
  echo "$&cycle,$&sample_ns,$&source,$&early,$&rmdac,$&r1,$&r2,$&r3,$&r4,$&r5,$&r6" >> field.csv
  let cycle = cycle + 1
end
.endc

.end
