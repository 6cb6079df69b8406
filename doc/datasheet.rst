==========================================================
bidfront 2.5-bit first pipeline stage, IHP SG13G2 datasheet
==========================================================

1. Description
==============

bidfront is the first stage of a 10-bit, 10 MS/s pipelined ADC for the column
bank of a CMOS image sensor, built on IHP SG13G2 with 1.2 V sg13_lv devices.
It is a fully differential 2.5-bit stage with an interstage gain of 4 and no
sample-and-hold. The column signal reaches the MDAC and the flash through
separate bootstrapped switches, SM and SF, whose on-conductances are ratioed
as their sampling capacitances, (W/L)SM / (W/L)SF = CSM / CSF = 2.5. Both
networks sample on their bottom plates, and their top-plate switches open on
the fall of one early clock, PHI1E, which is the sampling instant of the
stage. The residue is Vres = 4 Vin - D Vr with D from -3 to +3 and
Vr = VREFP - VREFN = 0.5 V. Six comparators decide at +-62.5, +-187.5 and
+-312.5 mV, so every decision error inside +-62.5 mV keeps the residue inside
the back end's range of +-Vr.

The stage holds the cells in the following table. Each is one hand-written
SPICE subcircuit under cells/. The sampler is drawn (layout/), and every
bench simulates its extraction. The other cells are simulated from their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 18 66 16

   * - Cell
     - Contents
     - Count
   * - sampler
     - SM and SF bootstraps, MDAC array of 4 Cu a side (Cu 150 fF), flash
       Cin (40 fF) and Cth (2.5, 7.5, 12.5 fF) units, PHI1E top-plate
       switches and their bootstraps, PHI1E driver
     - 1
   * - mdac_switches
     - flip-around, DAC reference and output reset switches
     - 1
   * - ota
     - two-stage Miller OTA, NMOS input pair, rppd nulling resistors
     - 1
   * - cmfb
     - switched-capacitor CMFB on cap_cmim
     - 1
   * - comparator
     - StrongARM latch, Cin and Cth bottom-plate switches, set-reset latch
     - 6
   * - clockgen
     - PHI1, PHI1E, PHIC, PHI2 and PHI2E from both CLK edges
     - 1
   * - decoder
     - PHI1-transparent latch of FORCE and FCODE, override multiplexer, DAC
       switch drive
     - 1
   * - bias
     - NMOS mirror from IBIAS, OTA and CMFB bias, VCMI replica
     - 1

The calibration engine (rtl/calibration_engine.sv) is synthesisable
SystemVerilog. It measures the six step weights at power-up through the
FORCE and FCODE override and adds them to the back-end code. The real-number
model of the stage (model/bidfront_model.sv) carries the stage's equations
with parameters taken from block runs at each corner and mismatch sample.

The signal path is shown below. The 200 ohm column driver, the references,
the clock and the back end belong to the bench.

.. code-block:: text

              200 ohm  +---------------------------------------------------------+
    INP, INN --/\/\----|--> SM (bootstrapped) --> MDAC 4 Cu a side               |
                       |        PHI1E top plates --> mdac_switches --> ota, cmfb --|--> RESP, RESN
                       |--> SF (bootstrapped) --> 6 x (Cin, Cth) --> 6 comparators |
                       |        PHI1E top plates          |                        |
                       |                               decoder <-- FORCE, FCODE2..0|
                       |                                  +--> T0..T5, DAC drive   |
                       |   clockgen: CLK -> PHI1, PHI1E, PHIC, PHI2, PHI2E         |
                       |   bias: IBIAS -> OTA and CMFB bias, VCMI                  |
                       +---------------------------------------------------------+

2. Ports
========

The stage has the ports in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, the only supply
   * - INP, INN
     - analog in
     - column signal after the 200 ohm driver, common mode VCM, +-0.25 V a
       side at full scale (1.0 Vpp differential)
   * - VREFP, VREFN, VCM
     - analog in
     - references, 0.85, 0.35 and 0.60 V
   * - IBIAS
     - analog in
     - 10 uA, sunk by the bias mirror
   * - CLK
     - digital in
     - 10 MHz, 50% duty, high is track, low is amplify
   * - FORCE, FCODE2..FCODE0
     - digital in
     - override of the flash decision with code 0 to 6, taken while PHI1 is
       high
   * - RESP, RESN
     - analog out
     - residue, valid at the fall of PHI2E
   * - T0..T5
     - digital out
     - thermometer code after the override, valid from the rise of PHI2 to
       the next rise of PHIC
   * - PHI2E
     - digital out
     - early end of amplify, the back end's sampling edge

