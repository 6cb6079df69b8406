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

The results of the first cut are given in the following table. Every figure is from the schematic (transistors with estimated wire and plate loads, nothing extracted), from the run named in the last column.

RESULTS_TABLE

## 3. Set-up

Two commands do all the set-up on a fresh machine with the kit (PDK_ROOT), ngspice and signoff installed:

```
make sim      # the stage converting the -1 dBFS 4.9 MHz sine at tt, figures and build/plots/sine_tt.png
make check    # pytest and signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages, runs `make check` and prints signoff/pending.

## 4. Sign-off

The project needs `signoff`, the sign-off tool, which judges every locked row of the specification from the project's benches (`signoff help`). Only SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on signoff/pending, with its figure and reason, and is not signed off.

## 5. Benches and their cost

The benches are plain ngspice decks under benches/, post-processed by bidfront/bench.py. Their CPU time, from the runs named, is given in the following table.

BENCH_TABLE

## 6. Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top cell bidfront.spice |
| benches/ | sign-off benches and their shared bench parts |
| bidfront/ | measurement code of the benches, and the plot of the main job |
| sizing/ | gm/ID, switch, latch and standard-cell delay sweeps with their generated tables |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | design review results and design notes |
