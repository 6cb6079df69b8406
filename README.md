# bidfront

bidfront is the first stage of a 10-bit, 10 MS/s pipelined ADC for the column bank of a CMOS image sensor, on IHP SG13G2 with 1.2 V sg13_lv devices (1.08 to 1.32 V, -20 to 85 C). It is a fully differential 2.5-bit stage with an interstage gain of 4 and no sample-and-hold. The column signal reaches the MDAC and the 3-bit flash through separate bootstrapped switches whose on-conductances are ratioed as their sampling capacitances, (W/L)SM / (W/L)SF = CSM / CSF = 2.5, with the top-plate switches of both networks ratioed 15 to 1 and opened by one early clock, so that both networks sample the same input. The stage holds a two-stage Miller OTA with switched-capacitor CMFB, six StrongARM comparators whose thresholds come from capacitor ratios, a non-overlapping clock generator, a bias mirror and the override decoder that a start-up calibration uses. Every block is a hand-written SPICE subcircuit on the kit's devices under cells/. The sampler is drawn, and every bench simulates its extraction, while the other blocks are simulated from their schematics.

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

The results are given in the following table. Each figure comes from one run of the check named below the table. Figures labelled extracted come from benches in which the drawn sampler is simulated from its extraction and every other block from its schematic. The OTA rows are held on the schematic by the specification, and their bench holds no sampler.

| Row | Limit | Result | Corners | Source | Status |
|---|---|---|---|---|---|
| ota_dc_gain | at least 60 dB | 63.2 (ss_hot) to 71.3 dB (ff_cold) | all four | schematic | met |
| ota_phase_margin | at least 55 deg | 80.0 (ff_cold) to 82.3 deg (ss_cold) | all four | schematic | met |
| cmfb_phase_margin | at least 45 deg | 108.2 (ff_cold) to 112.4 deg (ss_cold) | all four | schematic | met |
| settling_error | at most 0.5 mV | 0.008 (ss_hot) to 0.049 mV (ff_cold) | all four | extracted | met |
| aperture_mismatch | at most 12 mV | 1.85 (ff_cold) to 4.84 mV (ss_cold) | all four | extracted | met |
| comparator_offset | at most 50 mV, mean + 3 sigma | 24.2 mV over 20 seeds | tt | extracted | met |
| decision_error_mv (goal) | at most 50 mV | 29.0 mV | tt and the worst aperture | extracted | met |
| psrr, input held at +0.1 V | at least 46 dB | 53.7 (ss_cold seed 2) to 68.7 dB (ff_cold seed 2), two seeds a corner | all four | extracted | met |
| psrr_stretch, input held at +0.1 V | at least 55 dB | missed in 1 of 8 runs, at ss_cold (53.7 dB) | all four | extracted | printed, gates nothing |
| psrr_high_input (project row), input held at +0.45 V | at least 46 dB | 51.4 (ss_hot seed 2) to 64.4 dB (ff_cold seed 2), two seeds a corner | all four | extracted | met |
| psrr_low_input (project row), input held at -0.45 V | at least 46 dB | 52.7 (ss_hot seed 2) to 63.0 dB (ff_cold seed 1), two seeds a corner | all four | extracted | met |
| power | at most 3 mW | 1.18 mW | tt | extracted | met |
| conversion_typical | at least 57 dB | 61.3 dB | tt | extracted | met |
| conversion_tone_corners (project row) | at least 57 dB | 60.9 (ss_cold) to 61.3 dB (tt) | all four | extracted | met |
| conversion_corners | at most 2 LSB | 0.50 (ss_hot) to 0.55 LSB (ff_cold) | all four | extracted | met |
| startup | at most 32 cycles | 3 cycles | all four | extracted | met |
| phi2e_lead (project row) | at least 0.2 ns | 0.34 (ff_cold) to 0.78 ns (ss_hot) | all four | extracted | met |
| cm_recovery (project row) | at most 8 cycles | 1 cycle | all four | extracted | met |
| flash_plate_settling (project row) | at most 1 mV | 0.003 (tt) to 0.020 mV (ss_hot) | all four | extracted | met |
| sampler_kit_rating (project row) | at most 1.65 V | 1.37 (ss_hot) to 1.51 V (ff_cold) | all four | extracted | met |
| sampler_overstress (project row) | at most 50 mV | 185 (ff_cold) to 312 mV (ss_cold) | all four | extracted | missed, out of reach after three attempts, on signoff/pending |
| sndr_model | at least 57 dB | 59.42 (ss_hot seed 1) to 59.87 dB (ff_cold seed 1), two seeds a corner, noise an estimate | all four | model | met |
| sndr_model_stretch | at least 60 dB | missed in all 8 runs | all four | model | printed, gates nothing |
| model_agreement | at most 1.5 mV | 0.527 mV rms over 28 forced-code points, 0.94 mV at worst | tt | model against extracted | met |
| calibration_failures, calibration_cycles | 0, at most 1024 | 0, 992 cycles | none | model, noise off | met |
| reset_unknowns | 0 | 0 | none | RTL in Icarus | met |
| flow_slack, flow_violations | at least 0 ns, 0 | 0.071 ns (hold, fast corner), 0 | slow and fast cells | routed engine | met |

