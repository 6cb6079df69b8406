* overstress  gate and channel voltages of the sampler devices
* ==============================================================================
* overstress.sp  sampler with full-scale input steps, ten cycles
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
* Cycle n starts with the CLK rise at 10 + 100 n ns. The input steps 20 ns
* after each CLK fall, in hold, while the bottom plates float at the last
* sample. Cycles 0 to 5 alternate between +0.25 V and -0.25 V a side, so every
* switch turns on with its bottom plate at the opposite extreme, as after an
* amplify phase with the plates on VREFN and VREFP. Cycles 6 and 7 stay at
* +0.25 V and cycles 8 and 9 at -0.25 V.
* CLK starts low, and the operating point starts from the designed hold state
* below with every bootstrap's boost plate charged, a state the circuit
* reaches itself.

* ------------------------------------------------------------------------------
* Supply, bias current and clock
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ibias   vdd     ibias   10u
vclk01  clk01   0       pulse(0 1 10n 100p 100p 49.9n 100n)
xclk    clk     clk01   vdd 0  bench_clock
xclock  clk phi1 phi1b phi1e phic phi2 phi2b phi2e vdd 0  clockgen

* The rest of the stage hangs 252 um of gate on PHI1 and 156 um on PHI1B,
* mostly comparator switches. Without it the phases switch faster and their
* edges overshoot the rails more than in the stage.
cphi1   phi1    0       250f   $ other cells on PHI1, about 1 fF/um of gate
cphi1b  phi1b   0       150f   $ other cells on PHI1B, about 1 fF/um of gate

* ------------------------------------------------------------------------------
* Bias and sampler
* ------------------------------------------------------------------------------
xbias   ibias vcmi vbn vbc vbpc vbcm vdd 0  bias
xsample inp inn bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 tmp tmn finp finn
+       tp1 tp2 tp3 tp4 tp5 tp6 tn1 tn2 tn3 tn4 tn5 tn6
+       hp1 hp2 hp3 hp4 hp5 hp6 hn1 hn2 hn3 hn4 hn5 hn6
+       vcmi phi1 phi1b phi1e vdd 0  sampler

* ------------------------------------------------------------------------------
* Column signal through the 200 ohm driver
* ------------------------------------------------------------------------------
vside   side    0       pwl(0n 0.25   80n 0.25   81n -0.25  180n -0.25  181n 0.25
+                           280n 0.25  281n -0.25  380n -0.25  381n 0.25   480n 0.25
+                           481n -0.25 580n -0.25  581n 0.25   780n 0.25   781n -0.25)
binp    inps    0       v = {vcm} + v(side)
binn    inns    0       v = {vcm} - v(side)
rinp    inps    inp     200
rinn    inns    inn     200

* ------------------------------------------------------------------------------
* Designed initial state, hold
* ------------------------------------------------------------------------------
* The operating point is solved with these nets held, and the run releases
* them. On the extraction with the bcs and wcs passives some mismatch seeds
* find no operating point otherwise, as gmin and source stepping fail even
* from nodesets of the nominal sample's own solution. Clock nets are held at
* their hold rails, the bootstraps charged and open, and the floating plates
* at VSS, near the 0.06 to 0.19 V that leakage gives them. The bias is left
* free. The inner bootstrap nets carry the flat names of the extraction, so
* this start is meant for the extracted sampler.
.ic v(clk)=0              v(phi1)=0            v(phi1b)={vdd}       v(phi1e)=0
+   v(phic)={vdd}         v(phi2)={vdd}        v(phi2b)=0           v(phi2e)={vdd}
+   v(xclk.drive)=0       v(xclk.level)=0      v(xclk.mid)={vdd}    v(xclk.slow)=0
+   v(xclock.tap05)=0     v(xclock.tap08)=0    v(xclock.tap13)=0    v(xclock.tap19)=0
+   v(xclock.tap25)=0     v(xclock.slow1)={vdd} v(xclock.slow2)={vdd} v(xclock.slow3)={vdd}
+   v(xclock.slow4)={vdd} v(xclock.slow5)={vdd} v(xclock.n1)={vdd}  v(xclock.n1b)=0
+   v(xclock.n1e)={vdd}   v(xclock.n2)={vdd}   v(xclock.n2b)=0      v(xclock.nc1)={vdd}
+   v(xclock.nc2)=0       v(xclock.g1x)=0      v(xclock.g1ex)=0     v(xclock.g2x)={vdd}
+   v(xclock.g2ex)={vdd}
+   v(inp)={vcm + 0.25}   v(inn)={vcm - 0.25}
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
* Every net that a sampler device terminal sits on, ports and inner nets.
* Inner nets carry the flat names of the extraction (xboost_smp/boost as
* xboost_smp_boost). ngspice drops a saved name that the circuit lacks without
* a word, so on the schematic the post, not the run, fails.
.control
save v(vdd) v(inp) v(inn) v(vcmi) v(phi1) v(phi1b) v(phi1e)
+    v(bp1) v(bp2) v(bp3) v(bp4) v(bn1) v(bn2) v(bn3) v(bn4) v(tmp) v(tmn) v(finp) v(finn)
+    v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6)
+    v(xsample.gate_smp) v(xsample.gate_smn) v(xsample.gate_sfp) v(xsample.gate_sfn)
+    v(xsample.gate_tp) v(xsample.gate_tn) v(xsample.phi1e_n)
+    v(xsample.xboost_smp_boost) v(xsample.xboost_smp_bottom)
+    v(xsample.xboost_smp_control) v(xsample.xboost_smp_discharge)
+    v(xsample.xboost_smn_boost) v(xsample.xboost_smn_bottom)
+    v(xsample.xboost_smn_control) v(xsample.xboost_smn_discharge)
+    v(xsample.xboost_sfp_boost) v(xsample.xboost_sfp_bottom)
+    v(xsample.xboost_sfp_control) v(xsample.xboost_sfp_discharge)
+    v(xsample.xboost_sfn_boost) v(xsample.xboost_sfn_bottom)
+    v(xsample.xboost_sfn_control) v(xsample.xboost_sfn_discharge)
+    v(xsample.xboost_tp_boost) v(xsample.xboost_tp_bottom)
+    v(xsample.xboost_tp_control) v(xsample.xboost_tp_discharge)
+    v(xsample.xboost_tn_boost) v(xsample.xboost_tn_bottom)
+    v(xsample.xboost_tn_control) v(xsample.xboost_tn_discharge)
tran 0.1n 1010n
write bench.raw
.endc

.end
