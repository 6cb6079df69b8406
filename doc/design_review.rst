==============================
bidfront design review results
==============================

1. Review of the architecture plan
==================================

The plan was reviewed before design by working concrete failing cases through
it by reading and arithmetic. Each finding, its severity, the fix or the reason
for none, and the test or run that covers it are given in the following table.
The status column names the run of this first cut that shows the finding, or
says that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - A latch offset reaches the input multiplied by (Cin + Cth + Cpar)/Cin,
       about 1.56 for the outer comparators, not divided by it, so a latch
       sized to the old budget gives 73 mV at the input.
     - serious
     - Offset referred the right way, latch sigma at most 6 mV, worst of six
       taken as 3.3 sigma.
     - comparator bench through the real sampler, Cin, Cth and bottom-plate
       switches. The bench ran 20 fixed seeds and the nominal sample at tt; its figure is in the README.
   * - R2
     - With the Cin and Cth bottom plates moving on the latch edge, a 10 ps
       lead in a 60 ps integration moves the outer threshold by 62.5 mV.
     - serious
     - The plates move on the fall of PHI1, and the latch fires on PHIC
       about 0.4 ns later.
     - comparator bench, project row flash_plate_settling at every corner.
       PHIC now rises 1.0 ns after PHI1 falls at tt and 1.3 ns at ss_cold,
       from a later clock tap, after the plates were found 2 to 6 mV off at
       ss_cold with the earlier 0.45 ns gap. The bench reads comparator 6's
       top-plate difference at its trip point 150, 100 and 50 ps before
       PHIC and extrapolates its distance from the settled value, at most
       1 mV. Met on the schematic in the check named in the README.
   * - R3
     - The PHI1E top-plate switches and their tree sat outside the drawn
       sampler, so the extracted network would miss half of each time
       constant.
     - serious
     - Both networks' PHI1E top-plate switches and the PHI1E tree are in the
       sampler cell, ratioed 15 to 1 a comparator.
     - sine bench aperture_mv. The drawn sampler holds both networks'
       switches and the PHI1E tree, and every bench simulates its
       extraction, so aperture_mismatch is read on the extracted network
       (README, Section 2).
   * - R4
     - At ss_cold an NMOS top-plate switch at VCMI with its gate at VDD has
       0.38 V of drive, a 6 ns time constant, unratioed against the flash.
     - serious
     - Top-plate switches with a boosted gate at VCMI + VDD from their own bootstrap, with (RS + Rtop) C the matched
       quantity.
     - sine bench aperture_mv at ss_cold. Run at every corner in the sine bench; its figures are in the README.
   * - R5
     - Averaging 64 back-end codes with 0.16 LSB of noise biases each stored
       weight by up to 0.4 LSB.
     - serious
     - Four dither levels a quarter LSB apart in the engine, and analog
       residue differences in the transistor benches.
     - calibration bench and sine bench sndr_db at tt. Sixteen dither levels
       (P6) replace the four. In the clean-clone check of b8b61f7 the
       calibration bench read 0 failures in 992 cycles, every weight within
       0.038 LSB of the model's true step with noise off, and the sine and
       ramp benches take the analog difference of the forced residues. The
       dither bounds a weight only to about 1/16 LSB, so 3 of 40 parameter
       variants tried outside the check missed 0.05 LSB (design notes,
       Section 2). In place.
   * - R6
     - CLK at 50% duty cannot make the track edges from its rising edge
       alone, and FORCE and FCODE launched in PHI2 reached the DAC late.
     - serious
     - Edges from both CLK edges, decoder latch transparent only in PHI1.
     - sine and ramp benches fail when the two cycles of a forced code differ
       by more than 0.1 mV, and when T does not show the forced code.
       Both checks run in every sine and ramp run.
   * - R7
     - Benches that record from cycle 1 read a start-up tail as a failure.
     - serious
     - Designed initial state, warm-up cycles, a settle check in every bench,
       DC and drift terms in the PSRR fit.
     - every stage bench prints settle_mv and fails when unsettled; startup
       bench from zero. In place; the warm-up is twelve cycles after a slow tail of about 0.5 mV a cycle was found at four.
   * - R8
     - A free-running flash in the agreement run moves one residue by 500 mV
       where model and transistors decide differently.
     - serious
     - Forced codes over each segment's redundancy range.
     - agreement bench, 28 forced-code points over each segment's
       redundancy range. 0.885 mV rms at tt in the check of b8b61f7 against
       1.5 mV, after the model's offset stopped counting the DAC term of
       code 3 twice (1.946 mV in the check of 270563e). In place.
   * - R9
     - At ss_hot with 55 degrees the settling envelope misses 0.5 mV in the
       window.
     - serious
     - OTA at about 300 MHz, 60 degrees at every corner, settling budgeted
       at ss_hot.
     - settling bench at ss_hot, ota bench at every corner. Settling error at most 0.06 mV over the four corners, OTA phase margin 81 to 83 degrees.
   * - R10
     - The stage benches as planned floor at about 390 CPU-minutes.
     - serious
     - Cost of one cycle measured first, one run a corner, faults on short
       benches, 300 CPU-minute budget.
     - CPU time of each bench in the README, taken from the check itself.
       The check takes 462 CPU-minutes and 63 minutes on 8 cores, over
       the plan's 300 CPU-minutes (open, on the pending list).
   * - R11
     - 40 cycles after a 10-cycle ramp cannot show a part that settles at
       cycle 32.
     - minor
     - 40 cycles after the end of the ramp.
     - startup bench, 40 cycles after the end of the 1 us supply ramp, at
       every corner. In place.
   * - R12
     - The back end sampled on the edge that opens Cf and resets the
       comparators.
     - minor
     - PHI2E falls before PHI2 and is the back end's sampling instant.
     - settling and sine benches read the residue held at the fall of the
       PHI2E port, and the settling bench holds the port's fall at least
       0.2 ns ahead of the internal PHI2 at every corner (phi2e_lead). In place.

