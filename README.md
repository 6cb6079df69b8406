# bidfront

bidfront is the first stage of a 10-bit, 10 MS/s pipelined ADC for the column bank of a CMOS image sensor, on IHP SG13G2 with 1.2 V sg13_lv devices (1.08 to 1.32 V, -20 to 85 C). It is a fully differential 2.5-bit stage with an interstage gain of 4 and no sample-and-hold. The column signal reaches the MDAC and the 3-bit flash through separate bootstrapped switches whose on-conductances are ratioed as their sampling capacitances, (W/L)SM / (W/L)SF = CSM / CSF = 2.5, with the top-plate switches of both networks ratioed 15 to 1 and opened by one early clock, so that both networks sample the same input. The stage holds a two-stage Miller OTA with switched-capacitor CMFB, six StrongARM comparators whose thresholds come from capacitor ratios, a non-overlapping clock generator, a bias mirror and the override decoder that a start-up calibration uses. Every block is a hand-written SPICE subcircuit on the kit's devices under cells/.

## 1. Block diagram

The signal path is shown below. Everything inside the box is the IP. The 200 ohm column driver, the references, the clock and the back end belong to the bench.

```
           200 ohm  +------------------------------------------------------------------+
 INP, INN --/\/\----|--> SM+- (bootstrapped) --> MDAC 4 Cu a side --> mdac_switches --+ |
                    |                               | PHI1E top plates              | |
                    |                               v                               v |
                    |                             ota + cmfb ---------------> RESP, RESN
                    |--> SF+- (bootstrapped) --> 6 x (Cin, Cth) --> 6 comparators   |
                    |                               | PHI1E top plates      |          |
                    |                               v                       v          |
                    |                            decoder <-- FORCE, FCODE2..0          |
                    |                               |---> T0..T5, DAC switch drive     |
                    |   clockgen: CLK -> PHI1, PHI1E, PHIC, PHI2, PHI2E (port)         |
                    |   bias: IBIAS -> OTA and CMFB bias, VCMI                         |
                    +------------------------------------------------------------------+
```

## 2. Results

The results are given in the following table. Every figure is from the schematic (transistors with estimated wire and plate loads, nothing extracted) and from the one run of the check named below the table.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| ota_dc_gain | at least 60 dB | 63.2 dB (ss_hot) to 71.3 dB (ff_cold) | all four | met on the schematic |
| ota_phase_margin | at least 55 deg | 80.4 to 82.6 deg | all four | met on the schematic |
| cmfb_phase_margin | at least 45 deg | 108.1 to 112.4 deg | all four | met on the schematic |
| settling_error | at most 0.5 mV | 0.0007 to 0.050 mV | all four | met on the schematic, extraction pending |
| aperture_mismatch | at most 12 mV | 0.61 to 1.46 mV | all four | met on the schematic, extraction pending |
| comparator_offset | at most 50 mV, mean + 3 sigma | 31.6 mV over 20 seeds | tt | met on the schematic |
| decision_error_mv (goal) | at most 50 mV | 33.1 mV | tt and the worst aperture | met on the schematic |
| psrr | at least 46 dB | 51.8 (ss_cold) to 67.6 dB, two seeds a corner | all four | met on the schematic |
| psrr_stretch | at least 55 dB | 51.8 dB at ss_cold, seed 1 | all four | printed, gates nothing |
| power | at most 3 mW | 1.17 mW | tt | met on the schematic |
| conversion_typical | at least 57 dB | 60.7 dB | tt | met on the schematic |
| conversion_corners | at most 2 LSB | 0.49 (ff_cold) to 0.53 LSB (ss_cold) | all four | met on the schematic |
| startup | at most 32 cycles | 3 cycles | all four | met on the schematic |
| phi2e_lead (project row) | at least 0.2 ns | 0.34 to 0.78 ns | all four | met on the schematic |
| cm_recovery (project row) | at most 8 cycles | 1 to 2 cycles (ss_cold) | all four | met on the schematic |
| flash_plate_settling (project row) | at most 1 mV | 0.0015 (ff_cold) to 0.051 mV (ss_cold) | all four | met on the schematic |
| sampler_overstress (project row) | at most 50 mV | 182 (ff_cold) to 411 mV (ss_cold) | all four | missed, on signoff/pending |
| sndr_model, model_agreement | 57 dB, 1.5 mV | no model yet | none | open |
| calibration, reset, flow rows | | no calibration engine yet | none | open |

