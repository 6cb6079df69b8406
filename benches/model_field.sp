* model field deck, drawn field trip shifts, residue line and path delays
* ==============================================================================
* model_field.sp  stage plates, held charges and residue read directly
* ==============================================================================
.include benches/fixture.spice
.include benches/initial_state.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Clock, back-end reset and forced codes
* ------------------------------------------------------------------------------
* Cycle n starts with the CLK rise at 10 + 100 n ns. Code 3 is forced through
* cycle 3, then code 1 in cycle 4 and code 5 in cycle 5, so that the residue
* of each ramp cycle stays inside the OTA's swing. The override changes 0.3 ns
* after the CLK rise, as in the stage benches.
vclk01  clk01  0      pulse(0 1 10n 100p 100p 49.9n 100n)
xclk    clk    clk01  vdd 0  bench_clock
vreset  reset  0      pulse(0 {vdd} 30n 100p 100p 25n 100n)
vforce  forces 0      1
vfc2    fc2s   0      pwl(0 0 510.3n 0 510.4n 1)
vfc1    fc1s   0      pwl(0 1 410.3n 1 410.4n 0)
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
* the input between them (linear within 0.2% over the six thresholds), as is
* the MDAC's held charge. Cycles 3, 4 and 5 ramp at 13.7 mV/ns through 0,
* -200 and +200 mV at their nominal sampling instants (360.3, 460.3 and
* 560.3 ns), and each ramp stops 1 ns later, before PHIC, because the input
* trunks couple to the plates. Held levels move 5 ns after the CLK rise.
.param slope = 13.7e6
.param zero  = 360.3n
.param lead  = 10n
.param stop  = 1n
.param swing = 0.2
bdiff   vin    0      v = pwl(time, 0, -0.1, 215n, -0.1, 215.1n, 0.1,
+ 315n, 0.1, 315.1n, {-slope * lead}, {zero - lead}, {-slope * lead},
+ {zero + stop}, {slope * stop}, 415n, {slope * stop},
+ 415.1n, {-swing - slope * lead}, {zero + 100n - lead}, {-swing - slope * lead},
+ {zero + 100n + stop}, {-swing + slope * stop}, 515n, {-swing + slope * stop},
+ 515.1n, {swing - slope * lead}, {zero + 200n - lead}, {swing - slope * lead},
+ {zero + 200n + stop}, {swing + slope * stop}, 700n, {swing + slope * stop})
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
save v(vin) v(xdut.phi1e) v(xdut.phi1) v(xdut.phic) v(phi2e) v(half) v(resp) v(resn)
+    v(xdut.tmp) v(xdut.tmn) v(xdut.bp1) v(xdut.bp2) v(xdut.bp3) v(xdut.bp4)
+    v(xdut.bn1) v(xdut.bn2) v(xdut.bn3) v(xdut.bn4)
+    v(xdut.tp1) v(xdut.tn1) v(xdut.tp2) v(xdut.tn2) v(xdut.tp3) v(xdut.tn3)
+    v(xdut.tp4) v(xdut.tn4) v(xdut.tp5) v(xdut.tn5) v(xdut.tp6) v(xdut.tn6)
* The run starts from the designed initial state with uic and one warm-up
* cycle. A start from the operating point saved that cycle, but it stopped
* with a time step too small at tt with mismatch.
tran 0.1n 612n 0 5n uic

* Per cycle: PHI1E fall, the input at it and 1 ns earlier, the residue at the
* next PHI2E fall, the MDAC plates 120 ps before the PHI1 fall, and each
* comparator's plates 50 ps before the PHIC rise. The MDAC top plates float
* from the PHI1E fall while the bottom plates still track, so the held charge
* is formed from both plates after the fact. Edges are found after a time
* rather than counted.
let halfvdd = v(half)[0]
let residue = v(resp) - v(resn)
let bottomp = (v(xdut.bp1) + v(xdut.bp2) + v(xdut.bp3) + v(xdut.bp4)) / 4
let bottomn = (v(xdut.bn1) + v(xdut.bn2) + v(xdut.bn3) + v(xdut.bn4)) / 4
let flash1 = v(xdut.tn1) - v(xdut.tp1)
let flash2 = v(xdut.tn2) - v(xdut.tp2)
let flash3 = v(xdut.tn3) - v(xdut.tp3)
let flash4 = v(xdut.tn4) - v(xdut.tp4)
let flash5 = v(xdut.tn5) - v(xdut.tp5)
let flash6 = v(xdut.tn6) - v(xdut.tp6)
echo "cycle,sample_ns,source_v,early_v,mdac_v,bottomp_v,topp_v,bottomn_v,topn_v,flash1_v,flash2_v,flash3_v,flash4_v,flash5_v,flash6_v" > field.csv
let cycle = 0
while cycle <= 5
  let tclock = cycle * 100n + 30n
  let tsample = -1
  let tlatch = -1
  let tread = -1
  let thold = -1
  meas tran tsample when v(xdut.phi1e)=$&halfvdd fall=1 td=$&tclock
  meas tran thold when v(xdut.phi1)=$&halfvdd fall=1 td=$&tsample
  meas tran tlatch when v(xdut.phic)=$&halfvdd rise=1 td=$&tsample
  meas tran tread when v(phi2e)=$&halfvdd fall=1 td=$&tsample
  if (tsample < 0) | (thold < 0) | (tlatch < 0) | (tread < 0)
    echo "model field deck: clock edge of cycle $&cycle not found"
    quit 1
  end
  let tplate = tlatch - 50p
  let tcharge = thold - 120p
  let tearly = tsample - 1n
  meas tran source find v(vin) at=$&tsample
  meas tran early find v(vin) at=$&tearly
  meas tran rmdac find residue at=$&tread
  meas tran bp find bottomp at=$&tcharge
  meas tran tp find v(xdut.tmp) at=$&tcharge
  meas tran bn find bottomn at=$&tcharge
  meas tran tn find v(xdut.tmn) at=$&tcharge
  meas tran r1 find flash1 at=$&tplate
  meas tran r2 find flash2 at=$&tplate
  meas tran r3 find flash3 at=$&tplate
  meas tran r4 find flash4 at=$&tplate
  meas tran r5 find flash5 at=$&tplate
  meas tran r6 find flash6 at=$&tplate
  let sample_ns = tsample * 1e9
  echo "$&cycle,$&sample_ns,$&source,$&early,$&rmdac,$&bp,$&tp,$&bn,$&tn,$&r1,$&r2,$&r3,$&r4,$&r5,$&r6" >> field.csv
  let cycle = cycle + 1
end
.endc

.end