The calibration engine has the ports in the following table. It runs on CLK
and launches on its rising edge.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - CLK, asynchronous active-low reset
   * - start
     - in
     - begins the calibration, once after reset
   * - thermo[5:0]
     - in
     - T0..T5 of the stage
   * - backend[7:0]
     - in
     - back-end code of the residue, two's complement, 12 cycles of latency
   * - force_en, force_code[2:0]
     - out
     - to FORCE and FCODE2..FCODE0 (force is a Verilog keyword)
   * - threshold[2:0], dither[3:0]
     - out
     - input that the system holds during calibration: threshold j (1 to 6)
       plus (dither - 7.5) x 0.061 mV
   * - busy, done
     - out
     - status
   * - weight0..weight5[13:0]
     - out
     - stored step weights, back-end LSB with 6 fractional bits (ideal 8192)
   * - code[15:0], code_valid
     - out
     - corrected output, 10 integer and 6 fractional bits, saturated

3. Operating conditions and ratings
===================================

The stage is specified over the conditions in the following table. The
references come from the system and do not move with the supply.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Corner names
   * - supply VDD
     - 1.08 to 1.32 V
     - ss at 1.08 V, ff at 1.32 V
   * - temperature
     - -20 to 85 C
     - ss_hot 85 C, ss_cold and ff_cold -20 C
   * - process and passives
     - tt, ss with wcs passives, ff with bcs passives
     - tt, ss_hot, ss_cold, ff_cold
   * - sampling rate
     - 10 MS/s
     -

The kit rates its low-voltage MOS devices for VGS up to 1.65 V at 125 C
(SG13G2 Process Specification, Sections 2.1 to 2.3). The largest |VGS|,
|VGD| or |VDS| of any sampler device is 1.37 V (ss_hot) to 1.51 V (ff_cold)
on the extracted sampler (overstress bench, clean-clone check of ff3237f),
so the sampler keeps at least 0.14 V of margin to the kit's rating. The
other cells are not checked against the rating by a bench, and the top
device of the decoder's MIDB pull-down stack (xmidna in decoder_pair)
exceeds it at ff_cold for a moment after the comparators decide, when
T(2k-2) and T(2k-1) fall while PHI2 is low and couple the floating stack
nodes about 0.40 V below VSS while MIDB sits at VDD. Its |VDS| reaches
1.71 V in all three pairs (the sine bench at ff_cold cut to 40 cycles with
the stack nodes saved, run once outside the check on commit a25684a,
schematic decoder). The project's tighter target of the corner's supply plus 50 mV is missed, with
185 mV (ff_cold) to 312 mV (ss_cold) over the supply, at ss_cold in the
protection device of an SF bootstrap at switch turn-off, and stands on the
pending list as out of reach after three recorded attempts (design notes,
Section 1).

4. Timing and calibration
=========================

4.1 Clock phases
----------------

Each 100 ns cycle has the edges in the following table, made by clockgen
from both CLK edges and counted from the rise of CLK at typical. The gaps
grow at ss_cold, where the phases come from longer delay chains.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Edge
     - Time (ns)
     - Action
   * - PHI2E falls
     - 0.5
     - back end samples the residue
   * - PHI2 falls
     - 0.8
     - Cf and DAC switches open
   * - PHI1, PHI1E rise, PHIC falls
     - 1.3
     - track, OTA output reset, comparators reset, decoder latch transparent
   * - PHI1E falls
     - 50.3
     - sampling instant of both networks
   * - PHI1 falls
     - 50.8
     - SM and SF open, flash bottom plates and Cth drive plates move,
       decoder latch holds
   * - PHIC rises
     - 51.8
     - comparators latch
   * - PHI2, PHI2E rise
     - 52.8
     - amplify with the latched code

4.2 Calibration sequence
------------------------

After reset and start the engine waits 32 cycles. For each threshold j from
1 to 6 it then forces code j - 1, waits 16 cycles for the back end's latency
of 12 cycles, and sums 64 back-end codes, 4 at each of 16 dither levels; it
then forces code j, waits 16 cycles and subtracts 64 codes taken with the
same dither sequence. The difference is the weight of step j with 6
fractional bits. The whole calibration takes 32 + 6 x 2 x (16 + 64) = 992
cycles. During it the system holds the input at threshold j plus the dither
offset that the engine names. After done the engine outputs, for each
sample, the back-end code plus 128 plus the weights of the steps below the
sample's count of ones, with the thermometer count delayed by the back end's
latency of 12 cycles.

5. Results
==========

The results are given in the following table, at every corner that the
specification names, each labelled with the netlist that made it. Extracted
means that the drawn sampler was simulated from its extraction with every
other cell from its schematic. Model means the real-number model with
parameters from block runs at the same corner and mismatch sample. Every
figure comes from the clean-clone check named below the table.

