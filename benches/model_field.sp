* model field deck, drawn field trip shifts and path delays
* ==============================================================================
* model_field.sp  sampler, six comparators and DAC, plates read directly
* ==============================================================================
.include benches/fixture.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vrp     vrefp   0       {vrefp}
vrn     vrefn   0       {vrefn}
vcmref  vcm     0       {vcm}
ibias   vdd     ibias   10u
vhalf   half    0       {vdd / 2}

* ------------------------------------------------------------------------------
* Clock, code 3 forced throughout
* ------------------------------------------------------------------------------
* CLK starts high, so that the operating point finds every latch in reset.
vclk01  clk01   0       pulse(1 0 50n 100p 100p 49.9n 100n)
xclk    clk     clk01   vdd 0  bench_clock
xclock  clk phi1 phi1b phi1e phic phi2 phi2b phi2e vdd 0  clockgen
vforce  forces  0       1
vfc2    fc2s    0       0
vfc1    fc1s    0       1
vfc0    fc0s    0       1
xdforce force   forces  vdd 0  bench_logic
xdc2    fc2     fc2s    vdd 0  bench_logic
xdc1    fc1     fc1s    vdd 0  bench_logic
xdc0    fc0     fc0s    vdd 0  bench_logic

* ------------------------------------------------------------------------------
* Bias, sampler, comparators and DAC
* ------------------------------------------------------------------------------
xbias   ibias vcmi vbn vbc vbpc vbcm vdd 0  bias
xsample inp inn bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 tmp tmn finp finn
+       tp1 tp2 tp3 tp4 tp5 tp6 tn1 tn2 tn3 tn4 tn5 tn6
+       hp1 hp2 hp3 hp4 hp5 hp6 hn1 hn2 hn3 hn4 hn5 hn6
+       vcmi phi1 phi1b phi1e vdd 0  sampler

xcomp1  tn1 tp1 finp finn hp1 hn1 vrefp vrefn vcm phi1 phi1b phic c0 vdd 0  comparator
xcomp2  tn2 tp2 finp finn hp2 hn2 vrefp vrefn vcm phi1 phi1b phic c1 vdd 0  comparator
xcomp3  tn3 tp3 finp finn hp3 hn3 vrefp vrefn vcm phi1 phi1b phic c2 vdd 0  comparator
xcomp4  tn4 tp4 finp finn hp4 hn4 vrefn vrefp vcm phi1 phi1b phic c3 vdd 0  comparator
xcomp5  tn5 tp5 finp finn hp5 hn5 vrefn vrefp vcm phi1 phi1b phic c4 vdd 0  comparator
xcomp6  tn6 tp6 finp finn hp6 hn6 vrefn vrefp vcm phi1 phi1b phic c5 vdd 0  comparator
.nodeset v(c0)=0 v(c1)=0 v(c2)=0 v(c3)=0 v(c4)=0 v(c5)=0

xdecode c0 c1 c2 c3 c4 c5 force fc2 fc1 fc0 phi1 phi2
+       t0 t1 t2 t3 t4 t5
+       up1 up1b mid1 mid1b dn1 dn1b
+       up2 up2b mid2 mid2b dn2 dn2b
+       up3 up3b mid3 mid3b dn3 dn3b
+       vdd 0  decoder
* The OTA is left out. Its outputs sit at VCM, so in amplify every bottom
* plate is at a fixed level and the MDAC top plates hold the sampled charge.
xswitch bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 outp outn vrefp vrefn vcm
+       up1 up1b mid1 mid1b dn1 dn1b
+       up2 up2b mid2 mid2b dn2 dn2b
+       up3 up3b mid3 mid3b dn3 dn3b
+       phi1 phi1b phi2 phi2b vdd 0  mdac_switches
voutp   outp    vcm     0
voutn   outn    vcm     0
cgp     tmp     0       35f   $ OTA input gate, 24.5/0.26 um in saturation, estimate
cgn     tmn     0       35f   $ OTA input gate, estimate

* ------------------------------------------------------------------------------
* Input through the 200 ohm column driver
* ------------------------------------------------------------------------------
* Cycle 0 holds -312.5 mV and cycle 1 +312.5 mV, from which each plate
* difference is a straight line in the input (linear within 0.2% over the six
* thresholds). Cycle 2 ramps at 13.7 mV/ns through 0 V at 250.3 ns, the
* nominal sampling instant, and stops 1 ns later, before PHIC, because the
* input trunks couple to the plates. Each held level moves 5 ns after the
* CLK rise.
.param slope = 13.7e6
.param zero  = 250.3n
.param lead  = 10n
.param stop  = 1n
bdiff   vdiff   0  v = pwl(time, 0, -0.3125, 105n, -0.3125, 105.1n, 0.3125, 205n, 0.3125,
+ 205.1n, {-slope * lead}, {zero - lead}, {-slope * lead}, {zero + stop}, {slope * stop},
+ 400n, {slope * stop})
bsrcp   srcp    0  v = {vcm} + v(vdiff) / 2
bsrcn   srcn    0  v = {vcm} - v(vdiff) / 2
rdrvp   srcp    inp  200
rdrvn   srcn    inn  200

* ------------------------------------------------------------------------------
* Run and readings
* ------------------------------------------------------------------------------
.control
save v(vdiff) v(phi1e) v(phic) v(half) v(tmp) v(tmn)
+    v(tp1) v(tn1) v(tp2) v(tn2) v(tp3) v(tn3) v(tp4) v(tn4) v(tp5) v(tn5) v(tp6) v(tn6)
tran 0.1n 300n 0 5n

* Per cycle: PHI1E fall, the source at it and 1 ns earlier, MDAC plates 2 ns
* before the next CLK rise, and each comparator's plates 50 ps before the
* PHIC rise.
let halfvdd = v(half)[0]
let mdac = v(tmp) - v(tmn)
let flash1 = v(tn1) - v(tp1)
let flash2 = v(tn2) - v(tp2)
let flash3 = v(tn3) - v(tp3)
let flash4 = v(tn4) - v(tp4)
let flash5 = v(tn5) - v(tp5)
let flash6 = v(tn6) - v(tp6)
echo "cycle,sample_ns,source_v,early_v,mdac_v,flash1_v,flash2_v,flash3_v,flash4_v,flash5_v,flash6_v" > field.csv
let cycle = 0
while cycle <= 2
  let edge = cycle + 1
  let tsample = -1
  let tlatch = -1
  meas tran tsample when v(phi1e)=$&halfvdd fall=$&edge
  meas tran tlatch when v(phic)=$&halfvdd rise=$&edge
  if (tsample < 0) | (tlatch < 0)
    echo "model field deck: clock edge of cycle $&cycle not found"
    quit 1
  end
  let tread = (cycle + 1) * 100n - 2n
  let tplate = tlatch - 50p
  let tearly = tsample - 1n
  meas tran source find v(vdiff) at=$&tsample
  meas tran early find v(vdiff) at=$&tearly
  meas tran rmdac find mdac at=$&tread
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
