* track  on-resistance of the sampler switches in track
* ==============================================================================
* track.sp  sampler switches in track, small test currents
* ==============================================================================
.include benches/fixture.spice
.option num_threads=1

* The sampler's own configuration lists the drawn sampler alone, so the clock
* generator and bias that drive it come from their schematics here.
.include cells/clockgen.spice
.include cells/bias.spice

* ------------------------------------------------------------------------------
* Cycle plan
* ------------------------------------------------------------------------------
* Cycle n starts with the CLK rise at 10 + 100 n ns, and the sampler tracks
* while CLK is high. Both inputs sit at VCM. From 225 ns, in the track phase
* of cycle 2 after the bootstraps have charged twice, the plate side of every
* switch takes a test current of +10 uA in a first run and -10 uA in a
* second. A switch's resistance is the difference of its drops at 240 ns
* between the two runs over 20 uA. Two signs cancel the square term of the
* channel, which at ss_cold made the P and N quarters of SM read 3.61 and
* 2.67 kohm with one sign, and the two runs cancel the drift of VCMI in
* track, 30 mV in the 10 ns before 225 ns. The P side takes the current in
* and the N side gives it out, because VCMI comes from the bias cell, which
* sinks no net current: 140 uA of one sign lifted it by 0.36 V within 15 ns.

* ------------------------------------------------------------------------------
* Supply, bias current and clock
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   vdd     ibias   10u
vclk01  clk01   0       pulse(0 1 10n 100p 100p 49.9n 100n)
xclk    clk     clk01   vdd 0  bench_clock
xclock  clk phi1 phi1b phi1e phic phi2 phi2b phi2e vdd 0  clockgen

* loads of the rest of the stage on the clock phases, as in the overstress bench
cphi1   phi1    0       250f
cphi1b  phi1b   0       150f

* ------------------------------------------------------------------------------
* Bias and sampler
* ------------------------------------------------------------------------------
xbias   ibias vcmi vbn vbc vbpc vbcm vdd 0  bias
xsample inp inn bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 tmp tmn finp finn
+       tp1 tp2 tp3 tp4 tp5 tp6 tn1 tn2 tn3 tn4 tn5 tn6
+       hp1 hp2 hp3 hp4 hp5 hp6 hn1 hn2 hn3 hn4 hn5 hn6
+       vcmi phi1 phi1b phi1e vdd 0  sampler

* Cth drive plates on VCM, as the references hold them in track
vhold   hold    0       {vcm}
rhp1    hp1     hold    10
rhp2    hp2     hold    10
rhp3    hp3     hold    10
rhp4    hp4     hold    10
rhp5    hp5     hold    10
rhp6    hp6     hold    10
rhn1    hn1     hold    10
rhn2    hn2     hold    10
rhn3    hn3     hold    10
rhn4    hn4     hold    10
rhn5    hn5     hold    10
rhn6    hn6     hold    10

* ------------------------------------------------------------------------------
* Column signal through the 200 ohm driver
* ------------------------------------------------------------------------------
vinp    inps    0       {vcm}
vinn    inns    0       {vcm}
rinp    inps    inp     200
rinn    inns    inn     200

* ------------------------------------------------------------------------------
* Test currents
* ------------------------------------------------------------------------------
.param itest = 10u
itbp1   0  bp1   pwl(0 0 225n 0 225.1n {itest})
itbp2   0  bp2   pwl(0 0 225n 0 225.1n {itest})
itbp3   0  bp3   pwl(0 0 225n 0 225.1n {itest})
itbp4   0  bp4   pwl(0 0 225n 0 225.1n {itest})
itbn1   bn1  0   pwl(0 0 225n 0 225.1n {itest})
itbn2   bn2  0   pwl(0 0 225n 0 225.1n {itest})
itbn3   bn3  0   pwl(0 0 225n 0 225.1n {itest})
itbn4   bn4  0   pwl(0 0 225n 0 225.1n {itest})
itfinp  0  finp  pwl(0 0 225n 0 225.1n {itest})
itfinn  finn  0  pwl(0 0 225n 0 225.1n {itest})
ittmp   0  tmp   pwl(0 0 225n 0 225.1n {itest})
ittmn   tmn  0   pwl(0 0 225n 0 225.1n {itest})
ittp1   0  tp1   pwl(0 0 225n 0 225.1n {itest})
ittp2   0  tp2   pwl(0 0 225n 0 225.1n {itest})
ittp3   0  tp3   pwl(0 0 225n 0 225.1n {itest})
ittp4   0  tp4   pwl(0 0 225n 0 225.1n {itest})
ittp5   0  tp5   pwl(0 0 225n 0 225.1n {itest})
ittp6   0  tp6   pwl(0 0 225n 0 225.1n {itest})
ittn1   tn1  0   pwl(0 0 225n 0 225.1n {itest})
ittn2   tn2  0   pwl(0 0 225n 0 225.1n {itest})
ittn3   tn3  0   pwl(0 0 225n 0 225.1n {itest})
ittn4   tn4  0   pwl(0 0 225n 0 225.1n {itest})
ittn5   tn5  0   pwl(0 0 225n 0 225.1n {itest})
ittn6   tn6  0   pwl(0 0 225n 0 225.1n {itest})

