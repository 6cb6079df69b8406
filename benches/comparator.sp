* comparator offset bench, six comparators through the sampler
* ==============================================================================
* comparator.sp  trip point of every flash comparator by successive approximation
* ==============================================================================
.include benches/fixture.spice
.option num_threads=1

* The nominal run at ff_cold stopped with a time step of 6e-21 s at a CLK
* fall (2.35 us), also at reltol 1e-4 and with chgtol 1e-15. A 10 aF
* capacitor on every node carries it through, with trips within 0.04 mV of
* a run at a 1 ns maximum step, which also ran through.
.option cshunt=1e-17

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcmp    vdd     vddcmp  0
vrp     vrefp   0       {vrefp}
vrn     vrefn   0       {vrefn}
vcmref  vcm     0       {vcm}
ibias   vdd     ibias   10u
vhalf   half    0       {vdd / 2}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* CLK starts high, so that the operating point finds every latch in reset
vclk01  clk01   0       pulse(1 0 50n 100p 100p 49.9n 100n)
xclk    clk     clk01   vdd 0 bench_clock
xclock  clk phi1 phi1b phi1e phic phi2 phi2b phi2e vdd 0 clockgen

* ------------------------------------------------------------------------------
* Bias, sampler and comparators
* ------------------------------------------------------------------------------
xbias   ibias vcmi vbn vbc vbpc vbcm vdd 0 bias
xsample inp inn bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 tmp tmn finp finn
+       tp1 tp2 tp3 tp4 tp5 tp6 tn1 tn2 tn3 tn4 tn5 tn6
+       hp1 hp2 hp3 hp4 hp5 hp6 hn1 hn2 hn3 hn4 hn5 hn6
+       vcmi phi1 phi1b phi1e vdd 0 sampler

* Negative thresholds swap the references, so REFA is VREFP for k = 1 to 3
xcomp1  tn1 tp1 finp finn hp1 hn1 vrefp vrefn vcm phi1 phi1b phic out1 vddcmp 0 comparator
xcomp2  tn2 tp2 finp finn hp2 hn2 vrefp vrefn vcm phi1 phi1b phic out2 vddcmp 0 comparator
xcomp3  tn3 tp3 finp finn hp3 hn3 vrefp vrefn vcm phi1 phi1b phic out3 vddcmp 0 comparator
xcomp4  tn4 tp4 finp finn hp4 hn4 vrefn vrefp vcm phi1 phi1b phic out4 vddcmp 0 comparator
xcomp5  tn5 tp5 finp finn hp5 hn5 vrefn vrefp vcm phi1 phi1b phic out5 vddcmp 0 comparator
xcomp6  tn6 tp6 finp finn hp6 hn6 vrefn vrefp vcm phi1 phi1b phic out6 vddcmp 0 comparator

* Set-reset latches start cleared
.nodeset v(out1)=0 v(out2)=0 v(out3)=0 v(out4)=0 v(out5)=0 v(out6)=0

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
xload1  load1 out1 vdd vdd 0 sg13g2_nand2_1
xload2  load2 out2 vdd vdd 0 sg13g2_nand2_1
xload3  load3 out3 vdd vdd 0 sg13g2_nand2_1
xload4  load4 out4 vdd vdd 0 sg13g2_nand2_1
xload5  load5 out5 vdd vdd 0 sg13g2_nand2_1
xload6  load6 out6 vdd vdd 0 sg13g2_nand2_1
cwire1  out1  0  5f      $ estimated wire load
cwire2  out2  0  5f      $ estimated wire load
cwire3  out3  0  5f      $ estimated wire load
cwire4  out4  0  5f      $ estimated wire load
cwire5  out5  0  5f      $ estimated wire load
cwire6  out6  0  5f      $ estimated wire load