Every row comes from one run of `bash .ci/run` (which runs `make check`) on a clean clone of commit 071ce3e with an empty HOME and no shared folder beside it (so signoff's lock comparison was not applicable), whose cells, benches, configuration and tests are those of this tree, started at 01:33 UTC on 2026-12-23, whose per-corner table is build/signoff/bidfront/spec/table.md. Its verdict was SIGNOFF OPEN, with the seven rows of the model and the calibration engine and the sampler_overstress row open and on signoff/pending; the planted fault was caught and pytest passed 62 tests. It took 30 minutes on eight cores and 222 CPU-minutes. The noise of a clocked stage is not in any transient figure, because ngspice devices are silent in transient; the OTA bench prints a .noise estimate of 112 uV rms at tt, input-referred, with the amplify-phase switches in the loop, against the plan's 90 uV.

The decoded output of the sine run at tt and its residue samples are shown below. The picture is generated by `make sim` (bidfront/plot.py) and was made from the sine run of the check named above.

![Decoded spectrum and residue transfer of the sine run at tt](doc/sine_tt.png)

## 3. Set-up

Two commands do all the set-up on a fresh machine with the kit (PDK_ROOT), ngspice and signoff installed:

```
make sim      # the stage converting the -1 dBFS 4.9 MHz sine at tt, figures and build/plots/sine_tt.png
make check    # pytest and signoff run on each configuration in signoff/
```

`make sim` takes 16 to 33 minutes of one core, by the machine's speed. `.ci/run` installs make, ngspice and klayout from Debian where they are missing, checks that signoff is there, runs `make check` (whose deps target installs numpy, pytest, matplotlib and gdstk) and prints signoff/pending.

`make crossings` runs the shortest bench of each block (ota, settling, recovery and comparator of the stage, and the sampler's overstress bench, each with its nominal sample and two mismatch seeds) at the crossings of the specification's ranges, outside the check: slow and cold, fast and hot at 1.08 V, and each process against the opposite passives (crossings/bidfront.toml and crossings/sampler.toml).

## 4. Sign-off

The project needs `signoff`, the sign-off tool, which judges every locked row of the specification from the project's benches (`signoff help`). Only SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on signoff/pending, with its figure and reason, and is not signed off.

## 5. Benches and their cost

The benches are plain ngspice decks under benches/, post-processed by bidfront/bench.py and bidfront/overstress.py. Every fit in the measurement code is a linear least-squares fit of a coherent record at a known frequency (the SNDR sine, the PSRR ripple with DC and drift, the ramp line), for which numpy's lstsq and polyfit are the customary tools, so scipy is not needed and not imported. The CPU time of one run of each bench, taken as the run's wall time in the check named in Section 2 (eight single-thread runs on eight cores), is given in the following table.

| Bench | Runs | What it runs | CPU a run (s) |
|---|---|---|---|
| ota | 4 | OTA, CMFB and bias closed through the amplify-phase switches and the back end, .ac loops and .noise | 1 to 2 |
| settling | 4 | 12 cycles, two of them with a six-fold amplify phase | 89 to 96 |
| sine | 4 | 4 warm-up, 24 forced-code and 100 tone cycles | 872 to 900 |
| ramp | 4 | 4 warm-up, 24 forced-code and 100 ramp cycles | 807 to 838 |
| psrr | 8 | 4 warm-up and 20 ripple cycles, two mismatch seeds a corner | 156 to 168 |
| startup | 4 | 1 us supply ramp and 40 cycles | 278 to 289 |
| recovery | 4 | 4 cycles from the tt state, 2 over-range cycles and 10 to recover | 101 to 107 |
| comparator | 24 | sampler, flash and clock generator, 38 cycles of successive approximation, 20 seeds at tt and the nominal sample at each corner | 120 to 141 |
| overstress | 4 | sampler, clock generator and bias, 10 cycles of full-scale steps | 24 to 27 |

One stage cycle cost about 13 s of CPU at tt with the first 790 devices and the default tolerance, measured before the benches were sized. Every simulation now runs gear integration at reltol 3e-4, because every cheaper setting tried stopped now and then with a time step of 1e-21 s when latches or clock stages switched (design notes, Section 1), and a stage cycle cost about 6.9 s in this run with eight runs on eight cores (sine, 872 to 900 s for 128 cycles). The whole check, with the sampler's layout built, took 222 CPU-minutes and 30 minutes on eight cores, inside the plan's 300 CPU-minutes and 45 minutes. Two earlier clean-clone checks of the same circuits, with four comparator runs fewer, took 462 CPU-minutes and 63 minutes (commit 0f5556e) and 601 CPU-minutes and 84 minutes (commit d8e53a4), with each run about twice as long (sine, 1,876 to 2,007 s in the first). The budget therefore holds on a machine as fast as this run's and not on those, and the cost stays on signoff/pending for that reason.

## 6. Drawn sampler

The first cut of the sampler's layout is drawn by layout/sampler.py, which places the capacitor field of layout/capacitor_field.py (the MDAC arrays of 4 Cu a side and the six flash groups, each in common centroid with dummy units) and the six bootstraps of layout/boost.py, and draws the switches, the PHI1E inverter and the wiring between them. Device cells come from the kit's KLayout PCells, one at a time. `make gds` writes build/gds/sampler.gds, and `make check` builds it. It has no error in the kit's KLayout DRC deck with the density rules left to chip level, and `signoff extract` matched it to the schematic with the estimated loads taken out, both run by hand outside the check.

Every bench of signoff/bidfront.toml simulates the sampler's extraction, with the split fingers joined again by layout/merge.py (`make extraction`). The sampler alone is signed off by signoff/sampler.toml, of kind analog: the kit's KLayout DRC deck, LVS, the extraction, and the overstress bench, which drives the extracted sampler with the clock generator and bias from their schematics and judges every sampler device against two rows. sampler_kit_rating holds the largest |VGS|, |VGD| or |VDS| to the kit's rating of 1.65 V, and sampler_overstress holds it to the corner's supply plus 50 mV, a design target that is missed after three recorded attempts and stands on signoff/pending as out of reach (design notes, Section 1). Its planted layout fault draws the P flash switch with one finger fewer, which LVS catches. The results of one `signoff run signoff/sampler.toml -j 2` in a working copy of this tree, with the GDS and the extraction built by `make extraction`, are given in the following table. Its verdict was SIGNOFF OPEN, with sampler_overstress open and on signoff/pending.

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| drc, lvs | no violation, a match | no violation, 328 devices and 44 ports match | | met |
| sampler_kit_rating (project row) | at most 1.65 V | 1.25 (ss_hot) to 1.52 V (ff_cold) | all four | met on the extraction |
| sampler_overstress (project row) | at most 50 mV | 175 (ss_hot) to 208 mV (ss_cold) | all four | missed, out of reach, on signoff/pending |
| flash_switch_finger_dropped (fault) | caught | caught by LVS | | met |

The picture below is generated by `make doc/sampler_layout.png` from the script's GDS.

![First cut of the sampler layout](doc/sampler_layout.png)

## 7. Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top cell bidfront.spice |
| benches/ | sign-off benches and their shared bench parts |
| bidfront/ | measurement code of the benches, and the plot of the main job |
| sizing/ | gm/ID, switch, latch and standard-cell delay sweeps with their generated tables |
| signoff/ | configurations of the stage and the drawn sampler, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| crossings/ | configurations of the crossing corners, outside the check |
| layout/ | drawing scripts of the sampler layout, first cut |
| doc/ | design review results, design notes, the records of the overstress attempts and the committed pictures |