* ------------------------------------------------------------------------------
* Designed initial state, hold
* ------------------------------------------------------------------------------
* The start of the overstress bench with both inputs at VCM.
.ic v(clk)=0              v(phi1)=0            v(phi1b)={vdd}       v(phi1e)=0
+   v(phic)={vdd}         v(phi2)={vdd}        v(phi2b)=0           v(phi2e)={vdd}
+   v(xclk.drive)=0       v(xclk.level)=0      v(xclk.mid)={vdd}    v(xclk.slow)=0
+   v(xclock.tap05)=0     v(xclock.tap08)=0    v(xclock.tap13)=0    v(xclock.tap19)=0
+   v(xclock.tap25)=0     v(xclock.slow1)={vdd} v(xclock.slow2)={vdd} v(xclock.slow3)={vdd}
+   v(xclock.slow4)={vdd} v(xclock.slow5)={vdd} v(xclock.n1)={vdd}  v(xclock.n1b)=0
+   v(xclock.n1e)={vdd}   v(xclock.n2)={vdd}   v(xclock.n2b)=0      v(xclock.nc1)={vdd}
+   v(xclock.nc2)=0       v(xclock.g1x)=0      v(xclock.g1ex)=0     v(xclock.g2x)={vdd}
+   v(xclock.g2ex)={vdd}
+   v(inp)={vcm}          v(inn)={vcm}
+   v(bp1)=0 v(bp2)=0 v(bp3)=0 v(bp4)=0 v(bn1)=0 v(bn2)=0 v(bn3)=0 v(bn4)=0
+   v(tmp)=0 v(tmn)=0 v(finp)=0 v(finn)=0
+   v(tp1)=0 v(tp2)=0 v(tp3)=0 v(tp4)=0 v(tp5)=0 v(tp6)=0
+   v(tn1)=0 v(tn2)=0 v(tn3)=0 v(tn4)=0 v(tn5)=0 v(tn6)=0
+   v(hp1)=0 v(hp2)=0 v(hp3)=0 v(hp4)=0 v(hp5)=0 v(hp6)=0
+   v(hn1)=0 v(hn2)=0 v(hn3)=0 v(hn4)=0 v(hn5)=0 v(hn6)=0
+   v(xsample.gate_smp)=0 v(xsample.gate_smn)=0 v(xsample.gate_sfp)=0 v(xsample.gate_sfn)=0
+   v(xsample.gate_tp)=0  v(xsample.gate_tn)=0  v(xsample.phi1e_n)={vdd}
+   v(xsample.xboost_smp_boost)={vdd} v(xsample.xboost_smp_control)={vdd}
+   v(xsample.xboost_smp_bottom)=0    v(xsample.xboost_smp_discharge)=0
+   v(xsample.xboost_smn_boost)={vdd} v(xsample.xboost_smn_control)={vdd}
+   v(xsample.xboost_smn_bottom)=0    v(xsample.xboost_smn_discharge)=0
+   v(xsample.xboost_sfp_boost)={vdd} v(xsample.xboost_sfp_control)={vdd}
+   v(xsample.xboost_sfp_bottom)=0    v(xsample.xboost_sfp_discharge)=0
+   v(xsample.xboost_sfn_boost)={vdd} v(xsample.xboost_sfn_control)={vdd}
+   v(xsample.xboost_sfn_bottom)=0    v(xsample.xboost_sfn_discharge)=0
+   v(xsample.xboost_tp_boost)={vdd}  v(xsample.xboost_tp_control)={vdd}
+   v(xsample.xboost_tp_bottom)=0     v(xsample.xboost_tp_discharge)=0
+   v(xsample.xboost_tn_boost)={vdd}  v(xsample.xboost_tn_control)={vdd}
+   v(xsample.xboost_tn_bottom)=0     v(xsample.xboost_tn_discharge)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
* test current into the P side
tran 0.05n 241n
foreach node bp1 bp2 bp3 bp4 finp
  let drop = v($node) - v(inp)
  meas tran held find drop at=240n
  let base_$node = held
end
foreach node bn1 bn2 bn3 bn4 finn
  let drop = v(inn) - v($node)
  meas tran held find drop at=240n
  let base_$node = held
end
foreach node tmp tp1 tp2 tp3 tp4 tp5 tp6
  let drop = v($node) - v(vcmi)
  meas tran held find drop at=240n
  let base_$node = held
end
foreach node tmn tn1 tn2 tn3 tn4 tn5 tn6
  let drop = v(vcmi) - v($node)
  meas tran held find drop at=240n
  let base_$node = held
end
meas tran held find v(vcmi) at=240n
let base_vcmi = held

* test current out of the P side
alterparam itest = -10u
reset
tran 0.05n 241n
foreach node bp1 bp2 bp3 bp4 finp
  let drop = v($node) - v(inp)
  meas tran loaded find drop at=240n
  let ohms = (tran1.base_$node - loaded) / 20u
  echo "ron_$node = $&ohms"
end
foreach node bn1 bn2 bn3 bn4 finn
  let drop = v(inn) - v($node)
  meas tran loaded find drop at=240n
  let ohms = (tran1.base_$node - loaded) / 20u
  echo "ron_$node = $&ohms"
end
foreach node tmp tp1 tp2 tp3 tp4 tp5 tp6
  let drop = v($node) - v(vcmi)
  meas tran loaded find drop at=240n
  let ohms = (tran1.base_$node - loaded) / 20u
  echo "ron_$node = $&ohms"
end
foreach node tmn tn1 tn2 tn3 tn4 tn5 tn6
  let drop = v(vcmi) - v($node)
  meas tran loaded find drop at=240n
  let ohms = (tran1.base_$node - loaded) / 20u
  echo "ron_$node = $&ohms"
end
meas tran loaded find v(vcmi) at=240n
let move = (tran1.base_vcmi - loaded) * 1000
echo "vcmi_move_mv = $&move"
.endc

.end