.. list-table::
   :header-rows: 1
   :widths: 26 16 34 12 12

   * - Figure (row)
     - Limit
     - Result
     - Corners
     - Netlist
   * - settling_error
     - at most 0.5 mV
     - 0.008 (ss_hot) to 0.049 mV (ff_cold)
     - all four
     - extracted
   * - aperture_mismatch
     - at most 12 mV
     - 1.85 (ff_cold) to 4.84 mV (ss_cold)
     - all four
     - extracted
   * - comparator_offset, mean + 3 sigma of 20 seeds
     - at most 50 mV
     - 24.2 mV
     - tt
     - extracted
   * - decision_error_mv (goal)
     - at most 50 mV
     - 29.0 mV
     - tt, worst aperture
     - extracted
   * - ota_dc_gain
     - at least 60 dB
     - 63.2 (ss_hot) to 71.3 dB (ff_cold)
     - all four
     - schematic
   * - ota_phase_margin
     - at least 55 deg
     - 80.0 (ff_cold) to 82.3 deg (ss_cold)
     - all four
     - schematic
   * - cmfb_phase_margin
     - at least 45 deg
     - 108.2 (ff_cold) to 112.4 deg (ss_cold)
     - all four
     - schematic
   * - psrr, input held at +0.1 V, two mismatch samples a corner
     - at least 46 dB
     - 53.7 (ss_cold sample 2) to 68.7 dB (ff_cold sample 2)
     - all four
     - extracted
   * - psrr_high_input (project), input held at +0.45 V
     - at least 46 dB
     - 51.4 (ss_hot sample 2) to 64.4 dB (ff_cold sample 2)
     - all four
     - extracted
   * - psrr_low_input (project), input held at -0.45 V
     - at least 46 dB
     - 52.7 (ss_hot sample 2) to 63.0 dB (ff_cold sample 1)
     - all four
     - extracted
   * - power
     - at most 3 mW
     - 1.18 mW
     - tt
     - extracted
   * - conversion_typical
     - at least 57 dB
     - 61.3 dB, no transient noise
     - tt
     - extracted
   * - conversion_tone_corners (project)
     - at least 57 dB
     - 60.9 (ss_cold) to 61.3 dB (tt), no transient noise
     - all four
     - extracted
   * - conversion_corners
     - at most 2 LSB
     - 0.50 (ss_hot) to 0.55 LSB (ff_cold)
     - all four
     - extracted
   * - startup
     - at most 32 cycles
     - 3 cycles
     - all four
     - extracted
   * - sndr_model, two mismatch samples a corner
     - at least 57 dB
     - 59.42 (ss_hot sample 1) to 59.87 dB (ff_cold sample 1)
     - all four
     - model
   * - model_agreement
     - at most 1.5 mV
     - 0.527 mV rms, 0.94 mV at worst
     - tt
     - model and extracted
   * - calibration_failures, calibration_cycles
     - 0, at most 1,024
     - 0, 992 cycles
     - none
     - model
   * - reset_unknowns
     - 0
     - 0
     - none
     - RTL
   * - flow_slack, flow_violations
     - at least 0 ns, 0
     - 0.071 ns (fast corner hold), 0
     - slow and fast cells
     - routed engine
   * - sampler_kit_rating (project)
     - at most 1.65 V
     - 1.37 (ss_hot) to 1.51 V (ff_cold)
     - all four
     - extracted
   * - sampler_overstress (project)
     - at most 50 mV
     - 185 (ff_cold) to 312 mV (ss_cold), missed
     - all four
     - extracted

Every figure comes from one run of `bash .ci/run` on a clean clone of commit
ff3237f with an empty HOME, started at 17:27 UTC on 2026-12-24, which ended
with exit 0 in 48 minutes and 327 CPU-minutes, with SIGNOFF PASS for the
stage's configuration and SIGNOFF OPEN for the sampler's. Its per-corner
tables are build/signoff/bidfront/spec/table.md and
build/signoff/sampler/spec/table.md. The open row is sampler_overstress, and
the two stretch rows are printed and missed. All four planted faults were
caught: the Miller capacitor slip by ota_phase_margin, the miswired Cth hold
switches by sndr_model, the shortened calibration wait by
calibration_failures and the dropped flash-switch finger by LVS.

