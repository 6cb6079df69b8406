* ota bench

* ==============================================================================
* ota.sp  OTA in the amplify-phase feedback network
* ==============================================================================
.include benches/fixture.spice
.option num_threads=1

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdda    vdda    0  {vdd}
vddb    vddb    0  {vdd}
vdds    vdds    0  {vdd}
vrp     refp    0  {vrefp}
vrn     refn    0  {vrefn}
vcm     cm      0  {vcm}
ibias   vddb    ib  10u

* ------------------------------------------------------------------------------
* Amplify-phase clocks
* ------------------------------------------------------------------------------
* Static levels, each through 1 kohm as from a driver.
rphi1   phi1    0     1k
rphi1b  phi1b   vdds  1k
rphi2   phi2    vdds  1k
rphi2b  phi2b   0     1k

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* The OTA takes the positive top plate on its inverting input, as in the stage,
* because the positive Cf closes on OUTP through the flip-around switch.
xbias   ib  vcmi  vbn  vbc  vbpc  vbcm  vddb  0  bias
xota    gn  gp  outp  outn  ctlg  vbn  vbc  vbpc  phi1  phi1b  vdda  0  ota
xcmfb   outp  outn  ctln  cm  vbcm  phi1  phi1b  phi2  phi2b  vdda  0  cmfb

* ------------------------------------------------------------------------------
* Amplify-phase network, code D = 0
* ------------------------------------------------------------------------------
* The MDAC capacitors reach the references and the outputs through the stage's
* own switches, so their on-resistance at the corner is inside both loops.
* Code 0 takes the first positive capacitor up, the second to VCM and the
* third down, as T0 to T2 high give it.
xcup1   np  bp1  cap_cmim  w=9.95u  l=9.95u
xcup2   np  bp2  cap_cmim  w=9.95u  l=9.95u
xcup3   np  bp3  cap_cmim  w=9.95u  l=9.95u
xcup4   np  bp4  cap_cmim  w=9.95u  l=9.95u
xcun1   nn  bn1  cap_cmim  w=9.95u  l=9.95u
xcun2   nn  bn2  cap_cmim  w=9.95u  l=9.95u
xcun3   nn  bn3  cap_cmim  w=9.95u  l=9.95u
xcun4   nn  bn4  cap_cmim  w=9.95u  l=9.95u
cwnp    np  0   15f                                   $ estimated wire load and top-plate switch drain
cwnn    nn  0   15f                                   $ estimated wire load and top-plate switch drain

xswitch bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 outp outn refp refn cm
+       on off off on off on
+       off on on off off on
+       off on off on on off
+       phi1 phi1b phi2 phi2b vdds 0  mdac_switches

* Decoder lines at amplify levels, each through 1 kohm as from a driver
ron     on      vdds  1k
roff    off     0     1k

* ------------------------------------------------------------------------------
* Back-end load
* ------------------------------------------------------------------------------
* The back end's own sampling switches stay closed in amplify, its reset open.
rphi2e  phi2e   vdds  1k
rreset  reset   0     1k
xbe     outp outn phi2e holdp holdn cm reset vdds 0  backend

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------
* Each loop is cut by a series voltage source and a shunt current source at
* the same point, and the two injections are combined (Middlebrook).
vinjp   gp    np    dc 0  ac 0
vinjn   gn    nn    dc 0  ac 0
iinjp   0     gp    dc 0  ac 0
iinjn   0     gn    dc 0  ac 0
vinjc   ctlg  ctln  dc 0  ac 0
iinjc   0     ctlg  dc 0  ac 0

* ------------------------------------------------------------------------------
* DC paths of the floating nodes
* ------------------------------------------------------------------------------
* The summing nodes and the CMFB control have no DC path in amplify, so each
* is tied through 1 GH to the level that the switched network holds it at.
* The summing nodes go to VCMI with unity DC feedback of the output
* difference, and the control goes to VBCM plus the output common-mode error,
* as the refreshed CMFB capacitors leave it. The inductors are open circuits
* at every frequency of interest.
edcp    dcp   0   vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
edcn    dcn   0   vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
edcc    dcc   0   vol='v(vbcm) + 0.5*(v(outp) + v(outn)) - v(cm)'
ldcp    dcp   gp    1g
ldcn    dcn   gn    1g
ldcc    dcc   ctln  1g

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.control
op
let ota_power = -i(vdda) * v(vdda) * 1e3
let bias_power = -i(vddb) * v(vddb) * 1e3
if (ota_power < 0.1) | (ota_power > 5)
  echo "ota bench: supply current out of range"
  quit 1
end

* Differential loop, voltage injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 1k 20g
let tdv = -(v(np) - v(nn)) / (v(gp) - v(gn))
let adm = (v(outp) - v(outn)) / (v(gp) - v(gn))

* Differential loop, current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1k 20g
let tdi = (i(vinjp) - i(vinjn)) / (1 - i(vinjp) + i(vinjn))

* Common-mode loop, voltage injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 40 1k 20g
let tcv = -v(ctln) / v(ctlg)

* Common-mode loop, current injection
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 1k 20g
let tci = i(vinjc) / (1 - i(vinjc))

* Combined loop gains
let tdm = (ac1.tdv * ac2.tdi - 1) / (ac1.tdv + ac2.tdi + 2)
let tcm = (ac3.tcv * tci - 1) / (ac3.tcv + tci + 2)
let tdm_mag = mag(tdm)
let tdm_phase = cph(tdm) * 180 / pi
let tcm_mag = mag(tcm)
let tcm_phase = cph(tcm) * 180 / pi
let adm_mag = mag(ac1.adm)

* Figures
let dc_gain = -1
let ugbw = -1
let fcross = -1
let fcross_cm = -1
meas ac dc_gain find adm_mag at=10k
meas ac ugbw when adm_mag=1 fall=1
meas ac fcross when tdm_mag=1 fall=1
meas ac fcross_cm when tcm_mag=1 fall=1
if (dc_gain < 0) | (ugbw < 0) | (fcross < 0) | (fcross_cm < 0)
  echo "ota bench: a loop measure failed"
  quit 1
end
meas ac phase_dm find tdm_phase at=fcross
meas ac phase_cm find tcm_phase at=fcross_cm
let dc_gain_db = 20 * log10(dc_gain)
let ugbw_mhz = ugbw / 1e6
let phase_margin_deg = 180 + phase_dm
let cm_phase_margin_deg = 180 + phase_cm
let ota_power_mw = op1.ota_power
let bias_power_mw = op1.bias_power
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "ugbw_mhz = $&ugbw_mhz"
echo "ota_power_mw = $&ota_power_mw"
echo "bias_power_mw = $&bias_power_mw"

* Noise, all probes silent
alter @iinjc[acmag] = 0
noise v(outp, outn) vinjp dec 20 1k 10g
let onoise = -1
let onoise = onoise_total
if onoise <= 0
  echo "ota bench: noise analysis failed"
  quit 1
end
* Input referred through the stage gain of 4, 1 kHz to 10 GHz. This is an
* estimate, since .noise sees the amplify network frozen.
let noise_uv_rms = onoise / 4 * 1e6
echo "noise_uv_rms = $&noise_uv_rms"
.endc

.end