2. Second review of the plan
============================

A second reading of the plan raised the cases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - The back end's latency is not specified, so with a wait of 4 cycles a
       stale code from the previous forced code enters each average, and a
       weight reads 124 instead of 128 LSB.
     - serious
     - The back-end port carries a maximum latency of 12 cycles, and the
       engine waits 16 cycles after each code change, which gives
       32 + 6 x 2 x (16 + 64) = 992 cycles, inside 1,024.
     - calibration bench with a back-end model at that maximum latency. The
       engine is not built yet, so the rule stands in its entry on the
       pending list (open).
   * - S2
     - RESP and RESN are valid at the fall of PHI2E, which no port brought
       out, so a back end that derives its edge from CLK samples an output
       that is already being reset.
     - serious
     - PHI2E is an output port of the stage, driven by a kit buffer from the
       clock generator and included in its power.
     - every stage bench samples the residue through the back-end switches
       driven from the PHI2E port. Fixed.

3. Review of the first cut
==========================

The first cut of the whole stage was read as a design review reads it, with
the check run once on a clean clone. Its findings, the fix made and the run
that shows it are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - F1
     - At ss_cold, started from the tt state, the CMFB control fell to
       -0.06 V, where its sinks are off, and the common mode returned over
       about ten cycles, so the sine, ramp and psrr benches failed their
       settle checks there.
     - serious
     - The OTA's load gates are tied to the first-stage outputs in PHI1, and
       the CMFB refresh capacitors are three times the sense capacitors, so
       three quarters of the common-mode error goes in a cycle.
     - recovery bench at every corner, started from the tt state, with
       +0.6 V and -0.6 V over-range cycles (project row cm_recovery, at most
       8 cycles), and the sine, ramp and psrr benches at ss_cold.
       Met: the recovery bench settles in 1 to 2 cycles at every corner, and
       the sine, ramp and psrr benches pass their settle checks at ss_cold
       (two cycles of a forced code within 62 uV).
   * - F2
     - The ota bench left the amplify-phase switches out of both loops.
     - minor
     - The ota bench closes both loops through the stage's own mdac_switches
       at amplify levels and the back end's sampling switches with their
       capacitors.
     - ota bench at every corner. Fixed: 80.4 to 82.6 degrees differential and 108.1 to
       112.4 degrees common-mode phase margin in the stage's own network.
   * - F3
     - The check took 586 CPU-minutes and 84 minutes on 8 cores.
     - serious
     - Four warm-up cycles in place of twelve and a shorter settling record.
       Every deck keeps gear integration at reltol 3e-4, because each
       cheaper setting tried stopped with a collapsed time step in some
       stage runs (design notes, Section 1). Held for 20 cycles, the residue
       moved by at most 0.8 uV rms from cycle to cycle at tt and ss_cold
       under that setting.
     - the README's CPU table from the check itself. Open: the latest
       clean-clone check took 222 CPU-minutes and 30 minutes on 8 cores,
       inside the plan's 300 and 45, but two earlier ones of the same
       circuits (commits 0f5556e and d8e53a4) took 462 and 601, with every
       run about twice as long, so the budget holds only on a machine as
       fast as the latest.
   * - F4
     - Two bootstrap devices saw 1.45 V at ff_cold.
     - serious
     - Not fixed yet. The overstress bench prints the worst |VGS|, |VGD| or
       |VDS| of every sampler device less the supply, and three bootstrap
       rearrangements were tried (design notes, Section 1).
     - overstress bench at every corner, project row sampler_overstress,
       now in the sampler's own configuration on the extraction. Open and
       recorded as out of reach after three attempts, on the pending list;
       the kit-rating row that D1 added is met (Section 5).
   * - F5
     - The status cells of R10 to R12 carried a copied sentence.
     - minor
     - Rewritten with their true status.
     - Section 1 of this document. Fixed.
   * - F6
     - The measurements import numpy alone.
     - minor
     - The README says why numpy serves: every fit is a linear least-squares
       fit of a coherent record at a known frequency.
     - the README, Section 5. Fixed.