* ------------------------------------------------------------------------------
* Successive approximation, one accumulator per comparator
* ------------------------------------------------------------------------------
* Comparator k is tested in cycles 2 + 6 n + k - 1, steps 32 mV / 2^n for n = 0 to 5,
* which reaches +-63 mV and leaves each trip point within 1 mV.
* Its input selector spans the track phase of its cycle, and its update
* window, 30 ns of area, lies in the amplify phase after its decision.
.param cacc = 1p
.param twin = 30n
vsel1   sel1   0  pulse(0 1 195n 1n 1n 98n 600n)
vsel2   sel2   0  pulse(0 1 295n 1n 1n 98n 600n)
vsel3   sel3   0  pulse(0 1 395n 1n 1n 98n 600n)
vsel4   sel4   0  pulse(0 1 495n 1n 1n 98n 600n)
vsel5   sel5   0  pulse(0 1 595n 1n 1n 98n 600n)
vsel6   sel6   0  pulse(0 1 695n 1n 1n 98n 600n)
vwin1   win1   0  pulse(0 1 260n 1n 1n 29n 600n)
vwin2   win2   0  pulse(0 1 360n 1n 1n 29n 600n)
vwin3   win3   0  pulse(0 1 460n 1n 1n 29n 600n)
vwin4   win4   0  pulse(0 1 560n 1n 1n 29n 600n)
vwin5   win5   0  pulse(0 1 660n 1n 1n 29n 600n)
vwin6   win6   0  pulse(0 1 760n 1n 1n 29n 600n)
bacc1   0 acc1  i = v(win1) * (v(out1) > {vdd / 2} ? -1 : 1) * 32m * pow(0.5, floor((time - 200n) / 600n)) * cacc / twin
bacc2   0 acc2  i = v(win2) * (v(out2) > {vdd / 2} ? -1 : 1) * 32m * pow(0.5, floor((time - 300n) / 600n)) * cacc / twin
bacc3   0 acc3  i = v(win3) * (v(out3) > {vdd / 2} ? -1 : 1) * 32m * pow(0.5, floor((time - 400n) / 600n)) * cacc / twin
bacc4   0 acc4  i = v(win4) * (v(out4) > {vdd / 2} ? -1 : 1) * 32m * pow(0.5, floor((time - 500n) / 600n)) * cacc / twin
bacc5   0 acc5  i = v(win5) * (v(out5) > {vdd / 2} ? -1 : 1) * 32m * pow(0.5, floor((time - 600n) / 600n)) * cacc / twin
bacc6   0 acc6  i = v(win6) * (v(out6) > {vdd / 2} ? -1 : 1) * 32m * pow(0.5, floor((time - 700n) / 600n)) * cacc / twin
cacc1   acc1   0  {cacc}
cacc2   acc2   0  {cacc}
cacc3   acc3   0  {cacc}
cacc4   acc4   0  {cacc}
cacc5   acc5   0  {cacc}
cacc6   acc6   0  {cacc}
racc1   acc1   0  1e15
racc2   acc2   0  1e15
racc3   acc3   0  1e15
racc4   acc4   0  1e15
racc5   acc5   0  1e15
racc6   acc6   0  1e15

* ------------------------------------------------------------------------------
* Input through the 200 ohm column driver
* ------------------------------------------------------------------------------
bdiff   vdiff   0  v = v(sel1) * (-0.3125 + v(acc1)) +
+ v(sel2) * (-0.1875 + v(acc2)) +
+ v(sel3) * (-0.0625 + v(acc3)) +
+ v(sel4) * (0.0625 + v(acc4)) +
+ v(sel5) * (0.1875 + v(acc5)) +
+ v(sel6) * (0.3125 + v(acc6))
bsrcp   srcp    0  v = {vcm} + v(vdiff) / 2
bsrcn   srcn    0  v = {vcm} - v(vdiff) / 2
rdrvp   srcp    inp  200
rdrvn   srcn    inn  200

* ------------------------------------------------------------------------------
* Run and results
* ------------------------------------------------------------------------------
.control
save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(acc1) v(acc2) v(acc3) v(acc4) v(acc5) v(acc6)
+    v(phic) v(tp6) v(tn6) v(half) v(vdd) i(vcmp)
tran 1n 3800n 0 5n

* Top plates of the last tested comparator, 50 ps apart before PHIC
* The last reading stays 50 ps ahead of the PHIC midpoint, because at 20 ps
* the rising tail already kicked the plates by 0.19 mV at ss_cold.
let halfvdd = v(half)[0]
meas tran tlatch when v(phic)=$&halfvdd rise=38
let top6 = v(tn6) - v(tp6)
let tplate1 = tlatch - 150p
let tplate2 = tlatch - 100p
let tplate3 = tlatch - 50p
meas tran plate1 find top6 at=$&tplate1
meas tran plate2 find top6 at=$&tplate2
meas tran plate3 find top6 at=$&tplate3
let plate1_mv = plate1 * 1000
let plate2_mv = plate2 * 1000
let plate3_mv = plate3 * 1000
echo "before_phic_ps,top_plates_mv" > plates.csv
echo "150,$&plate1_mv" >> plates.csv
echo "100,$&plate2_mv" >> plates.csv
echo "50,$&plate3_mv" >> plates.csv
meas tran icmp avg i(vcmp) from=100n to=3800n
let power = icmp * v(vdd)[0] * 1e6

echo "comparator,threshold_mv,trip_mv" > trips.csv
meas tran acc1 find v(acc1) at=3799n
let trip1 = -312.5 + acc1 * 1000
echo "1,-312.5,$&trip1" >> trips.csv
meas tran acc2 find v(acc2) at=3799n
let trip2 = -187.5 + acc2 * 1000
echo "2,-187.5,$&trip2" >> trips.csv
meas tran acc3 find v(acc3) at=3799n
let trip3 = -62.5 + acc3 * 1000
echo "3,-62.5,$&trip3" >> trips.csv
meas tran acc4 find v(acc4) at=3799n
let trip4 = 62.5 + acc4 * 1000
echo "4,62.5,$&trip4" >> trips.csv
meas tran acc5 find v(acc5) at=3799n
let trip5 = 187.5 + acc5 * 1000
echo "5,187.5,$&trip5" >> trips.csv
meas tran acc6 find v(acc6) at=3799n
let trip6 = 312.5 + acc6 * 1000
echo "6,312.5,$&trip6" >> trips.csv
echo "power_uw = $&power"
.endc

.end