The tone SNDR on transistors is given beside the model's at each corner in
the following table, from the same check. The transistor figure is decoded
with an ideal 8-bit back end and holds no transient noise, so the model's
record without noise is the one to set beside it. The held-charge third
harmonic is that of the MDAC's sample before amplification, read from the
sine bench's plates 0.12 ns before PHI1 falls. The model without noise lies
within 0.36 dB of the transistors at every corner.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 24 24

   * - Corner
     - Tone, transistors (extracted)
     - Held-charge HD3 (extracted)
     - sndr_model, noise estimate (model, two samples)
     - Model without noise (two samples)
   * - tt
     - 61.26 dB
     - -94.0 dBc
     - 59.68, 59.70 dB
     - 60.97, 60.90 dB
   * - ss_hot
     - 60.99 dB
     - -85.4 dBc
     - 59.42, 59.49 dB
     - 60.89, 60.86 dB
   * - ss_cold
     - 60.94 dB
     - -82.9 dBc
     - 59.74, 59.75 dB
     - 60.85, 60.97 dB
   * - ff_cold
     - 61.10 dB
     - -99.9 dBc
     - 59.87, 59.74 dB
     - 61.03, 60.91 dB

6. Transfer and spectrum
========================

The forced-code residue transfer of the transistors (extracted sampler) and
of the model, over each segment's redundancy range at tt, is shown below with
their difference. The model's parameters come from its own block runs in the
same run folder.

.. image:: residue_transfer.png

The spectrum of the model's calibrated 4,096-point record of the -1 dBFS
4.9 MHz tone at tt (mismatch sample 1) and the SNDR against the input
amplitude, from the same parameters, are shown below. The model's noise is an
estimate from the OTA's .noise and the sampled kT/C, because ngspice devices
are silent in transient.

.. image:: model_spectrum.png

.. image:: model_amplitude.png

PSRR with the input held at +0.1 V and the settling error over the four
corners, both on the extracted sampler in the clean-clone check of ff3237f,
are shown below. The plots of
this section are made by `make figures` from that check's run folders.

.. image:: corners.png

7. Layout
=========

The drawn sampler (layout/sampler.py, KLayout PCells of the kit) is shown
below. Its N half is the mirror of its P half about a horizontal axis through
the bootstrap column, and its input tracks are shielded from the MDAC bottom
plates by grounded lines, so both inputs couple 12.0 fF to their bottom plates
and an input slewing at 13.7 mV/ns moves the residue by 0.028 mV at tt
(design notes, Section 1.9). The top-plate gate nets reach the farthest flash
switch 3.1 ps after the MDAC switch at the kit's typical sheet resistance
(design notes, Section 1.10). Those two figures come from the drawing before
the SM and SF boost capacitors were raised to 600 and 870 fF, and have not
been made again on the present one, which is 396.5 by 168.5 um. It passes
the kit's KLayout DRC deck and LVS against its schematic in the sampler's
own sign-off configuration.

.. image:: sampler_layout.png

The calibration engine routed by the kit's stock OpenROAD flow is shown
below.

.. image:: calibration_layout.png

8. Power
========

The stage draws 1.18 mW from VDD at tt while converting the -1 dBFS sine
(sine bench, extracted sampler, clean-clone check of ff3237f), against the
specification's 3 mW. Of this,
the OTA and CMFB take 0.98 mW and the bias mirror 0.15 mW (ota bench,
schematic, tt). The remaining 0.05 mW or so goes to the six comparators, the
clock generator, the decoder and the sampler's drivers. The charge drawn from VREFP, VREFN and VCM is the system's and
is not included.

9. Estimates and open figures
=============================

The figures in the following table are estimates, because ngspice devices
are silent in transient and a switched circuit has no periodic noise
analysis here. Each is input-referred and differential, and each comes from
the clean-clone check of ff3237f (ota bench on the schematic, model bench).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Estimate
     - tt
     - corners
   * - OTA in amplify, .noise through the stage gain (ota bench, schematic)
     - 111 uV rms
     - 105 to 124 uV rms
   * - sampling kT/C of 0.60 pF a side
     - 117 uV rms
     - 103 to 122 uV rms
   * - model noise, both combined
     - 162 uV rms
     - 154 to 175 uV rms

The model's SNDR of 59.4 to 59.9 dB therefore rests on these estimates. The
stretch rows are missed. An SNDR of 60 dB on the model needs the thermal
noise beside quantization under about 140 uV rms, which takes the OTA under
about 78 uV rms, more sampling capacitance, or both. The model's sampling
path delays each path by a quadratic in the input read at -0.2, 0 and
+0.2 V, which reproduced the held-charge HD3 within 1.2 dB at ss_cold on the
sampler before its boost capacitors were raised and reads it low at the
other corners (design notes, Section 1.13). The PSRR with the input held at
+0.1 V reads 53.7 and 58.0 dB at ss_cold and 61.7 to 68.7 dB at the other
corners, so the 55 dB stretch is missed at ss_cold sample 2. Near full scale
the PSRR is lower, 51.4 to 64.4 dB at +0.45 V and 52.7 to 63.0 dB at
-0.45 V, both lowest at ss_hot sample 2. The model agrees with the
transistors within its 1.5 mV row, 0.527 mV rms. The comparator offset of
24.2 mV is inside its row and inside the design budget of 28 mV.