4. Review of the revised plan
=============================

The plan, revised after the first cut, was read once more. Its findings are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - P1
     - The CPU lines of the plan did not add up.
     - serious
     - Each bench's cost measured in the check itself.
     - the README's CPU table. The table gives each bench's CPU from the check (open, the total
       is over the budget).
   * - P2
     - A fault on a model row reruns every model run.
     - serious
     - Model runs under one minute, faults line of 12 CPU-minutes.
     - the model bench and its circuit fault. A model run took 58 to 64 s in
       the check of b8b61f7, over the one minute in five of the eight runs,
       and the fault's eight runs and the other three faults took 290 s
       together, inside the faults line. Open for the run time after three
       recorded attempts (design notes, Section 1.8), listed as
       model_run_time.
   * - P3
     - On a machine with 2 cores, 300 CPU-minutes take 150 minutes, past
       CI's limit.
     - serious
     - A cheaper check.
     - the README's CPU total. Open: 462 CPU-minutes would take about 230 minutes on 2 cores.
   * - P4
     - A sampler row limiting every pair of terminals to 1.32 V fails by
       construction.
     - serious
     - The row limits |VGS|, |VGD| and |VDS| to the corner's supply plus
       50 mV, and the body junctions are judged apart.
     - overstress bench. The row is in place and not met (open).
   * - P5
     - The comparator and decoder have 1.2 ns from PHIC to PHI2.
     - minor
     - Window stated from PHIC.
     - comparator and stage benches at ss_cold. The forced-code checks of the
       sine and ramp benches show the decoded code at every corner. The ramp at ss_cold, where a late decision would move a
       decoded sample by a step, reads 0.53 LSB. In place.
   * - P6
     - Four dither levels leave the calibration residual near 57 uV rms.
     - minor
     - Sixteen levels a sixteenth of an LSB apart.
     - the calibration bench, 16 levels a sixteenth of an LSB apart, 4 codes
       each: 0 failures, 992 cycles in the check of b8b61f7. In place.
   * - P7
     - The latch offset multiplier is about 1.8, not 1.4.
     - minor
     - Latch sigma at most 4.5 mV.
     - comparator bench. 31.6 mV over 20 seeds at tt, inside the locked 50 mV and
       over the plan's 28 mV, which stands on the pending list (open).
   * - P8
     - The DAC mapping read a T6 that does not exist.
     - minor
     - T(2k-2) + T(2k-1) - 1 with T0 to T5.
     - forced-code checks of the sine and ramp benches, which fail when T
       does not show the forced code, and the model's DAC, which uses the
       same mapping. In place.

