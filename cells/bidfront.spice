* ==============================================================================
* bidfront.spice  first pipeline stage, SHA-less 2.5-bit MDAC and flash
* ==============================================================================
.subckt bidfront VDD VSS INP INN VREFP VREFN VCM IBIAS CLK FORCE FCODE2 FCODE1 FCODE0
+ RESP RESN T0 T1 T2 T3 T4 T5 PHI2E

* ------------------------------------------------------------------------------
* Clocks and bias
* ------------------------------------------------------------------------------
xclock    CLK phi1 phi1b phi1e phic phi2 phi2b PHI2E VDD VSS  clockgen
xbias     IBIAS vcmi vbn vbc vbpc vbcm VDD VSS                bias

* ------------------------------------------------------------------------------
* Sampling network
* ------------------------------------------------------------------------------
xsampler  INP INN bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 tmp tmn finp finn
+         tp1 tp2 tp3 tp4 tp5 tp6 tn1 tn2 tn3 tn4 tn5 tn6
+         hp1 hp2 hp3 hp4 hp5 hp6 hn1 hn2 hn3 hn4 hn5 hn6
+         vcmi phi1 phi1b phi1e VDD VSS  sampler

* ------------------------------------------------------------------------------
* Flash, comparator k gives T(k-1)
* ------------------------------------------------------------------------------
* Negative thresholds take the Cth bottom plates down the other way round.
xcomp1    tn1 tp1 finp finn hp1 hn1 VREFP VREFN VCM phi1 phi1b phic c0 VDD VSS  comparator
xcomp2    tn2 tp2 finp finn hp2 hn2 VREFP VREFN VCM phi1 phi1b phic c1 VDD VSS  comparator
xcomp3    tn3 tp3 finp finn hp3 hn3 VREFP VREFN VCM phi1 phi1b phic c2 VDD VSS  comparator
xcomp4    tn4 tp4 finp finn hp4 hn4 VREFN VREFP VCM phi1 phi1b phic c3 VDD VSS  comparator
xcomp5    tn5 tp5 finp finn hp5 hn5 VREFN VREFP VCM phi1 phi1b phic c4 VDD VSS  comparator
xcomp6    tn6 tp6 finp finn hp6 hn6 VREFN VREFP VCM phi1 phi1b phic c5 VDD VSS  comparator

* ------------------------------------------------------------------------------
* Override and DAC drive
* ------------------------------------------------------------------------------
xdecoder  c0 c1 c2 c3 c4 c5 FORCE FCODE2 FCODE1 FCODE0 phi1 phi2
+         T0 T1 T2 T3 T4 T5
+         up1 up1b mid1 mid1b dn1 dn1b
+         up2 up2b mid2 mid2b dn2 dn2b
+         up3 up3b mid3 mid3b dn3 dn3b
+         VDD VSS  decoder

* ------------------------------------------------------------------------------
* MDAC
* ------------------------------------------------------------------------------
xswitch   bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 RESP RESN VREFP VREFN VCM
+         up1 up1b mid1 mid1b dn1 dn1b
+         up2 up2b mid2 mid2b dn2 dn2b
+         up3 up3b mid3 mid3b dn3 dn3b
+         phi1 phi1b phi2 phi2b VDD VSS  mdac_switches
* The positive top plate feeds the inverting input, because its Cf closes on RESP.
xota      tmn tmp RESP RESN vcmfb vbn vbc vbpc phi1 phi1b VDD VSS            ota
xcmfb     RESP RESN vcmfb VCM vbcm phi1 phi1b phi2 phi2b VDD VSS             cmfb

.ends bidfront