Every row comes from one run of `bash .ci/run` (which runs `make check`) on a clean clone of commit ff3237f with an empty HOME and a copy of the shared folder beside it, started at 17:27 UTC on 2026-12-24, whose per-corner tables are build/signoff/bidfront/spec/table.md and build/signoff/sampler/spec/table.md. signoff/bidfront.toml ended in SIGNOFF PASS, with the two stretch rows printed and missed, and signoff/sampler.toml in SIGNOFF OPEN, with the project row sampler_overstress open and on signoff/pending. All four planted faults were caught, and pytest passed 208 tests. The noise of a clocked stage is not in any transient figure, because ngspice devices are silent in transient. The model's noise is an estimate from the OTA bench's .noise (111 uV rms at tt, input-referred, against the plan's 90 uV) and the sampled kT/C. The datasheet (doc/datasheet.rst) gives the ports, the calibration sequence, the results with their plots and the estimates.

The tone SNDR of the sine bench on transistors is given beside the model's at each corner in the following table, all from the same check. The transistor figure is decoded with an ideal 8-bit back end and holds no transient noise, so the model's record without noise is the one to set beside it. The held-charge third harmonic is that of the MDAC's sample before amplification, read from the sine bench's plates.

| Corner | Tone on transistors (extracted) | Held-charge HD3 (extracted) | sndr_model, noise estimate (model, two seeds) | Model without noise (two seeds) |
|---|---|---|---|---|
| tt | 61.26 dB | -94.0 dBc | 59.68, 59.70 dB | 60.97, 60.90 dB |
| ss_hot | 60.99 dB | -85.4 dBc | 59.42, 59.49 dB | 60.89, 60.86 dB |
| ss_cold | 60.94 dB | -82.9 dBc | 59.74, 59.75 dB | 60.85, 60.97 dB |
| ff_cold | 61.10 dB | -99.9 dBc | 59.87, 59.74 dB | 61.03, 60.91 dB |

The model without noise lies within 0.36 dB of the transistors at every corner.

The decoded output of the sine run at tt and its residue samples are shown below. The picture is generated by `make sim` (bidfront/plot.py) and was made from a sine run of the schematic sampler with estimated loads, before the sampler was drawn. It has not been made again from the extraction.

![Decoded spectrum and residue transfer of the sine run at tt](doc/sine_tt.png)

## 3. Set-up

Two commands do all the set-up on a fresh machine with the kit (PDK_ROOT), ngspice, KLayout, Magic, netgen, Icarus Verilog, OpenROAD with its flow scripts ($FLOW_HOME), a Yosys with slang and signoff installed:

```
make sim      # the stage converting the -1 dBFS 4.9 MHz sine at tt, figures and build/plots/sine_tt.png
make check    # pytest and signoff run on each configuration in signoff/
```

Both build the drawn sampler and its extraction first (`make extraction`, about 3 minutes on a fresh clone). One sine run takes 15 to 35 minutes, by the machine's speed. `.ci/run` installs make, ngspice, klayout, iverilog, magic and netgen (Debian's netgen-lvs) from Debian where they are missing, checks that signoff, openroad, yosys and the flow scripts in $FLOW_HOME are there, runs `make check` (whose deps target installs numpy, pytest, matplotlib and gdstk) and prints signoff/pending.