5. Review of the second landing
===============================

The second landing, with the first drawn sampler kept outside the check, was
read with its extraction net by net and with the stage benches run on it.
Its findings, the fix made and the run that shows it are given in the
following table. The runs named are on the joined extraction of the drawn
sampler unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - D1
     - The overstress row held every sampler device to the supply plus
       50 mV for a wrong reason. The kit rates its low-voltage MOS for VGS
       up to 1.65 V (SG13G2 Process Specification, Sections 2.1 to 2.3), and
       the bootstraps peaked at 1.39 to 1.50 V on the schematic.
     - serious
     - A project row of the sampler's own configuration holds every sampler
       device to 1.65 V from its gate to either channel terminal and across
       its channel, and gates. The supply-plus-50 mV row keeps its limit,
       with its true reason, and carries its three recorded attempts as
       out of reach.
     - overstress bench of signoff/sampler.toml at every corner. Met: 1.25
       (ss_hot) to 1.52 V (ff_cold). The supply-plus-50 mV row reads 175 to
       206 mV and stands out of reach on the pending list.
   * - D2
     - The PHI1E gate trunks reach the MDAC and flash top-plate switches
       through unequal lengths, and the extraction holds capacitance only,
       so no bench sees their skew.
     - serious
     - The sampler's layout key is in, and the rows on the extraction
       decide what is redrawn. The skew estimate from the drawn lengths
       belongs to the redraw.
     - settling_error and aperture_mismatch on the extraction at every
       corner, met in the check of 399f305 (README, Section 2). The skew from
       the drawn lines (layout/trunks.py, design notes Section 1.10) is
       +3.1 ps on gate_tp and +2.9 ps on gate_tn at the kit's typical sheet
       resistance on the redrawn sampler, 4.3 ps at the high value, against
       the 50 ps budget, and one sine run at tt on the RC extraction of the
       earlier drawing read 1.86 against 1.81 mV of aperture. In place, no
       trunk redrawn.
   * - D3
     - The flash tiers coupled to each other (HP1 to TN4 1.73 fF, TN1 to
       TP4 3.82 fF), and comparator_offset read 48.6 mV on the extraction
       against 31.6 mV on the schematic.
     - serious
     - Grounded shields between the tiers of the flash field (design notes,
       Section 1).
     - comparator bench, 20 seeds, on the extraction. Fixed: the worst
       drive-plate coupling to another comparator's top plate is 0.002 fF
       and the worst between top plates 0.048 fF, and the nominal trips lie
       within the bench's 1 mV steps. The drawn top-plate load still raised
       the 20-seed figure to 38.7 mV, so the comparator's input pair was
       doubled, and comparator_offset reads 31.0 mV against 31.6 mV on the
       schematic. With the input pair doubled again to 4.16 um2 a device,
       comparator_offset reads 23.8 mV on the redrawn extraction in the check
       of 399f305, inside the plan's 28 mV budget (design notes, Section
       1.11).
   * - D4
     - The overstress deck found no operating point on the extraction at
       reltol 3e-4, because Magic writes every finger as a device of its
       own.
     - serious
     - layout/merge.py joins the fingers again in the build, and every bench
       simulates that netlist, which signoff matches against the schematic.
     - overstress and comparator benches at every corner find their start.
       Fixed.
   * - D5
     - The extraction loads the matched paths unevenly, and the aperture was
       read with the schematic's top-plate constants.
     - minor
     - The sine bench takes each top plate's charge share from the
       simulated netlist. The SF boost capacitor went from 150 to 390 fF,
       because with the extracted gate net and FIN bus the flash path lagged
       by 0.46 ns at tt and 1.46 ns at ss_hot, where aperture_mismatch read
       20.4 mV against 12 mV.
     - sine bench at every corner. Met: 1.47 (ss_cold) to 2.83 mV (ss_hot)
       in the check of 399f305, against the plan's 6 mV budget and the 12 mV
       row. (RS + Rtop) C of both paths with the extracted loads of the
       drawing of b8b61f7 is 299 to 301 ps on the MDAC and 343 to 346 ps on
       the flash at tt, 725 to 729 against 654 to 672 ps at ss_cold (track
       deck, design notes Section 1.10), so SF is not re-ratioed. In place.
   * - D6
     - The same check took 222 to 601 CPU-minutes on different machines,
       and the extraction adds devices to every deck.
     - serious
     - The startup bench runs 16 cycles after its ramp in place of 40, and
       the joined extraction has the schematic's 86 devices.
     - the README's table from the check's own clean-clone run. Met in
       the clean-clone check of 6a815f0: 263 CPU-minutes and 38 minutes on
       eight cores. The margin holds only on a machine as fast as that
       run's (README, Section 5).
   * - D7
     - The plan's timing table and latch budget disagreed with the clock
       generator and the text.
     - minor
     - Corrected in the plan. Nothing in the design changed.
     - reading the plan. Closed.
   * - D8
     - On the extraction the two cycles of forced code 6 differed by
       0.316 mV, because the held input left its threshold before the
       PHI2E fall and the input trunks couple to the MDAC bottom plates.
     - serious
     - The held input moves after the PHI2E fall of each last forced cycle.
       The coupling is recorded (design notes, Section 1) and is removed by
       the redraw.
     - sine and ramp forced-code checks on the extraction at every corner,
       met: two cycles of a code agree within 0.087 mV at every corner,
       after the VCMI track and the OTA's reset shorts were also mended
       (design notes, Section 1). With the input tracks shielded and both
       inputs coupling 12.0 fF to their bottom plates, the slope run at tt
       reads 0.028 mV against 0.05 mV (0.189 mV before, design notes Section
       1.9), and in the check of 399f305 two cycles of a code agree within
       0.096 mV at every corner (0.096 mV at ss_cold). Fixed.
   * - D9
     - The P and N halves of the drawing are not mirror images, and the
       extracted PSRR at tt fell by about 11 dB.
     - minor
     - The mirrored redraw.
     - psrr bench on the extraction at every corner with the input held at
       +0.1 V, check of 399f305: 63.6 and 70.9 dB at tt, 59.7 and 74.1 dB at ss_hot, 51.7 and 54.0 dB at
       ss_cold and 64.8 and 67.6 dB at ff_cold, each at least the
       schematic's figure less 3 dB. The 55 dB stretch is missed at ss_cold
       alone, where the schematic reads 51.8 and 56.6 dB. The matched pairs'
       couplings are in the design notes, Section 1.9. Fixed.

6. Review of the third landing
==============================

The third landing was read against the specification with its tone records
decoded at every corner. The finding that the present design answers is
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Weak SM bootstraps made the MDAC delay follow the input, so the tone
       read 53.0 dB at ss_cold, unjudged.
     - serious
     - SM boost 600 fF, SF 870 fF, model delays quadratic in the input.
     - conversion_tone_corners, psrr_high_input, psrr_low_input, sndr_model.