`make crossings` runs the shortest bench of each block (ota, settling, recovery and comparator of the stage, and the sampler's overstress bench, each with its nominal sample and two mismatch seeds) at the crossings of the specification's ranges, outside the check: slow and cold, fast and hot at 1.08 V, and each process against the opposite passives (crossings/bidfront.toml and crossings/sampler.toml). `make slope` runs the input slope record of the design notes, one run at tt.

## 4. Sign-off

The project needs `signoff`, the sign-off tool, which judges every locked row of the specification from the project's benches (`signoff help`). Only SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on signoff/pending, with its figure and reason, and is not signed off.

## 5. Benches and their cost

The benches are plain ngspice decks under benches/, post-processed by bidfront/bench.py and bidfront/overstress.py. Every fit in the measurement code is a linear least-squares fit of a coherent record at a known frequency (the SNDR sine, the PSRR ripple with DC and drift, the ramp line), for which numpy's lstsq and polyfit are the customary tools, so scipy is not needed and not imported. The cycles and the time of one run of each bench, its wall time in the check named in Section 2 with eight runs at once on eight cores, are given in the following table.

| Bench | Runs | Cycles a run | What it runs | Time a run (s) |
|---|---|---|---|---|
| ota | 4 | none | OTA, CMFB and bias closed through the amplify-phase switches and the back end, .ac loops and .noise | 1 to 2 |
| settling | 4 | 12 | two cycles of the twelve with a six-fold amplify phase | 116 to 121 |
| sine | 4 | 128 | 4 warm-up, 24 forced-code and 100 tone cycles | 1145 to 1180 |
| ramp | 4 | 128 | 4 warm-up, 24 forced-code and 100 ramp cycles | 1061 to 1091 |
| psrr | 8 | 38 | 4 warm-up cycles, then one ripple period at each held input (+0.1, +0.45 and -0.45 V), the last two after two cycles that absorb their step, two mismatch seeds a corner | 290 to 332 |
| startup | 4 | 26 | 1 us supply ramp, then 16 cycles | 185 to 187 |
| recovery | 4 | 16 | 4 cycles from the tt state, 2 over-range cycles and 10 to recover | 149 to 158 |
| comparator | 24 | 38 | sampler, flash and clock generator, six interleaved searches, 20 seeds at tt and the nominal sample at each corner | 146 to 190 |
| overstress (signoff/sampler.toml) | 4 | 10 | sampler, clock generator and bias, full-scale steps | 33 to 35 |
| model (command) | 8 | 6 and 6 | OTA, gain curve and capacitance decks, six comparators in a six-step search, the field deck of the whole stage, then the model in Icarus with and without noise | 72 to 90 |
| agreement (command) | 1 | 32 | the model's block decks, then 4 warm-up and 28 forced-code points on transistors and in the model | 389 |
| calibration, reset (command) | 1 each | none | Icarus benches of the engine | under 1 |
| flow (command) | 1 | none | the stock OpenROAD flow of the engine on two cores | 313 |

The whole check took 327 CPU-minutes and 48 minutes on eight cores, with the model, agreement, calibration, reset and flow benches and four planted faults. That is over the 300 CPU-minutes and 45 minutes that the plan allows until its cost work lands, and the miss stands on signoff/pending (check_cost). The psrr bench's two held inputs near full scale add about 17 CPU-minutes, and the stage benches run 4 to 20% longer with the larger bootstraps. A model run took 72 to 90 s against the plan's 1 minute (design notes, Sections 1.8 and 1.13). Every simulation runs gear integration at reltol 3e-4, because every cheaper setting tried stopped now and then with a time step of 1e-21 s when latches or clock stages switched (design notes, Section 1). The joined extraction has the schematic's 86 devices. The 45 minutes hold only on a machine as fast as this run's and with nothing else on it, and CI's 120 minutes would not hold on two cores.

## 6. Drawn sampler

The sampler's layout is drawn by layout/sampler.py, which places the capacitor field of layout/capacitor_field.py (the MDAC arrays of 4 Cu a side and the six flash groups, each in common centroid with dummy units, in two tiers parted by grounded shields) and the six bootstraps of layout/boost.py, and draws the switches, the PHI1E inverter and the wiring between them. Device cells come from the kit's KLayout PCells, one at a time. `make gds` writes build/gds/sampler.gds. `make extraction` extracts it with `signoff extract` and joins the split fingers again with layout/merge.py, and every bench of signoff/bidfront.toml simulates that netlist, which signoff matches against the schematic. The wiring capacitance of each net class against the estimates it replaced, and the couplings of the flash field before and after its shields, are given in the design notes (Section 1). `python3 -m bidfront.coupling build/extracted/sampler_merged.spice` prints the couplings between the flash comparators. The periphery is drawn with mirrored halves. The N bootstraps are the P bootstraps reflected about a horizontal axis, both bus groups hold one order with every gate net, input and VCMI between VSS guards, and the input tracks lie between VSS lines away from the MDAC bottom-plate tracks, so that both inputs couple 12.0 fF to their bottom plates where they coupled 38.2 and 26.9 fF before. The SM and SF bootstraps carry boost capacitors of 600 and 870 fF, so that each boosted gate stays near VDD over the input swing (design notes, Section 1.12). The cell is 396.5 by 168.5 um. `python3 -m bidfront.coupling --pairs build/extracted/sampler_merged.spice` prints the P and N couplings of every matched net pair, and `python3 layout/trunks.py` the resistance of the top-plate gate nets to each switch and their skew (design notes, Sections 1.9 and 1.10).

The sampler alone is signed off by signoff/sampler.toml, of kind analog: the kit's KLayout DRC deck, LVS, the extraction, and the overstress bench, which drives the extracted sampler with the clock generator and bias from their schematics and judges every sampler device against two rows. sampler_kit_rating holds the largest |VGS|, |VGD| or |VDS| to the kit's rating of 1.65 V, and sampler_overstress holds it to the corner's supply plus 50 mV, a design target that is missed after three recorded attempts and stands on signoff/pending as out of reach (design notes, Section 1). Its planted layout fault draws the P flash switch with one finger fewer, which LVS catches. The results of the check named in Section 2 are given in the following table.

| Item | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| drc, lvs, pex | no violation, a match | no violation, the schematic matched, 2045 fF of wiring in the merged extraction | | met |
| sampler_kit_rating (project row) | at most 1.65 V | 1.37 (ss_hot) to 1.51 V (ff_cold) | all four | met on the extraction |
| sampler_overstress (project row) | at most 50 mV | 185 (ff_cold) to 312 mV (ss_cold) | all four | missed, out of reach, on signoff/pending |
| flash_switch_finger_dropped (fault) | caught | caught by LVS | | met |

The picture below is generated by `make doc/sampler_layout.png` from the script's GDS.

![The drawn sampler](doc/sampler_layout.png)

## 7. Calibration engine flow

The calibration engine (rtl/calibration_engine.sv) goes through the kit's stock OpenROAD flow by one make target, `make flow`, which runs OpenROAD-flow-scripts from $FLOW_HOME (/opt/orfs/flow by default) on the ihp-sg13g2 platform with the settings under flow/ and leaves its work in build/flow. The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the standard cells with a 5% derate at both (flow/constraint.sdc), with the router's seed fixed. Any change to the engine or to flow/ reruns it from synthesis. The flow bench of signoff/bidfront.toml runs `make -s flow-figures FLOW_CORES=2`, which builds the flow on two cores beside the stage benches when it is not up to date and reads the final reports with bidfront/flow.py and prints the worst setup or hold slack over both corners and the detailed-route DRC and antenna violations of the final design. Its figures from the clean-clone check named in Section 2, where the flow ran on two cores beside the stage benches, are given in the following table. The cell count and die come from an earlier run of the same flow on 3 cores (design notes, Section 1.3).

| Figure | Value |
|---|---|
| standard cells | 1,769 (160 registers), 24,723 um2 |
| die | 279.7 um by 279.7 um |
| worst_slack_ns (flow_slack, at least 0) | 0.071 ns, the hold of the fast corner (setup 73.41 ns slow, 77.41 ns fast, hold 0.259 ns slow) |
| route_violations (flow_violations, at most 0) | 0 |
| time | 294 s on two cores in the check |

The picture below is generated by `make doc/calibration_layout.png` from the flow's GDS.

![The routed calibration engine](doc/calibration_layout.png)

## 8. Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top cell bidfront.spice |
| benches/ | sign-off benches and their shared bench parts |
| bidfront/ | measurement code of the benches, the model, agreement and flow benches, and the plots of the main job and the datasheet |
| sizing/ | gm/ID, switch, latch and standard-cell delay sweeps with their generated tables |
| signoff/ | configurations of the stage and the drawn sampler, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| crossings/ | configurations of the crossing corners, the input slope record, the sine record on the RC extraction and the track deck of the switch resistances, outside the check |
| layout/ | drawing scripts of the sampler layout, the joining of its extraction and the resistor trees of its top-plate gate nets |
| flow/ | OpenROAD flow settings, constraints and report scripts of the calibration engine |
| rtl/ | the calibration engine with its correction adder, synthesisable SystemVerilog |
| model/ | the real-number model of the stage and the 8-bit back end with its latency |
| verify/ | Icarus benches: calibration, reset, the model's sine record and the agreement points |
| doc/ | the datasheet, design review results, design notes, the records of the overstress attempts and the committed pictures |
