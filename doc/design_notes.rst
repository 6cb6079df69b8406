=============================
bidfront design notes
=============================

1. Design failures
==================

Each failure met while the first cut was designed, and while its corners and
its cost were worked on, is listed with its cause and its fix. Figures are
from schematic runs at the corner named.

The failures of the OTA, CMFB and bias cells are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - A plain two-stage OTA reached only about 55 dB, because the NMOS
       intrinsic gain gm/gds is 21 to 34 at these lengths.
     - The first stage became telescopic, with NMOS and PMOS cascodes.
   * - A passive switched-capacitor CMFB acting on the first stage gave
       positive feedback through the two inverting stages.
     - The CMFB drives part of the output-stage sinks, and the first stage
       senses its own common mode through two high resistors.
   * - The common-mode loop had 40 degrees of phase margin, set by a pole
       near 9 MHz on the load-gate node.
     - Capacitors across the sense resistors, which gave 109 degrees.
   * - The gain was 60.6 dB at ss_hot with the NMOS cascode and the PMOS
       load in triode.
     - Wider loads at gm/ID 15 and 0.24 V of load VSD, 63.2 dB at ss_hot.
   * - The output common mode drifted about 50 mV within amplify, because the
       first-stage common mode settled with 76 ns.
     - 400 fF across each sense resistor.
   * - The open-loop OTA carried the last residue and its offset into the
       next amplify phase.
     - A PHI1 switch shorts the first-stage outputs in track.
   * - VCMI was still 5 mV off at the end of track.
     - The replica current went from 40 to 80 uA, with 1 pF across the
       headroom resistor.
   * - The output common mode sat 18 mV low, because the VBCM diode ran at
       VDS equal to VGS.
     - The VBCM diode is 20% wider, and the common mode is now 0.594 to
       0.599 V at every corner.
   * - The CMFB switches of 0.5/1 um were too weak at ss_cold.
     - 1/2 um.

The failures met at the stage level are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - The positive MDAC top plate, whose Cf closes on RESP, was wired to the
       non-inverting OTA input, which closes a positive loop.
     - The positive top plate feeds the inverting input.
   * - At ss_cold a 1/1 um transmission gate is 57 kohm at 0.6 V, because a
       gate at VDD turns neither device on near mid-rail. The Cf, VCM and
       reset switches of the MDAC were in that band.
     - The Cf switch went to 16/32 um (1.8 kohm at ss_cold), the VCM switch to
       4/16 um and the reset switch to 4/8 um.
   * - The operating point of the whole stage does not converge (gmin and
       source stepping both fail), so no bench can start from .op.
     - Every bench but startup starts from a designed initial state (uic with
       .ic on the CMFB, VCMI, top-plate and output nodes) and runs four
       warm-up cycles before it records.
   * - An .ic on a port name inside the top cell (xdut.resp) is ignored with a
       warning, and signoff voids the run on that warning.
     - The .ic names the bench net (resp).
   * - The first decoder named an internal net force beside the port FORCE.
       ngspice ignores case, so the latch output drove the port against the
       bench and FORCE sat at 0.36 V.
     - The decoder was rewritten, and its internal names differ from every
       port name by more than case.
   * - The forced cycles of the sine bench sat 174 mV off their thresholds,
       because a sine source gives VA sin(phase) before its delay, and the
       residues clipped.
     - The tone starts at phase 0.
   * - The residue still moved by 0.5 to 0.8 mV between the two cycles of the
       first forced codes, four cycles after the designed initial state.
     - Eight warm-up cycles in the sine, ramp and psrr benches, and the
       initial state holds the tt operating point of every OTA, CMFB and bias
       node.
   * - Ramp and sine runs stopped with a time step too small at a CLK fall,
       first under trapezoidal integration and a bare pulse source on the
       port, then under gear integration with a kit clock driver. A
       comparator run that fails at 452 ns reproduced it: the step
       collapses when the StrongARM latches decide, 1.9 ns after the CLK fall
       at tt, whatever node ngspice names. itl4 = 100 and gmin = 1e-10 did
       not help.
     - Gear integration at reltol 3e-4 in every simulation, which ran the
       failing case through at 1.5 times the CPU of the default tolerance.
       The bench clock also comes from a kit driver through 50 ohm into
       100 fF of line and pad, and a 1 Tohm shunt sits on every node.
   * - With trapezoidal integration and the default reltol of 1e-3 the PSRR
       record showed 141 uV at twice the ripple frequency and 38 uV at the
       ripple, against 5 and 13 uV at reltol 1e-4, because the Newton
       tolerance on 0.6 V nodes is 0.6 mV.
     - At the same reltol of 3e-4 the component at twice the ripple frequency
       fell to 8 uV in a trapezoidal run of the same record.
   * - One stage cycle cost 44 s of CPU with gear integration, reltol 1e-4 and
       a 0.2 ns maximum step, which puts the benches far over the CPU budget.
     - A 1 ns maximum step and the default reltol gave about 13 s a cycle
       with 790 devices, and the leaner clock generator and decoder took the
       stage to 626 devices.

The failures of the sampler are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - At turn-on the boost capacitor shared charge with the gate before the
       bottom-plate device conducted, which drove the floating bottom plate to
       -0.35 V and put 1.67 V on the start device at ff_cold.
     - A clamp device from the bottom plate to the input, gated by the clock,
       1.5 um wide in the top-plate bootstraps.
   * - The flash path's charge-equivalent delay was 26 to 31% above the MDAC
       path's with a 0.4 um top-plate unit, because Cth and the comparator
       load add Rtop times their capacitance.
     - The unit went from 0.4 to 1.2 um, keeping the ratio of 15.

The failures of the comparator are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - A NAND set-reset latch on the latch nodes gave tens of millivolts of
       hysteresis, because its load changed with its state.
     - Identical inverters on both latch nodes, then a NOR set-reset latch.
   * - Decisions took 0.85 ns at ss_cold, because the NMOS and PMOS
       thresholds add up to about VDD at L = 0.13 um.
     - L = 0.2 um on the latch NMOS (60 mV lower threshold) and a smaller
       latch PMOS.
   * - The trips sat 12% beyond the thresholds, because the mid-rail Cin
       plate switches were too slow.
     - Four times wider, 3% left.
   * - The remaining 3% and up to 19 mV of top-plate kick came from the pair
       drains coupling onto the floating top plates.
     - Neutralising dummy devices, each drain also driving the opposite gate,
       which brought the trips within 1 mV at tt.
   * - Wider Cth hold switches loaded PHI1 and PHI1B and slowed ss_cold.
     - Reverted.
   * - At ss_cold PHIC rose 0.45 ns after PHI1 fell, so the plates were 2 to
       6 mV off when the latch fired.
     - PHIC comes from a later tap and rises 1.0 ns after PHI1 falls at tt
       (1.3 ns at ss_cold), and PHI2 waits on a longer last tap.
   * - The plate-settling readings of the comparator bench, first taken
       120, 70 and 20 ps before the PHIC midpoint, read 0.19 mV at ss_cold
       (nominal sample, comparator deck by hand): the readings at 120 and
       70 ps agreed within 1 uV and the one at 20 ps held the kick of the
       latch tail, which starts to conduct before the midpoint of the slow
       PHIC edge.
     - Readings at 150, 100 and 50 ps, which give 0.051 mV at ss_cold in the
       check. The 50 ps reading still holds a little of the kick there, so
       the figure errs high.

The failures of the clock generator are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - The first clock generator and decoder from kit standard cells held
       384 devices, almost half of the stage, and every device costs CPU in
       each Newton step of the long benches.
     - Both were rewritten at transistor level, 52 and 170 devices.
   * - Wide long-channel delay stages loaded the taps and moved them by up
       to 2.3 ns.
     - Narrow slow stages (0.15 um NMOS), each followed by a restoring
       inverter, with their lengths fitted at tt in a bounded loop of eight
       rounds.
   * - MIDB dipped 130 mV at tt when PHI2 rose with both inputs high, from
       charge sharing in its three-device pull-down.
     - The PHI2 device moved to the foot of the stack.

The failures met while the common-mode recovery was repaired and the check
was made cheaper are given in the following table. The runs were single
bench runs at the corner named, outside the check.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - From the designed initial state the output common mode fell to 0 V in
       the first cycle at every corner, and the CMFB control to -0.26 V. The
       first-stage sense node (mid) holds its charge for about 190 ns, so the
       starved first stage stayed high, and in amplify the low outputs pulled
       the summing nodes down through Cf and starved the pair again. The
       stage left this state only after six to ten cycles.
     - A transmission gate ties mid to the first-stage outputs in PHI1, so the
       loads are diodes while the stage tracks, and the CMFB refresh
       capacitors went from 50 to 300 fF, which removes three quarters of the
       common-mode error a cycle. The residue settles within 0.1 mV by cycle 2
       at tt and at ss_cold from the tt state, so four warm-up cycles replace
       twelve.
   * - Trapezoidal integration at the default reltol stopped with a time step
       of 1e-21 s when latches or clock stages switched, in a sine run at tt
       (cycle 34) and in short runs at ss_cold. Gear integration at the same
       reltol stopped the same way in a sine run at ss_hot (cycle 8), in the
       comparator deck (cycle 19) and, with a 0.2 ns maximum step, at ff_cold
       (cycle 83). Damping (xmu 0.4) and looser vntol or abstol each passed
       one case and failed another. KLU with the node shunt stopped at
       ss_cold where the Sparse solver did not.
     - Trapezoidal integration at reltol 3e-4 ran the sine record at all four
       corners (512 cycles) without a stop, at 11.3 s a cycle with eight runs
       on eight cores, but stopped the same way in a clean-clone run of
       the whole check, in a psrr run at tt (cycle 20), where a 0.2 ns step crossed a clock-stage
       edge. Every simulation therefore runs gear integration at reltol 3e-4
       with the Sparse solver, as the first cut did through its whole check,
       at about 15 s a stage cycle with eight runs on eight cores.
   * - At the default reltol the comparator trips moved by up to 10 mV, with
       the top plates 0.35 mV from settled when the latch fired, the settling
       error read 25 uV against 8 uV, and the PSRR at tt read 62.9 dB
       against 57.0 dB at reltol 3e-4 and 58.4 dB at 1e-4.
     - reltol 3e-4, at which the trips agree with gear at reltol 1e-4 within
       0.03 mV.
   * - With four warm-up cycles the sine run at ss_cold failed its settle
       check. The first cycle after each 0.5 V residue step read up to
       0.228 mV off the second, 4e-4 of the step, because the Miller
       capacitors lose the last residue through the OTA's s1 short and the
       output short in series, a 6 ns loop at ss_cold.
     - Both shorts three times wider (12/24 um). The two cycles of a forced
       code then agree within 63 uV at ss_cold and 21 uV at tt.

The failures of the search for a cheaper integration are given in the
following table. Each run is a deck of the check rerun by hand with other
options, outside the check.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - A crossing run at ss with wcs passives, under gear integration at
       reltol 1e-3 with KLU, stopped at 65.1 ns with a time step of
       1.25e-21 s. Its last accepted steps grew from 37 to 272 ps while the
       latch of comparator 4 regenerated (0.41 V over the last three points)
       and the DAC plates moved by 0.2 V. The node named, refp, is only the
       first node that fails the convergence test: a 0.1 ohm series
       resistance on the reference decoupling left the stop where it was.
       Below 10 fC a node's truncation-error tolerance is set by chgtol
       (1e-14 C) times reltol, a few millivolts a step on a latch node of a
       few femtofarads, so the step grows through a regeneration.
     - A charge tolerance of 1e-15 C with trapezoidal integration at reltol
       1e-3 and KLU ran all nine stopped runs through to their end (recovery,
       sine, psrr and comparator decks at tt, ss_hot, ss_cold and ff_cold),
       and a twelve-cycle sine run at tt took 112 s against 157 s
       under gear at reltol 3e-4. With the input held for 20 cycles at tt
       the residue moved by 3.5 uV rms from cycle to cycle, against 0.77 uV
       under gear at reltol 3e-4 (0.53 uV at ss_cold). 3e-15 C stopped in
       one of the nine runs, a psrr run at ss_cold.
   * - The same setting (chgtol 1e-15, trapezoidal, reltol 1e-3, KLU) then
       stopped at 363 ns in the psrr deck of the check at ss_cold, sample 1,
       with and without ripple.
     - None yet. The check keeps gear integration at reltol 3e-4, and
       cpu_budget stays on the pending list. A charge tolerance that stops
       nowhere would save about a quarter of the cost, not the third that
       the plan's 300 CPU-minutes need, so fewer devices or cycles are
       needed as well.
   * - A capacitor of 10 aF from every node to ground (ngspice's cshunt),
       with trapezoidal integration at reltol 1e-3 and KLU, ran the psrr
       run at ss_cold, sample 1, to its end at 0.5 of the cost of gear at
       reltol 3e-4, where the same setting without it had stopped. In a
       sweep of the check's stage decks it then stopped in 11 of 26 runs
       (sine and ramp at tt, ss_hot and ss_cold, ramp at ff_cold, settling
       and recovery at ss_hot, psrr at tt and ss_hot). Each stop fell 2 to
       3 ns after a CLK fall. In the sine run at ss_cold the last accepted
       steps had grown to 160 to 230 ps while the clock generator's delay
       chain switched, and the bootstrap discharge nodes changed sign from
       one step to the next, the ringing of trapezoidal integration on a
       node whose time constant is far below the step. With the input held,
       the residue moved by 11.4 uV rms from cycle to cycle at tt, over the
       10 uV that the psrr and settling benches allow, and the comparator
       trips moved by up to 8 mV against gear at reltol 3e-4.
     - None. Gear integration at reltol 1e-3 with the same node capacitors
       and KLU stopped in 4 of the 8 psrr runs.
   * - Trapezoidal integration at reltol 3e-4 with KLU and the 10 aF node
       capacitors ran all 8 psrr runs at 0.72 of the time of gear at reltol
       3e-4 (130 against 180 s a run), with a held-input residue noise of
       0.83 uV rms at tt and 0.60 uV at ss_cold, and comparator trips
       within 0.03 mV of gear's in sample 1. It stopped in 1 of the 20
       comparator runs at tt (sample 20, at 1.75 us). It ran the sine and
       ramp decks at tt and ss_hot to their end, 128 cycles each, in 654 to
       683 s with four runs on eight cores. Their runs at ss_cold and
       ff_cold were stopped by hand unfinished, to leave the machine to a
       clean-clone check.
     - Not taken. A stop voids the check, and at one stop in about 30 runs
       a clean-clone check of some 50 transient runs would fail about every
       second time. The PSRR read from the two settings agreed within
       0.3 dB at ss_cold, the lowest corner, and differed by up to 5 dB
       above 59 dB, where the ripple leaves only a few microvolts in the
       residue.

The failures of the sampler overstress work on the schematic, with its
estimated loads, are given in the following table. The worst device there is
xprotect of the SM bootstraps at switch turn-off, where its drain-source
voltage reaches 1.39 to 1.50 V for 120 to 430 ps after PHI1 falls. Three
rearrangements of the bootstrap were tried and none is in the cell, so these
failures are open. Each arrangement has its own record, and the
sampler_overstress row names the three as out of reach.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix tried
   * - The discharge node floats to about VDD - VT while the switch tracks,
       so xprotect holds IN + VT from drain to source for about 23 ns a
       cycle at ss_cold.
     - A diode beside xprotect, then a cascode, then the discharge device,
       with the diode twice as wide as the cascode. It held the turn-off path
       within 44 mV of the limit.
   * - The discharge device pulls its node to VSS faster than the gate falls,
       which puts 1.43 to 1.50 V across xprotect at turn-off.
     - The same diode and cascode path.
   * - xclamp lifts the bottom plate to IN before the gate charges, so the
       boost plate rises above GATE + VDD by up to 134 mV.
     - The bottom plate held at VSS by a clamp until the gate is up. At 3 and
       9 um the plate still dipped 38 to 59 mV below VSS.
   * - The CLK edge couples through the control devices and lifts control up
       to 77 mV above VDD at ss_cold.
     - 10 fF from control to the bottom plate, 12 to 30 mV left.
   * - The third arrangement reached 52.2 to 63.0 mV over the supply at the
       four corners, but slowed the gate's turn-off from 143 to 255 ps at tt,
       which moves the sampling instant.
     - Not kept, because the aperture and comparator timing would have to be
       shown again with it. The committed cell reads 182 to 411 mV.

The protection device fails at turn-off for the following reason. While the
switch tracks, its gate net sits at IN plus most of VDD, and the discharge
node floats high under xprotect, whose gate is at VDD. When PHI1 falls,
PHI1B turns xdischarge on, which pulls the discharge node to VSS far faster
than the gate net can follow, because that net carries the gates of the
twenty SM fingers and can discharge only through xprotect itself. On the
extraction at tt the discharge node falls from 1.17 to 0.24 V within 55 ps
of the PHI1B edge while the gate net falls by 0.19 V. Until the gate net has
come down, xprotect therefore holds nearly the whole boosted level from
drain to source, and the peak follows that level. On the schematic the
tracking gate sat 0.87 VDD above IN, which gave the 1.39 to 1.50 V, inside
the kit's rating of 1.65 V and over the supply plus 50 mV at every corner.

The three arrangements did not fix it because each removed one path of
overstress and left another at the same edges. The cascode path divided the
turn-off voltage between two devices and held it within 44 mV of the limit,
but the turn-on and hold failures stayed. The bottom-plate clamp kept the
boost plate from rising above GATE + VDD at turn-on, but the plate still
dipped 38 to 59 mV below VSS. The control capacitor left 12 to 30 mV of the
overshoot of control. The third arrangement read 52.2 to 63.0 mV over the
supply, still over the target, and its gate fell in 255 ps instead of
143 ps at tt. Every node of the bootstrap is moved by clock edges of the full
supply within tens of picoseconds while a boosted node sits across a device,
and the target leaves 50 mV for all of that feedthrough, so a divider or a
clamp either leaves feedthrough of its own or slows the edge.

On the merged extraction the worst devices lie elsewhere, as the following
table gives. The figures are from `signoff run signoff/sampler.toml`, the
overstress bench at each corner, nominal sample. The SM gate nets carry 67
to 68 fF of wire against 26 fF estimated, so the boost capacitor leaves the
tracking gate only 0.74 to 0.87 V above IN, and xprotect of the SM
bootstraps holds at most 1.03 to 1.06 V at turn-off, under the supply at
every corner. At three corners the worst device is xcharge_top of the P
top-plate bootstrap, with xtop_gate beside it, at turn-on. When PHI1E
rises, xclamp lifts the bottom plate towards VCMI at once (0.21 V at tt),
while control is still falling and gate_tp is still at VSS, so the boost
plate stands up to 1.39 V (tt) above the gate net. This is the turn-on
failure of the second arrangement's record, larger here because gate_tp
and gate_tn carry 97 to 101 fF of wire. At ss_cold the worst device is the
NMOS of the PHI1E inverter, whose output phi1e_n is lifted above the supply
when PHI1E rises, through the inverter's own gate-drain capacitance and the
24.4 fF of wiring between the two nets.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 48

   * - Corner
     - Over the supply
     - Largest
     - Worst device and edge
   * - tt
     - 188.8 mV
     - 1.389 V
     - xcharge_top of xboost_tp, PHI1E rise
   * - ss_hot
     - 174.7 mV
     - 1.255 V
     - xcharge_top of xboost_tp, PHI1E rise
   * - ss_cold
     - 207.7 mV
     - 1.288 V
     - NMOS of the PHI1E inverter, PHI1E rise
   * - ff_cold
     - 195.9 mV
     - 1.516 V
     - xcharge_top of xboost_tp, PHI1E rise

A new arrangement may slow the gate fall of the SM and SF bootstraps,
because they open on the fall of PHI1, after PHI1E has set the sampling
instant, but it must meet two deadlines. The SF switches must be off early
enough that every flash top plate settles within 1 mV before PHIC at ss_cold
and ff_cold, because the flash bottom plates and the Cth drive plates move
on the same fall of PHI1. The flash_plate_settling row of the comparator
bench reads this for comparator 6 at every corner. The SM switches must be
off before PHI2 moves the MDAC bottom plates. The top-plate bootstraps set
the sampling instant and keep their fast turn-off. The edges of the
overstress bench on the extraction, counted from the fall of PHI1, are given
in the following table. They come from ngspice runs by hand of the deck that
signoff wrote for that run, with PHIC and PHI2 saved as well. In that deck
the clock generator drives the sampler and lumped PHI1 and PHI1B loads, not
the stage's comparators, and a gate counts as off once it has fallen below
its switch's input.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - PHIC rises
     - PHI2 rises
     - SM gates off
     - SF gates off
   * - tt
     - 0.96 ns
     - 1.85 ns
     - 188 to 265 ps
     - 135 to 202 ps
   * - ss_cold
     - 1.25 ns
     - 2.42 ns
     - 267 to 383 ps
     - 197 to 300 ps
   * - ff_cold
     - 0.69 ns
     - 1.31 ns
     - 134 to 194 ps
     - 95 to 146 ps

The failures met while the overstress bench was moved onto the extraction
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - The post read the sampler's devices from its schematic and asked the
       record for the schematic's inner names (xsample.xboost_smp.boost),
       which the flat extraction names xsample.xboost_smp_boost, so the
       bench gave no figure on the extraction.
     - The post reads the sampler from the netlist that was simulated, the
       run folder's cells.spice, and names inner nets as the extraction
       does, x1/n as x1_n. The deck saves those names.
   * - With the clock generator and bias listed in the sampler's own
       configuration with no layout, signoff failed both rows with
       "clockgen, bias has no layout yet" and held them to the schematic
       alone.
     - The configuration lists the drawn sampler alone, and the deck reads
       the clock generator and bias from their schematics, which signoff
       notes as a deck with kit devices in no layout.
   * - On the extraction the row still misses at every corner, by 174.7 to
       207.7 mV, at the turn-on of the top-plate bootstraps and at ss_cold
       in the PHI1E inverter's output.
     - None. No new arrangement was tried, and the row stands recorded as
       out of reach.

The crossing runs of `make crossings`, made once outside the check after its
clean-clone run, are given in the following table. Each crossing ran the
nominal sample and two mismatch seeds of every bench; figures are from the
schematic, and the comparator offset is the largest of the six in a seed.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench
     - ss, 1.08 V, -20 C
     - ff, 1.08 V, 85 C
     - ss with bcs, ff with wcs passives
   * - ota gain, phase margin
     - 66.7 to 68.0 dB, 82.6 to 84.0 deg
     - 63.5 to 63.8 dB, 79.1 to 79.4 deg
     - 62.6 to 63.0 dB and 71.4 to 71.8 dB, 79.3 to 84.3 deg
   * - settling error
     - 0.021 to 0.023 mV
     - 0.022 to 0.030 mV
     - 0.003 to 0.026 mV
   * - recovery
     - 1 to 2 cycles
     - 1 cycle
     - 1 cycle (nominal)
   * - comparator offset
     - 25.0 and 11.0 mV
     - 21.0 and 7.0 mV
     - 21.0 and 7.0 mV, 19.0 and 11.0 mV
   * - overstress
     - 411 to 433 mV, missed
     - 292 to 305 mV, missed
     - 359 mV and 228 to 237 mV, missed; three seeds stopped in the
       operating point (failed runs)

Every bench but overstress meets its row at every crossing. The overstress
misses are the open failure of Section 1. The operating-point failures with
the bcs and wcs passives, and the flash plate settling of comparator 6 at
ss_cold with seed 2, are treated in Section 1.4.

The failures of the drawn sampler are given in the following table. The
cell is drawn by layout/sampler.py, with the capacitor field in
layout/capacitor_field.py and the bootstraps in layout/boost.py. Each
floorplan below had no violation in the kit's KLayout DRC deck (density rules
left to chip level), and `signoff extract` matched it to the schematic with
the estimated loads taken out. The capacitances are the sums of the extracted
capacitances on each net, and the runs on the extraction were made by hand in
a copy of the project whose sampler has a layout key.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Failure and cause
     - Fix
   * - The first floorplan was 619 x 121 um, with the six flash groups in
       one 463 um row. FINP and FINN carried 310 fF each against 27 fF
       estimated, 156 fF of it between them, because the interleaved P and
       N units of each flash group put their Metal5 bottom plates side by
       side and the two buses ran together along the row. gate_tp and
       gate_tn carried 150 and 135 fF against 30 fF, 77 fF of it between the
       two trunks, and TMP and TMN 67 and 79 fF against 10 fF, with 12 fF
       from BP1 to TMN. The settling run at tt on the extraction read
       3.3 mV against the 0.5 mV limit.
     - P and N units of each flash group in rows of their own, with the
       FINP and FINN tracks on opposite sides, the six groups folded into
       two tiers of three around one band of top-plate switches, VSS lines
       between the gate trunks and between TMP and TMN, and the MDAC switch
       row beside its array. The cell is 380 x 132 um. FINP and FINN carry
       172 and 167 fF (5 fF between them), gate_tp and gate_tn 97 and
       101 fF (under 1 fF between them), TMP and TMN 49 and 43 fF, and
       BP1 to TMN under 2 fF. The settling run at tt on the extraction
       reads 0.079 mV.
   * - While the floorplans were drawn, the kit's KLayout DRC deck flagged
       the 1.24 um cmim PCell itself (its TopMetal1 plate is 1.26 um wide
       against TM1.a's 1.64 um), nmos rows more than 20 um from a substrate
       tap (LU.b), short Metal4 stubs under the minimum area (M4.d) and a
       TopVia1 placed off grid (TV1.a). In the second floorplan the HP1 and
       HP4 stubs shorted to the VSS column, which DRC passed and only the
       extraction match caught.
     - A 1.64 um TopMetal1 square over every small unit, a substrate tap
       every 10 um of a row, longer Metal4 pads, via centres snapped to the
       grid, and the HP and HN stubs moved to the right-hand end of each
       group.
   * - The overstress deck at tt finds no operating point on the extraction
       of either floorplan at reltol 3e-4, where the schematic converges.
       Magic writes every finger of a multi-finger switch as a device of its
       own, and the deck still failed with every junction area removed.
     - layout/merge.py joins the fingers that share gate, body, length and
       channel nets into one device with ng fingers, summing their widths
       and junction areas, and drops the 298 dummy plates whose two plates
       are both on VSS. Every wiring capacitor is kept. The 178 fingers of
       the second floorplan become the 86 devices of the schematic, and the
       overstress deck then found its operating point at tt (a run by hand,
       36 s). The joined netlist is built by make extraction and is the
       sampler that every bench simulates.

The wiring capacitance of the drawn sampler, net class by net class, is
given in the following table against the loads that the schematic carried
before it was drawn. Each figure is the sum of the extracted capacitors on
the net, read from the joined extraction of the shielded drawing that the
check simulates (make extraction), 1,906 fF in all.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Net class
     - P side (fF)
     - N side (fF)
     - Estimated (fF)
   * - input trunks INP, INN
     - 115.7
     - 113.0
     - 30
   * - MDAC bottom plates BP1 to BP4, BN1 to BN4
     - 30.3 to 37.2
     - 28.3 to 34.7
     - 10.5
   * - MDAC top plates TMP, TMN
     - 45.7
     - 46.0
     - 10
   * - flash buses FINP, FINN
     - 179.8
     - 164.6
     - 27
   * - flash top plates TP1 to TP6, TN1 to TN6
     - 25.5 to 32.7
     - 26.1 to 33.0
     - 3
   * - drive plates HP1 to HP6, HN1 to HN6
     - 6.1 to 15.1
     - 6.1 to 11.9
     - 2.1 to 2.6
   * - SM gate nets
     - 68.5
     - 67.7
     - 5
   * - SF gate nets
     - 54.0
     - 55.0
     - 3
   * - top-plate gate nets gate_tp, gate_tn
     - 96.7
     - 101.0
     - 30
   * - PHI1E inverter output
     - 42.2
     -
     - 10

The failures met while the joined extraction went into every bench are
given in the following table. The sine runs are `signoff sim` runs of the
sine bench on the extraction. The short runs are the deck that signoff wrote
for such a run, cut to 12 cycles, rerun by hand in ngspice with one group of
extracted capacitors changed at a time, or with the tone moved to cycle 5 so
that every sample falls on the tone's steepest slope. There the lag of each
network is the distance of its bottom plates behind the source at the PHI1E
fall, divided by the slope.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - In the sine and ramp benches the held input left its last threshold
       10 ns before the PHI2E fall of the last forced cycle and slewed at
       the tone's 13.6 mV/ns. The input trunks couple 33.7 fF to BP1 to BP4
       and 22.3 fF to BN1 to BN4, so the two cycles of forced code 6
       differed by 0.316 mV against the bench's 0.1 mV.
     - Every held input moves 5 ns after the CLK rise that ends its last
       forced cycle, after the PHI2E fall at every corner, as the
       calibration method holds it. The sine run at tt then read 0.047 mV
       between the two cycles of a code. The coupling itself stays: an
       input slewing at 13.7 mV/ns in the amplify phase moves the residue at
       PHI2E by 0.178 mV, and leaves 0.083 mV in the next cycle (make slope
       at tt, the first drawing), and by 0.189 and 0.085 mV on the shielded
       drawing of commit 6a815f0.
   * - With the 150 fF SF boost capacitor the flash path lagged the MDAC
       path, and aperture_mismatch read 7.6 mV at tt, 20.4 mV at ss_hot
       against 12 mV and 3.9 mV at ff_cold (sine runs). Against the
       schematic's estimates the SF gate net carries 52 fF of wire, which
       leaves the SF gate 0.83 V above its input against 0.92 V for SM at
       tt, and each FIN bus 172 fF, so the flash bottom plates lagged the
       source by 2.19 ns at ss_hot against 0.72 ns for the MDAC's (short
       runs).
     - Twelve SF fingers in place of eight left 0.83 ns of difference at
       ss_hot, and SM and SF boost capacitors of 18 and 16 um left the MDAC
       0.19 ns ahead. The SF boost capacitor alone went from 9.95 to 16 um
       (390 fF), which left the flash path 0.03 ns behind at tt, 0.01 ns
       ahead at ss_hot, 0.08 ns ahead at ss_cold and 0.03 ns behind at
       ff_cold (short runs), 1.1 mV at most at 13.7 mV/ns. The SM boost
       capacitor stays at 12.6 um.
   * - At ss_cold the first cycle of each forced code after a 0.5 V residue
       step read up to 0.147 mV off the second (sine run), against 0.1 mV,
       where the bare schematic's differ by 0.027 mV at most. Dropping
       groups of extracted capacitors in short runs found the summing nodes'
       coupling to VCMI, 12.7 fF from TMP against 5.4 fF from TMN. VCMI
       moves in amplify, and an unequal coupling turns that into a
       differential step at TMP and TMN. The VCMI track lay beside TMP, and
       the long VCMI drops of xtmp ran beside its TMP drops.
     - A VSS line between VCMI and TMP left 8.6 against 5.4 fF and
       0.142 mV. VCMI then took the track next to the switches, so its
       drops are short and equal, with VSS lines on both sides of TMP and
       TMN. TMP and TMN couple 5.22 and 5.24 fF to VCMI, and the first two
       forced codes then differed by 0.039 mV at most at ss_cold (short
       run).
   * - The clean-clone check of commit 66aa6b4 still failed the forced-code
       check at ss_cold in the sine and ramp benches, by 0.117 mV. The
       short run had covered the first two thresholds only, and the
       difference grows with the held threshold, 0.039, 0.067, 0.080, 0.104
       and 0.117 mV after the five positive residue steps. The OTA's
       first-stage and output shorts, which clear the Miller capacitors in
       track, still left 2.3e-4 of each step in the next cycle.
     - Both shorts at twice the width (24/48 um) brought the 28 cycles of
       the same record, rerun by hand from that check's deck, to 0.046 mV
       at most at ss_cold, and at three times the width to 0.032 mV. The
       OTA and the output reset now use twice the width.
   * - With the flash tiers shielded the nominal trips came back within the
       bench's 1 mV steps, but comparator_offset read 38.7 mV at tt over its
       20 seeds (Section 1.1) against 31.6 mV on the schematic. Each drawn
       top plate carries 25.5 to 33 fF of wiring against the schematic's
       3 fF, which raises (Cin + Cth + Cpar)/Cin, the factor by which a
       latch offset reaches the input, by about a fifth.
     - The StrongARM input pair went from 4/0.26 um to 8/0.26 um in four
       fingers (2.08 um2 a device), with the neutralising dummies at 4 um to
       match its drain overlap. The latch delay table gives 621 against
       659 ps at 3.5 mV and ss_cold. comparator_offset then read 31.0 mV at
       tt over the 20 seeds on the shielded extraction (a signoff sim run,
       with every seed's six offsets within -23 and +21 mV). The plate
       settling of comparator 6 at ss_cold, its nominal sample, then read
       0.547 mV before PHIC in the clean-clone check of 66aa6b4 against
       0.051 mV on the schematic, inside the 1 mV row but with half of its
       margin gone. The larger pair's gate and kick load the floating top
       plates, and the cause has not been separated further.

1.1 Shields between the flash tiers
-----------------------------------

The two-tier floorplan coupled the flash comparators to each other. In
the switch band the top-plate tracks of the two tiers ran side by side at a
0.5 um pitch, the lower tier's HP tracks ran 0.61 um from the upper tier's TN
tracks, and the upper tier's taps crossed the lower tier's tracks. Each TN tap
also ran through the P row of its group, 0.31 um from a FINP drop. The drive
plates move by 0.5 V when PHI1 falls, after the top plates float, so each trip
followed its neighbours' drive.

The band now holds three VSS shields, Metal3 lines 0.38 um wide that run over
the whole width of the field and are tied to the VSS bus. Going up from the
lower HP track, the first shield, the lower tier's TN and TP tracks, the second
shield, the upper tier's TN and TP tracks and the third shield follow, with
VCMI above it. Each tier's taps therefore end on their own tracks and cross
none of the other tier's. Every top-plate tap runs in the first gap between
columns from the end of its bus, so both taps of a group are symmetric about
its axis, and a Metal4 VSS line runs on each side of it. The lines beside a TP
tap start past the tap's Metal4 pad, those beside a TN tap start 2 um beyond
the centre of the P row, and both pairs end on a Via3 onto the tier's outer
shield. The switch rows are centred under their groups, and two rows that
would overlap share the shift. The tier gap grew from 10.5 to 12.3 um to hold
the shields.

A TN tap crosses one row more than its TP tap, and the latch's common-mode kick
turns any difference between the two plate capacitances of a comparator into
an offset. In the runs below the trips moved by about 1.5 to 2.5 mV for each
fF by which TNk exceeded TPk. The two sides are evened out in three ways. The
lines beside a TP tap sit 0.25 um from it and those beside a TN tap 0.34 um
(0.21 um from the bottom-plate drops), and the TN lines leave the N row out.
Each TN track also sits farther from its shield than its TP track, 0.36 against
0.26 um in the lower tier and 0.34 against 0.29 um in the upper tier.

The extracted couplings between nets of different comparators, and between each
flash bus and the top plates of the other side, are given in the following
table. Both drawings were extracted by `signoff extract`, and every pair that
reaches 0.05 fF in either of them is listed. The targets are under 0.2 fF from
a drive plate to another comparator's top plate and under 0.9 fF between top
plates of different comparators.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Coupling
     - Unshielded (fF)
     - Shielded (fF)
   * - HP1 to TN4
     - 1.735
     - 0.001
   * - HP3 to TN6
     - 1.449
     - 0.000
   * - HP2 to TN5
     - 1.291
     - 0.000
   * - HP3 to TP6
     - 0.146
     - 0.000
   * - HP1 to TP5
     - 0.095
     - 0.002
   * - HP2 to TP6
     - 0.095
     - 0.002
   * - HP6 to TP3
     - 0.063
     - 0.001
   * - TN1 to TP4
     - 3.822
     - 0.005
   * - TN3 to TP6
     - 3.798
     - 0.000
   * - TN2 to TP5
     - 2.384
     - 0.000
   * - TN2 to TN5
     - 0.674
     - 0.023
   * - TN1 to TN4
     - 0.481
     - 0.023
   * - TN6 to TP3
     - 0.469
     - 0.048
   * - TN4 to TP1
     - 0.462
     - 0.037
   * - TN5 to TP2
     - 0.440
     - 0.023
   * - TP3 to TP6
     - 0.387
     - 0.000
   * - FINP to TN5
     - 2.045
     - 0.088
   * - FINP to TN3
     - 1.926
     - 0.090
   * - FINP to TN1
     - 1.926
     - 0.090
   * - FINP to TN2
     - 1.926
     - 0.090
   * - FINP to TN4
     - 1.803
     - 0.087
   * - FINP to TN6
     - 1.690
     - 0.087
   * - FINN to TP1 to TP6, each
     - 0.025
     - 0.025

Each FINN to TPk coupling stays at 0.025 fF, so the P and N halves of the
flash buses now differ by 0.06 to 0.07 fF where they differed by 1.7 to 2.0 fF.
The largest coupling left between different comparators is 0.048 fF (TN6 to
TP3), under a tenth of the 0.9 fF target.

The shields add load to the top plates and to FINP. The total extracted
capacitance on the flash nets is given in the following table, and TNk minus
TPk is given for each comparator.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Unshielded (fF)
     - Shielded (fF)
   * - FINP
     - 171.99
     - 179.78
   * - FINN
     - 166.68
     - 164.56
   * - TP1
     - 26.33
     - 30.40
   * - TP2
     - 24.53
     - 28.06
   * - TP3
     - 21.00
     - 25.53
   * - TP4
     - 23.19
     - 27.90
   * - TP5
     - 24.02
     - 30.36
   * - TP6
     - 28.13
     - 32.66
   * - TN1
     - 29.28
     - 30.63
   * - TN2
     - 26.03
     - 28.28
   * - TN3
     - 24.84
     - 26.06
   * - TN4
     - 23.68
     - 28.47
   * - TN5
     - 25.43
     - 30.71
   * - TN6
     - 26.02
     - 32.99
   * - TN1 minus TP1
     - +2.96
     - +0.23
   * - TN2 minus TP2
     - +1.50
     - +0.22
   * - TN3 minus TP3
     - +3.84
     - +0.53
   * - TN4 minus TP4
     - +0.50
     - +0.57
   * - TN5 minus TP5
     - +1.41
     - +0.35
   * - TN6 minus TP6
     - -2.12
     - +0.33

Inside each comparator HPk to TPk and HNk to TNk agree within 0.07 fF, and
TPk and TNk to VCMI within 0.12 fF. The input units differ most, with 5.36 to
5.38 fF from TPk to FINP and 5.71 fF from TNk to FINN. FINP carries 15.2 fF
more than FINN, because the lines beside the taps run next to FINP drops and
none runs next to a FINN drop. At tt the flash path's charge-equivalent delay
grows by about 3.5 ps on FINP (447 ohm of RSF times 7.8 fF), falls by 0.9 ps on
FINN and grows by 4 ps on the top plates (923 ohm of Rtop times 4.1 fF on
average), which moves the aperture by about 0.07 mV at 13.7 mV/ns. The sine
bench was not run on the shielded drawing.

The comparator figures of the three versions are given in the following table.
Each column is one run of
`signoff sim signoff/bidfront.toml comparator --corner tt --samples 20 -j 3`,
which runs the nominal sample for flash_plate_settling and the 20 seeds for
comparator_offset. The schematic column ran the sampler schematic with its
estimated loads (commit c60de16), and the two drawing columns ran the merged
extraction of each drawing.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at tt
     - Schematic
     - Unshielded, extracted
     - Shielded, extracted
   * - Offset of comparator 1, nominal (mV)
     - -2.98
     - -14.96
     - -0.94
   * - Offset of comparator 2, nominal (mV)
     - -1.00
     - -9.00
     - -1.00
   * - Offset of comparator 3, nominal (mV)
     - -0.94
     - -10.95
     - -0.95
   * - Offset of comparator 4, nominal (mV)
     - +0.97
     - +21.02
     - +0.98
   * - Offset of comparator 5, nominal (mV)
     - +1.00
     - +13.00
     - +1.00
   * - Offset of comparator 6, nominal (mV)
     - +0.99
     - +13.00
     - -1.00
   * - flash_plate_settling, nominal (mV)
     - 0.0043
     - 0.0076
     - 0.0052
   * - Largest offset magnitude, mean of 20 seeds (mV)
     - 16.18
     - 30.30
     - 20.88
   * - Largest offset magnitude, sigma of 20 seeds (mV)
     - 5.14
     - 6.91
     - 5.95
   * - comparator_offset, mean + 3 sigma (mV)
     - 31.60
     - 51.03
     - 38.72

The shields remove the coupled shifts. Against the unshielded drawing, seed by
seed, the trips move by +13.1, +8.5, +10.3, -20.6, -11.5 and -13.8 mV on
average, with 1.0 to 2.7 mV of spread, and the random part of the offsets is 4%
larger (pooled slope of the centred offsets over the same 20 seeds), in line
with the extra plate load. The unshielded drawing now reads 51.0 mV with the
merged extraction, over the 50 mV row, where the run of the second landing's
review (bidfront design review of the architecture plan, Section 5) read 48.6
mV on the extraction of its time. Against the schematic, seed by seed, the
shielded trips differ by +0.2, -0.9, -1.1, +0.1, -0.3 and -3.4 mV on average,
while the random part is 30% larger (23% on the unshielded drawing). The drawn
top plates carry 25.5 to 33.0 fF of wiring capacitance where the schematic
estimated 3 fF, so the latch offset reaches the input multiplied by more. The
comparator_offset figure therefore stays 7.1 mV over the schematic's 31.6 mV,
and the aim of coming within 3 mV of it is missed. The shields cannot close
that gap, because it is set by the plate load, which they raise by about 5%.

The failures met while the shields were drawn are given in the following
table. Each figure is a nominal comparator run at tt on the extraction of that
drawing (`--samples 0`), made by hand in a copy of the project. The bench
finds each trip to within 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Failure and cause
     - Fix
   * - Two band shields and VSS lines along the whole length of every TN tap
       met the coupling targets (0.004 fF from a drive plate, 0.029 fF between
       top plates, 0.086 fF from FINP to TNk), but the trips moved by -9.0,
       -9.0, -11.0, -19.0, -19.0 and -15.0 mV. TNk carried 1.7 to 7.6 fF more
       than TPk, and the upper TP tracks ran beside VCMI (4.6 to 7.5 fF
       against 0.6 to 1.9 fF on TN).
     - A third shield under VCMI, and the plate capacitances evened out.
   * - Without the lines beside the taps FINP coupled 1.05 fF to each TNk
       against 0.025 fF from FINN to TPk, and TP6 carried 5.1 fF more than
       TN6, because its switch row sat 14 um off the group's axis and its
       track ran 28 um longer. The first switch row was placed as if it had no
       width, 2.7 um off its group's axis. The trips moved to -3, -3, -3, -1,
       -1 and +5 mV.
     - Rows centred with their real width, and VSS lines beside the taps.
   * - Lines beside the TN taps from beyond the P row alone left TNk 3.4 to
       5.3 fF over TPk (except TN6, 0.3 fF under), and the trips moved to -5,
       -5, -7, -11, -13 and -7 mV.
     - Taps in column gaps with lines on both sides of the TP taps as well.
   * - Lines along the whole TN taps, with lines beside the TP taps and the
       rows centred, left TNk 2.6 to 3.3 fF over TPk, and the trips moved to
       -9, -7, -7, -3, -3 and -3 mV. From beyond the P row the lines left
       0.9 to 1.6 fF and -3, -3, -3, -1, +1 and -1 mV.
     - TN tracks farther from their shields than TP tracks, which left 0.1
       to 0.45 fF and -1, -1, -1, +1, +1 and -1 mV.
   * - With the tier gap at 12.3 um the TopVia1 that joins the dummy plates'
       TopMetal1 and Metal5 fell on a dummy unit of the upper tier, and the
       extraction match failed with VSS open.
     - The TopVia1 sits halfway between the two tiers' dummy rows, where the
       shared column holds no unit.
   * - The kit's KLayout DRC deck found 12 M4.b violations, because the lines
       beside each TP tap ran 0.20 um from the tap's half-width Metal4 pad.
     - The TP lines start past the pad. This is the shielded drawing of the
       tables above, with TNk 0.2 to 0.6 fF over TPk.

The shielded drawing has no violation in the kit's KLayout DRC deck (run on one
thread, density rules left to chip level), and `signoff extract` matched it to
the schematic. `python3 -m bidfront.coupling build/extracted/sampler.spice`
prints its coupling table, the plate loads and the worst couplings.

The crossing runs of `make crossings` were made once more on the extracted
sampler of commit 6a815f0, outside the check, with the nominal sample and
two seeds at each crossing. The OTA read 62.6 to 71.8 dB and 78.7 to
83.9 deg, settling 0.006 to 0.050 mV, recovery 1 cycle, the largest
comparator offset of a seed 3 to 21 mV, and the overstress 168 to 209 mV over
the supply with 1.52 V at most. Two cases failed and are not mended. The
plate settling of comparator 6 read 4.40 mV before PHIC at ss_cold with seed
2, against the 1 mV row, and three overstress runs with mismatch at ss with
bcs and ff with wcs passives stopped in their operating point. Both stand on
the pending list.

1.2 Calibration engine
----------------------

The calibration engine and its two Icarus benches were built against the
stage model with noise off and the typed-in parameters of the calibration
bench. The failures met on the way are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - The reset test read no unknown output on an engine whose output
       code register was left out of reset. The bench let one CLK rise pass
       before asserting reset, and at that rise the simulator's if and case
       took their default branches on unknown state and loaded known values.
     - Reset is asserted before the first rise. Every register of the engine
       but the thermometer delay line, each left out of reset in turn,
       then gives a non-zero count (1 to 94 bits).
   * - A wait of 11 cycles after each code change put one code of the
       previous forced code into each average and moved every weight by about
       4 back-end LSB, while a wait of 12 cycles, the back end's latency, was
       exact.
     - The wait stays at 16 cycles. The 11-cycle wait is kept as the planted
       logic fault.

1.3 Flow of the calibration engine
----------------------------------

The engine goes through the kit's stock OpenROAD flow (ihp-sg13g2) with
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the standard
cells, a 10 MHz clock, 20 ns of input and output delay, and a 5% derate at
both corners. The flow was first brought up on a stand-in module with the
engine's ports, before the engine was written. The failures met on the way
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - Hold repair after the clock tree stopped at its buffer limit
       (RSZ-0060) after 498 buffers, with 0.24 ns still missing. A clock
       uncertainty of 0.5 ns applies to hold as well as setup, so every
       register-to-register path of the stand-in's delay line needed
       0.5 ns more delay.
     - No clock uncertainty. The 5% derate is the margin, and hold is
       repaired to 0.1 ns (HOLD_SLACK_MARGIN). The engine then needed 16
       hold buffers.
   * - check_drc reported 12,373 violations (shorts, spacing and minimum
       area) on a routed design whose router had left none. A fresh
       OpenROAD session on the same 6_final.odb reported none, and one that
       ran extract_parasitics first reported the same 12,373, so the
       extraction, not the layout, caused them.
     - The DRC and antenna checks run ahead of the final step's extraction,
       and the slack report after it.

The flow's own figures for the engine are given in the following table. They
come from one run of `make flow` on the merge of the engine (commit
dff21ed) on 3 cores, while other simulations shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Standard cells after routing, fill cells left out
     - 1,769 (160 registers), 24,723 um2
   * - Die and core
     - 279.7 um by 279.7 um, core 244.3 um by 241.9 um at 42% utilization
   * - Worst setup slack, slow and fast corner
     - 74.07 ns and 77.69 ns
   * - Worst hold slack, slow and fast corner
     - 0.245 ns and 0.103 ns
   * - Detailed-route DRC and antenna violations of the final design
     - 0 and 0
   * - Time of the flow
     - 3 min 58 s, 7.4 CPU-minutes (2 min 15 s in detailed routing)

The worst slack, 0.103 ns, is the hold of the fast corner, where the repair
stops at its 0.1 ns margin. No KLayout DRC deck was run on the flow's GDS.

1.4 Crossing runs on the extraction
-----------------------------------

Two cases of the crossing runs of Section 1 were left open, the flash plate
settling of comparator 6 at ss_cold with mismatch seed 2 and the overstress
runs of the sampler that found no operating point with the bcs and wcs
passives. Both were rerun on the extraction of this commit's drawing.

The overstress deck on the extraction with mismatch found no operating point
at ss_bcs with seed 2 and at ff_wcs with seeds 1 and 2 (`signoff sim
crossings/sampler.toml overstress --corner ss_bcs,ff_wcs --samples 2`),
where gmin stepping and source stepping both failed. Nodesets of every named
net, taken from the converged operating point of the nominal sample at
ff_wcs, did not help seed 1 at ff_wcs. The deck now solves its operating
point with the designed hold state held (.ic without uic): clock nets at
their hold rails, the bootstraps charged and open, the inputs at their first
level and the floating plates at VSS, with the bias left free. The run
releases those nets at its start. A start with uic from the same state was
tried first and rejected, because the OSDI devices and the capacitors'
inner nodes then start from zero, so PHI1B stood at 1.40 V on the 1.32 V
supply at the first time point and VCMI stood at 0.35 V after 30 ns against
0.71 V, and the overstress post counts the whole record. The figures of the same commands
before and after are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Run
     - Operating point found
     - Designed hold state
   * - ss_bcs, nominal, seeds 1 and 2
     - 171.95 mV, 171.51 mV, no operating point
     - 171.96 mV, 171.16 to 171.51 mV
   * - ff_wcs, nominal, seeds 1 and 2
     - 199.69 mV, no operating point twice
     - 199.70 mV, 196.39 to 198.07 mV
   * - tt, nominal (signoff/sampler.toml)
     - 188.8 mV, 1.389 V
     - 188.61 mV, 1.3886 V
   * - ss_hot, nominal (signoff/sampler.toml)
     - 174.7 mV, 1.255 V
     - 174.68 mV, 1.2547 V
   * - ss_cold, nominal (signoff/sampler.toml)
     - 207.7 mV, 1.288 V
     - 206.4 mV, 1.2864 V
   * - ff_cold, nominal (signoff/sampler.toml)
     - 195.9 mV, 1.516 V
     - 195.7 mV, 1.5157 V

Every run now ends, and each keeps the sampler_overstress miss of Section 1
and holds the kit's rating (1.5197 V at most, ff_wcs). The start moves the
figures of the locked corners by 0.2 mV at most, and by 1.3 mV at ss_cold.
The runs with the operating point found are those of the crossing runs and
of the table of Section 1.

The flash plate settling of comparator 6 reads the differential top plates
150, 100 and 50 ps before PHIC in the last cycle of the comparator bench and
extrapolates where they settle. `signoff sim signoff/bidfront.toml comparator
--corner ss_cold --samples 2` read 0.5465 mV for the nominal sample, 0.056
mV for seed 1 and 4.398 mV for seed 2 (1.906, 2.244 and 2.560 mV), against
1 mV. The seed-2 deck that signoff wrote was rerun by hand with the flash
nets saved. PHIC rises 1.28 ns after PHI1 falls, but the SF gates fall below
the input only about 0.3 ns after PHI1, and until then the SF switches hold
FINP and FINN against the comparators' VCM switches. The flash bottom plates
then settle to VCM with a time constant of about 235 ps, because the
extraction puts 167 to 172 fF of wiring on each FIN bus against the 27 fF
that the schematic estimated. Their difference is still 3.11 mV 50 ps before
PHIC (14.6 mV at 400 ps), and the Cth drive plates are 1.7 mV short of their
500 mV, so the top plates still move by 0.3 mV every 50 ps. The readings of
the nominal sample move as much, but their steps grow rather than shrink,
and the extrapolation then returns the motion alone. Three changes were
simulated on this seed-2 deck with the changed cell in the run's copy of the
cells. Their figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Change, ss_cold, seed 2
     - Top plates at 150, 100, 50 ps
     - FIN difference at 50 ps
     - Plate settling
   * - None
     - 1.906, 2.244, 2.560 mV
     - 3.11 mV
     - 4.398 mV
   * - VCM switches xm23 to xm26 of the comparator at twice the width
     - 2.145, 2.055, 2.018 mV
     - 0.04 mV
     - 0.026 mV
   * - PHIC 218 ps later (xc1p of the clock generator 0.5 um long)
     - 3.054, 3.199, 3.361 mV
     - 1.00 mV
     - 0.308 mV
   * - VCM switches xm23 to xm26 at 1.5 times the width
     - 1.779, 1.792, 1.822 mV
     - 0.47 mV
     - 0.043 mV

Each attempt is recorded below with the reason it did not close the case.

- VCM switches at twice the width (16 and 32 um). The FIN buses settle
  with about 110 ps, and the plates settle to 0.026 mV. The six comparators
  put 96 um more gate on PHI1 and 48 um more on PHI1B, and PHI1 fell 23 ps
  later, and more junction on each FIN bus, which moves the flash path's
  aperture and the kickback onto the plates. Every locked row would have to
  be rerun with it, the comparator offset with its seeds, the sine and ramp
  benches and the psrr, settling, recovery and startup benches at every
  corner, which two cores could not do in the time, so the cell keeps its
  switches.
- PHIC 218 ps later. The plates read 0.308 mV, but only because their
  steps grow. The FIN difference is still 1.00 mV and the plates still
  move 0.16 mV every 50 ps, so the case is hidden rather than mended, and
  the latch and the decoder lose 218 ps before PHI2.
- VCM switches at 1.5 times the width (12 and 24 um). The plates read
  0.043 mV and move 0.03 mV in the last 50 ps, with 0.47 mV left on the
  FIN buses. It carries the same costs as
  the first change, half as large, and was not rerun against the locked
  rows either.

The change that closes the case is therefore known, the VCM switches of the
comparator at 1.5 to 2 times their width, or a lighter FIN bus in the redraw
of the sampler. The cell now carries the switches at 1.5 times their width
together with the doubled input pair of Section 1.11, whose comparator runs
close the case. The other benches have not yet run with them.

1.5 Noise of the OTA
--------------------

The plan gives the OTA 90 uV rms of input-referred noise in the amplify
phase and 300 MHz of unity-gain bandwidth. The ota bench's .noise estimate
reads 111.27 uV and 255.25 MHz at tt (123.64 uV and 199.34 MHz at ss_hot),
with the amplify-phase switches and the back end's sampling switches in the
loop. The per-device totals that ngspice gives with the integrated noise do
not add up to its own total with the kit's OSDI devices, so the spectrum of
each device was integrated from 1 kHz to 10 GHz instead, and those parts add
up to the total. The shares at tt, input-referred through the stage gain of
4, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Devices
     - Each
     - Share of the noise power
   * - First-stage loads xm8 and xm9
     - 46.1 uV
     - 34%
   * - Input pair xm1 and xm2
     - 37.7 uV
     - 23%
   * - Output devices xm10 and xm11
     - 32.0 uV
     - 17%
   * - Output sinks xm12 to xm15
     - 17.4 and 13.5 uV
     - 8%
   * - Miller resistors xr3 and xr4
     - 17.4 uV
     - 5%
   * - MDAC and back-end switches
     - 15.2 uV at most
     - 13%

The loads contribute more than the pair because they run at about the same
gm/ID (15 against 14.2) for lower headroom. The output devices and sinks add
about kT/CL at the output, which the stage gain divides only by 4, and the
switches add their resistance noise, so about 43% of the noise power does not
scale with the first stage. Three changes to cells/ota.spice were simulated
with `signoff sim signoff/bidfront.toml ota` at tt and ss_hot (schematic) and
put back afterwards. Their figures are given in the following table, against
the locked rows of 60 dB of DC gain, 55 degrees of phase margin and 45
degrees of common-mode phase margin, and the plan's 1.5 mW for the OTA and
CMFB.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Figure
     - Cell as drawn
     - Narrow loads
     - First stage x2
     - First stage x2.3, Cc x3.9
   * - Noise, tt and ss_hot
     - 111.27 and 123.64 uV
     - 107.97 and 118.72 uV
     - 98.95 and 109.38 uV
     - 88.06 and 97.58 uV
   * - Unity-gain bandwidth, tt
     - 255.25 MHz
     - 230.30 MHz
     - 335.70 MHz
     - 333.15 MHz
   * - Loop crossover at the stage's feedback, tt
     - 67.8 MHz
     - 67.0 MHz
     - 67.3 MHz
     - 40.8 MHz
   * - DC gain, tt and ss_hot
     - 68.54 and 63.25 dB
     - 63.35 and 50.49 dB
     - 69.20 and 63.68 dB
     - 70.27 and 64.96 dB
   * - Phase margin, tt and ss_hot
     - 80.69 and 81.34 deg
     - 76.07 and 78.75 deg
     - 87.10 and 86.86 deg
     - 95.42 and 94.34 deg
   * - Common-mode phase margin, tt and ss_hot
     - 109.10 and 109.94 deg
     - 112.19 and 113.17 deg
     - 107.09 and 107.94 deg
     - 115.05 and 114.28 deg
   * - OTA and CMFB power, tt
     - 0.984 mW
     - 0.999 mW
     - 1.282 mW
     - 1.384 mW

Each attempt is recorded below with the reason it did not close the row.

- Narrow loads. The loads xm8 and xm9 and the PMOS cascodes went from 70 to
  24 um (5.2 instead of 2 uA/um), the output devices from 140 to 48 um to
  keep their mirror ratio, and the bias device xm7 of the PMOS cascode from
  5 to 1.9 um to keep its density. The load share fell only from 46.1 to
  40.4 uV each, as the loads stay near weak inversion at 0.26 um, and the
  total to 107.97 uV at tt. The higher load VSG squeezes the cascodes, and
  the DC gain fell to 50.49 dB at ss_hot, under the locked 60 dB.
- First stage x2. Tail, pair and cascodes at twice their width and current
  (56 bias units, 498 uA), the loads and PMOS cascodes at 140 um for the same density, and the
  Miller capacitors from 0.75 to 1.5 pF (31.5 um square), which keeps the
  loop crossover at 67.3 MHz. Every row holds, but the noise reads 98.95 uV
  at tt, 9 uV over the budget, because the first stage's noise power falls
  only by a third and the rest does not move. Scaled the same way at the
  same crossover, an estimate from these two runs puts 90 uV at about
  0.9 mA in the tail and 1.7 mW for the OTA and CMFB, over the plan's
  1.5 mW.
- First stage x2.3 and Cc x3.9. Tail at 64 bias units (570 uA), pair and
  cascodes at 56 um, loads and PMOS cascodes at 160 um, Miller capacitors of 2.9 pF (44 um
  square, 3,872 um2 for the pair), and the output sinks at 1 um length and
  twice the width, which lowers their gm. The noise reads 88.06 uV at tt and
  every ota row holds, so the row closes on the ota bench alone. The loop
  crossover falls from 67.8 to 40.8 MHz, the common-mode loop's from 25.3 to
  3.8 MHz, and the unity-gain figure stays up only through the Miller zero.
  The settling bench on the extracted sampler, run with this cell, reads
  0.0016 mV at tt and 0.219 mV at ss_hot, against 0.0061 mV at ss_hot with
  the cell as drawn and the locked 0.5 mV, and the recovery bench reads 1
  cycle at tt. The change is not in the cell, because the settling bench at
  ss_cold and ff_cold, the recovery and startup benches at the other
  corners for the slower common-mode loop, and the sine bench for power
  were not run with it.

1.6 Model bench
---------------

The model bench (`python3 -m bidfront.model`) takes the stage model's
parameters from five decks at the run's corner and mismatch sample, all of
which include the run's netlist, so the sampler is its extraction. The ota
bench's own deck gives the DC gain, the loop crossover (tau is 1/(2 pi
fcross)) and the .noise estimate. The same amplify network, with the DC paths
of its summing nodes moved so that the closed loop pulls the output across
+-0.5 V, gives the input error against the output, to which the gain and
cubic are fitted. An .ac deck of the sampler held in amplify, with the OTA on
its top plates, gives c1 to c4 and cp, and the MDAC capacitors must agree
within 2% with the netlist's cap_cmim devices and wiring at the cap corner.
A deck of the six comparators, each with its own input through 200 ohm, its
own Cin and Cth and a six-step search, gives the latch and local offsets, and
the field deck of the drawn sampler gives the trip shifts, the MDAC offset
and the two path delays. Icarus then runs the model, the back end and the
calibration engine through the calibration and a 4,096-point -1 dBFS record
at fin = 2007/4096 fs, whose SNDR is printed with the parameters. Noise is
the .noise estimate combined with the sampled 2kT/C and says so.

The failures met while the bench was built are given in the following table.
The runs were single model runs of `signoff sim` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - The capacitance deck, with the OTA open loop on the top plates, found no
       operating point at reltol 3e-4 and fell back to the transient operating
       point, three times slower.
     - The deck runs at reltol 1e-3, at which the capacitances read the same
       to six digits.
   * - The comparator deck cost 28 to 34 CPU-s in seven cycles, one of them a
       warm-up, because its operating point is taken in track, where the boost
       plates of the top-plate bootstraps sit at the level of their gate nets,
       0.65 V under what a hold phase leaves. The first sample then read up
       to 0.36 mV off the later ones at a top plate (tt, seed 1).
     - The boost plates start at VCMI plus 0.91 VDD, which cuts the first
       sample's error to 35 uV, and the first cycle decides. Six cycles give
       the same trips as seven within 4 uV at tt and ss_cold.
   * - The correction adder rounds the back-end code plus the weights below
       the count of ones, which carry 6 fractional bits, to a 10-bit code, so
       each of the seven segments carries a constant error of up to half an
       LSB, as large as the quantization itself. The SNDR read 56.68 dB at
       ff_cold with seed 1 against 59.74 dB with the fractions kept, and 58.10
       to 58.95 dB against 59.57 to 59.81 dB in the other runs in which the
       back end did not clip.
     - The engine's corrected code keeps the 6 fractional bits (a 16-bit
       code, 10 integer bits), so no rounding follows the correction. The
       model at tt then read 59.60 and 59.71 dB.
   * - At ss_cold the field deck read an MDAC offset of 27.8 and 23.7 mV and
       an MDAC delay of 2.69 and 2.39 ns (seeds 1 and 2), against 0.7 mV and
       0.35 ns at tt, and the six trips up to 32 mV off. Its first cycle, held
       at -312.5 mV, is the first after the operating point, and its MDAC
       plates read 43 mV from where they settle. With seed 1 the back end
       clipped at +127 and the SNDR read 53.63 dB. Run once by hand with one
       warm-up cycle added, the same deck gave 0.97 mV, 0.73 ns and shifts
       within 3.6 mV.
     - The field deck now runs the whole stage at code 3 from the designed
       initial state with uic, warms it up for one cycle, and reads two held
       levels of +-100 mV and the ramp after it. A start from the operating
       point without the warm-up cycle stopped with a time step too small at
       tt with mismatch and was given up.

The parameters of each run are written to bidfront.params in its run folder.
The figures of the runs above, two mismatch samples at each corner, are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (V/V)
     - tau (ns)
     - Noise estimate (uV rms)
     - Largest offset (mV)
     - SNDR (dB)
     - Unrounded (dB)
     - CPU (s)
   * - tt
     - 2635, 2620
     - 2.22, 2.25
     - 162
     - 17.0, 14.9
     - 58.95, 58.48
     - 59.73, 59.59
     - 66.0, 64.8
   * - ss_hot
     - 1330, 1316
     - 2.93, 2.97
     - 175, 174
     - 23.0, 19.0
     - 58.10, 58.10
     - 59.62, 59.57
     - 49.4, 49.6
   * - ss_cold
     - 2237, 2165
     - 2.29, 2.31
     - 156, 154
     - 21.0, 21.0
     - 53.63, 58.35
     - 53.84, 59.81
     - 51.4, 56.4
   * - ff_cold
     - 3634, 3629
     - 1.77, 1.79
     - 155
     - 16.9, 14.9
     - 56.68, 58.59
     - 59.74, 59.72
     - 58.4, 54.7

The CPU time of a run is split about evenly between the comparator deck (22
to 34 s) and the field deck (20 to 31 s), with 3 to 5 s for the OTA and
capacitance decks and Icarus. It follows the machine's load, and these runs
shared the machine with other simulations, two or three model runs at a time.

Those runs were made with the first field deck and with the rounding
correction adder. In the clean-clone check of 270563e, with the whole-stage
field deck and the fractional bits kept, the model read 59.40 (ss_hot seed 1)
to 59.89 dB (ss_cold seed 2), every run over the 57 dB row, and a run took
64 to 98 s. In the clean-clone check of b8b61f7, with the offset of
Section 1.7 corrected, it read 59.54 (ss_hot seed 2) to 59.89 dB (ff_cold seed 1),
and a run took 58.0 to 63.7 s.

1.7 Field deck and agreement bench
----------------------------------

The field deck (benches/model_field.sp, read by bidfront/field.py) runs the
whole stage at forced code 3: one warm-up cycle and one cycle at -100 mV
from the designed initial state with uic, one at +100 mV, and one in which
the input ramps at 13.7 mV/ns through 0 V at the nominal sampling instant.
Each comparator's top-plate difference 50 ps before PHIC and the residue at
the PHI2E fall are straight lines in the held input, so the plate lines give
each comparator's trip as drawn, the residue line gives the MDAC offset, and
the ramp cycle read back through the same lines gives the delay of each path
after the PHI1E fall. The agreement bench (bidfront/agreement.py) runs the
stage at 28 forced-code points, four across each code's segment and its
redundancy, after four warm-up cycles, and the model at the same codes and
inputs with parameters from the model's block runs in the same folder. The
failures met on the way are given in the following table. The runs were
single runs of `signoff sim` at tt or hand runs of the decks that it wrote.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - The first field deck held the sampler, the six comparators, the
       decoder and the MDAC switches with the OTA outputs tied to VCM. It read
       an MDAC offset of 0.885 mV referred to the input at tt, while the
       stage's own residue at code 3 crossed zero at 1.57 mV, because the
       OTA and its resets add their own charge.
     - The field deck runs the whole stage and reads the residue itself.
   * - The transistor residue held by the bench's back end rose 0.8% faster
       with the input than RESP - RESN at the PHI2E fall (4.029 against 3.997
       in code 3), from the charge that the back end's own sampling switches
       inject.
     - The agreement bench reads RESP - RESN at the PHI2E fall, the stage's
       output. The sine and ramp benches decode through the same back end
       with weights measured through it, so the scale cancels there.
   * - A field deck started from the operating point, without a warm-up
       cycle, stopped with a time step too small at tt with both mismatch
       samples, where it had run at tt nominal and at ss_cold by hand.
     - The deck starts from the designed initial state with uic and one
       warm-up cycle. Its first cycle after uic read the residue 8 mV off.
   * - The agreement bench at tt read 1.946 mV rms against the 1.5 mV row.
       The transistors minus the model fell from -0.84 mV at code 0 to
       -2.73 mV at code 6 and read -1.72 mV on average in code 3, where the
       field deck's own residue line and the transistor points agree within
       0.04 mV. The field deck's zero at code 3 already holds the DAC term
       (c1 - c3) Vr / c4, 1.76 mV at the output with c1 and c3 0.53 fF
       apart on the extraction, and the model's charge added it a second
       time on top of the offset.
     - The model's offset is the field deck's zero plus (c1 - c3) Vr / csum
       (bidfront.model.mdac_offset, with tests), so the model's residue is
       zero at the same input in code 3. The same agreement run then read
       0.885 mV rms and 1.63 mV at worst (signoff sim at tt).

A fit of both curves of that run with one gain and one offset a code shows
what remains. The transistor steps are 498.99 mV for capacitor 1 and 500.76
to 500.78 mV for capacitors 2 and 3, the model's 498.23 and 499.99 mV, so the
capacitor ratios agree and every step is 0.153% larger in the transistors.
The gain inside a segment is 3.99736 against 3.99460, 0.069% larger. The
summing-node difference saved at the PHI2E fall in a rerun of the same deck
rises by 0.34 mV a volt of output in a straight-line fit, against the gain
curve's 0.37 mV a volt (2,684 V/V), and falls by 0.41 mV a volt of input at
a fixed output, an input-dependent term that the model does not hold. The remaining 0.885 mV rms is that slope in
code, about 0.42 mV a step.

The planted circuit fault on the model wires the hold switches of the
positive Cth bottom plate (xm31 and xm32 of the comparator) to REFA, as the
track switches above them are, so that plate never crosses and every
comparator trips near half its threshold. The comparator is not drawn, so
the fault reaches every deck that the model's block runs simulate.

1.8 Run time of the model bench
-------------------------------

A model run took 64 to 98 s in the clean-clone check of 270563e and 58.0 to
63.7 s in that of b8b61f7, five of its eight runs over the plan's one minute,
each sharing the machine with the stage benches.
Run alone at tt, the OTA and capacitance decks take 4 s, the comparator deck
20 s for its six cycles and the field deck 35 to 39 s for its four, and
Icarus under 1 s. ngspice's own account of the field deck (rusage) gives
34.2 s of its 38.9 s to loading the device equations, over 2,606 time points
and 9,464 Newton iterations, so its cost is the number of devices times the
iterations, about 600 PSP transistors of the whole stage (222 in the six
comparators, 170 in the decoder, 86 in the sampler, 56 in the clock
generator). The attempts are given in the following table. Each was a hand
run of the field deck that signoff wrote at tt, three runs at a time on the
eight cores, against 35.1 s for the deck as it stands.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Attempt
     - Result
   * - The warm-up cycle replaced by a first hold phase of 40 ns and of 25 ns
       before the first held level, 17 and 21% fewer simulated nanoseconds.
     - 33.1 and 31.5 s. The first held residue read -0.39413 and -0.39441 V
       against -0.39350 V after the warm-up cycle, 0.63 and 0.91 mV off,
       because the bias and the bootstraps are still settling from the
       initial state. Not taken.
   * - KLU in place of the Sparse solver, at the same gear integration and
       reltol 3e-4.
     - 37.0 s with the same readings to six digits, since the matrix
       factor and solve take under 4 s of the run. Not taken.
   * - Parts of the stage removed in turn to find where the time goes: the
       six comparators' PHIC tied low, so no latch decides, and the OTA and
       CMFB replaced by 10 kohm loads.
     - 46.2 s with the latches still against 46.0 s for the deck as it
       stands, both beside two model runs, and 35.1 s without the OTA. No
       one block carries the cost. Not taken.

A field deck without the decoder's latches, steps and multiplexer (about 86
of its transistors, the DAC drives kept) would save about 14%, and a
five-step search in the comparator deck, with the trips to 2 mV, about 3 s.
Both together leave a run near 50 s alone, which in a loaded check reaches
about the 64 s of today, so the row stays on the pending list with these
records. The check's whole cost stays inside its 300 CPU-minutes.

1.9 Redrawn sampler
-------------------

The periphery of the sampler was redrawn so that the N half is the mirror of
the P half, and the capacitor field with its common-centroid groups and its
tier shields was kept as it was. The bootstrap column holds the P bootstraps
above a horizontal axis, the top-plate bootstrap nearest to it and the SM and
SF bootstraps outward, and the N bootstraps are the same cells reflected
about that axis, so every port line of an N bootstrap runs where its P twin's
runs. Both bus groups hold the same order at a 0.8 um pitch. VDD and the
clocks lie nearest the bootstraps, and VCMI, INP, INN, gate_sfp, gate_sfn,
gate_smp, gate_smn, gate_tp and gate_tn follow, each between two VSS guards,
so no bootstrapped gate runs beside VDD, a clock or an input. The ties that
join the two groups lie on the axis between the top-plate bootstraps, each P
tie as far above the axis as its N twin is below it and phi1e_n on the axis
itself, so the P and N columns run equally long to their bootstraps. Where a
pair's row taps lie off the axis, the shorter bus column runs past its tie to
the length of its twin. In the MDAC switch row the tracks go down from the
switches as VCMI, VSS, INN, INP, VSS, TMN, VSS, TMP, VSS, BN4 to BN1, VSS,
BP4 to BP1 and VSS, so no input drop crosses a bottom-plate track and every
bottom-plate drop crosses both input tracks. The INN drops run on past their
track to the INP track without a via, so the input drops of both halves run
equally far beside the bottom-plate drops of their switches. In the band
between the flash tiers a VSS line runs over gate_tn and its mirror under
gate_tp along the whole field. The flash feed row and the field are
unchanged. The cell is 395.5 x 137.7 um against 380.3 x 146.4 um and carries
2,045 fF of wiring against 1,906 fF.

The P and N couplings of each matched pair before and after the redraw are
given in the following table. Each figure is the sum of the extracted
capacitors on the net, read by `python3 -m bidfront.coupling --pairs` from the
merged extraction (make extraction) of commit b8b61f7 before and of commit
5e7e04c after. The last column names the neighbour whose couplings to the P
net and to the mirrored N net differ most after the redraw.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 26

   * - Pair
     - Before, P (fF)
     - Before, N (fF)
     - After, P (fF)
     - After, N (fF)
     - Largest difference after, P against N (fF)
   * - INP, INN
     - 115.67
     - 113.03
     - 96.60
     - 98.45
     - INP to FINP against INN to FINN, 3.88 against 5.64
   * - gate_smp, gate_smn
     - 68.51
     - 67.70
     - 66.39
     - 66.32
     - gate_smp to gate_tp against gate_smn to gate_tn, 8.90 against 8.57
   * - gate_sfp, gate_sfn
     - 54.01
     - 55.02
     - 54.42
     - 54.61
     - to VSS, 27.33 against 27.89
   * - gate_tp, gate_tn
     - 96.69
     - 100.99
     - 116.87
     - 118.05
     - to VSS, 80.53 against 83.17
   * - FINP, FINN
     - 179.78
     - 164.56
     - 180.81
     - 164.62
     - to VSS, 118.69 against 97.08
   * - TMP, TMN
     - 45.68
     - 45.97
     - 46.19
     - 46.38
     - TMP to BN1 against TMN to BP1, 0.57 against 1.64
   * - BP1 to BP4, BN1 to BN4
     - 30.30 to 37.20
     - 28.35 to 34.67
     - 25.00 to 33.44
     - 25.40 to 32.79
     - BP2 to BP3 against BN2 to BN3, 9.38 against 7.38
   * - TP1 to TP6, TN1 to TN6
     - 25.53 to 32.66
     - 26.06 to 32.99
     - 25.54 to 32.69
     - 26.06 to 32.99
     - TPk to FINP against TNk to FINN, 5.36 to 5.38 against 5.71
   * - HP1 to HP6, HN1 to HN6
     - 6.08 to 15.11
     - 6.14 to 11.87
     - 8.15 to 15.11
     - 6.14 to 11.87
     - HP5 to VSS against HN5 to VSS, 9.34 against 4.13

The couplings that the review of the second landing named (bidfront design
review of the architecture plan, Section 5, D8 and D9) are given in the
following table from the same two extractions. The VDD and clock couplings
that remain on the gate nets lie inside the bootstrap cells, which are the
same for both halves.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Coupling
     - Before, P (fF)
     - Before, N (fF)
     - After, P (fF)
     - After, N (fF)
   * - VDD to gate_smp, gate_smn
     - 16.72
     - 6.19
     - 6.14
     - 6.12
   * - VDD to gate_tp, gate_tn
     - 7.46
     - 12.97
     - 7.14
     - 6.90
   * - VDD to gate_sfp, gate_sfn
     - 7.45
     - 6.43
     - 6.27
     - 6.25
   * - INP to gate_smp, INN to gate_smn
     - 1.06
     - 11.38
     - 1.18
     - 1.23
   * - PHI1 to gate_sfp, gate_sfn
     - 7.73
     - 4.24
     - 4.16
     - 4.16
   * - PHI1E to gate_sfp, gate_sfn
     - 1.78
     - 0.08
     - 0.02
     - 0.04
   * - phi1e_n to INP, INN
     - 5.50
     - 0.10
     - 0.02
     - 0.00
   * - INP to BP1 to BP4, INN to BN1 to BN4
     - 38.19
     - 26.85
     - 12.02
     - 12.02
   * - INP to BN1 to BN4, INN to BP1 to BP4
     - 1.07
     - 4.25
     - 0.34
     - 0.19

The flash field's own couplings did not move. `python3 -m bidfront.coupling`
prints the same couplings between comparators on both extractions, with
worst_drive_ff 0.002, worst_plate_ff 0.048 and plate_imbalance_ff 0.571, and
FINP grows from 179.78 to 180.81 fF.

The figures of the benches on the two extractions are given in the following
table. Every figure comes from the merged extraction at tt unless the row names
another corner. The before column of the slope and settling rows comes from
commit b8b61f7, rerun with `signoff sim crossings/bidfront.toml slope --corner
tt` and `signoff sim signoff/bidfront.toml settling --corner tt`. The before
psrr figures at tt and ff_cold come from the clean-clone check of commit
270563e, and those at ss_hot and ss_cold from reruns of the psrr bench on the
extraction of commit b8b61f7. The before comparator figures come from the
shielded drawing of Section 1.1. The after column
is commit 5e7e04c, with `make slope`, `signoff sim signoff/bidfront.toml psrr
--corner CORNER`, `signoff sim signoff/bidfront.toml comparator --corner tt
--samples 0` and `signoff sim signoff/bidfront.toml settling --corner tt`, each
bench run with `-j 1`. The schematic column of psrr is the schematic sampler
with its estimated loads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, extracted
     - Schematic
     - Before
     - After
   * - make slope, residue error at PHI2E (mV)
     -
     - 0.189
     - 0.028
   * - make slope, left in the next cycle (mV)
     -
     - 0.085
     - 0.058
   * - psrr at tt, seeds 1 and 2 (dB)
     - 62.4, 65.9
     - 54.2, 52.7
     - 63.7, 70.8
   * - psrr at ff_cold, seeds 1 and 2 (dB)
     - 62.7, 66.2
     - 52.8, 51.8
     - 64.8, 67.3
   * - psrr at ss_hot, seeds 1 and 2 (dB)
     - 62.4, 67.6
     - 56.8, 53.9
     - 60.0, 74.8
   * - psrr at ss_cold, seeds 1 and 2 (dB)
     - 51.8, 56.6
     - 62.6, 60.5
     - 51.8, 54.2
   * - comparator offsets 1 to 6, nominal (mV)
     -
     - -0.94, -1.00, -0.95, +0.98, +1.00, -1.00
     - -0.97, -1.00, -0.96, -0.98, +1.00, -1.00
   * - flash_plate_settling, nominal (mV)
     -
     - 0.0052
     - 0.0043
   * - settling_error (mV)
     -
     - 0.021
     - 0.022
   * - phi2e_lead (ns)
     -
     - 0.495
     - 0.495

The slope error falls under the plan's 0.05 mV, and the psrr at tt, ss_hot
and ff_cold clears the schematic's figures less 3 dB in both seeds (59.4 and
62.9 dB at tt). At ss_cold the redrawn sampler reads what the schematic reads,
within 2.4 dB, and misses the 55 dB stretch in both seeds, as the table of
failures below gives. The comparator bench finds each trip to within 1 mV, so
the fourth offset's change of sign lies inside its step.

The drawn sampler's own configuration, `signoff run signoff/sampler.toml` on
commit 5e7e04c, passed drc, lvs, pex and the planted fault, which LVS still
catches (xsfp drawn at W = 2.1 um against 2.4 um). The kit's KLayout DRC deck,
run by hand on one thread with its main table (density rules left to chip
level), reports no violation. The overstress bench of that run reads 171.2 mV
(tt), 172.3 mV (ss_hot), 208.6 mV (ss_cold) and 182.5 mV (ff_cold) over the
supply, against 188.8, 174.7, 207.7 and 195.9 mV before, and the largest
voltage on any device is 1.371, 1.252, 1.289 and 1.502 V. sampler_overstress
stays missed and on the pending list, and sampler_kit_rating is met.

The failures met while the sampler was redrawn are given in the following
table. Each figure comes from an extraction of that drawing read by
`python3 -m bidfront.coupling --pairs`, or from the bench named.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Failure and cause
     - Fix
   * - With the bus guards and the reflected bootstraps in place but the ties
       still above the cell, gate_sfp and gate_sfn carried 57.8 and 74.4 fF,
       gate_tp and gate_tn 113.1 and 135.4 fF, and INP and INN 98.6 and
       109.7 fF. Each N column ran from the lower half of the bootstrap column
       to the top of the cell, past the whole P half, while its P twin started
       in the upper half. make slope at tt already read 0.041 mV on this
       drawing.
     - The ties moved onto the axis between the top-plate bootstraps, each P
       tie mirrored by its N twin, with the shorter bus column of a pair run
       on to the length of its twin. The gate pairs then agree within 0.2 fF
       in total, apart from gate_tp and gate_tn.
   * - The VSS line over gate_tn, which parts it from the upper tier's FINP
       and HP tracks (2.1 fF to FINP and 3.4 fF to HP4 to HP6 before), added
       about 20 fF along the band, so gate_tp carried 97.0 fF against 118.0 fF
       on gate_tn.
     - Its mirror under gate_tp, which leaves 117.0 against 118.2 fF. The
       two top-plate gate nets now carry about 20 and 17 fF more than before.
   * - With a VSS line between the input tracks, INP coupled 14.29 fF to BP1
       to BP4 against 9.75 fF from INN to BN1 to BN4 (commit 09654c2). Within
       each SM switch the input drops run beside the bottom-plate drops down
       to their track, and the INP track lay two pitches farther from the
       switches than the INN track. make slope at tt read 0.042 mV.
     - The VSS line between the input tracks went out, and the INN drops run
       on to the INP track without a via. Both inputs then couple 12.02 fF
       to their plates, and make slope at tt reads 0.028 mV (commit
       5e7e04c).
   * - The VSS line over gate_tn lies 0.65 um from the upper tier's HP tracks,
       so HP4 to HP6 carry 10.3 to 14.0 fF in all against 6.3 to 11.5 fF on
       HN4 to HN6, where the totals agreed within 0.3 fF before. HP1 to HP3
       already carried 2.0 to 3.2 fF more than HN1 to HN3 through the lower
       tier's shield.
     - None. The drive plates are held by their reference switches when the
       top plates float, and the nominal trips and plate settling stayed
       within the bench's step.
   * - The psrr at ss_cold reads 51.8 and 54.2 dB in seeds 1 and 2, under the
       55 dB stretch, against 62.6 and 60.5 dB on the extraction of commit
       b8b61f7. The schematic reads 51.8 and 56.6 dB there,
       so the mirrored drawing reads the schematic's own figure at ss_cold,
       and the higher figures before came with the unequal couplings of that
       drawing. The cause inside the schematic has not been separated.
     - None. The locked 46 dB row holds with 5.8 dB to spare, and the
       stretch, which gates nothing, is missed at ss_cold alone.

1.10 Gate-net skew and matched time constants
---------------------------------------------

The joined extraction that every bench simulates holds capacitance only, so
the wire resistance of the top-plate gate nets gate_tp and gate_tn, which open
the top plates of both networks at the PHI1E fall, is in no bench. Three
records made outside the check stand in for it. The first is the resistor
tree of each gate net from the drawn lines, the second one sine run at tt on
Magic's RC extraction of the same drawing, and the third the on-resistance of
the sampling and top-plate switches in track, with the time constants of the
MDAC and flash paths that follow from it.

The resistor tree is built by layout/trunks.py, which draws the sampler
through layout/sampler.py and reads the Metal3 and Metal4 lines of each gate
net and the Via2 and Via3 cuts of its top cell. Each line becomes a chain of
resistors of its length over its width times the sheet resistance of its
metal, and each Via3 between a Metal3 and a Metal4 line of the net becomes
one cut. Each switch gate hangs from its Metal3 track through its Via2, its
Metal2 drop, its Via1 and its single poly contact, and is named by the plate
net of its channel drops, so that gate_tp reaches xtmp and xtp1 to xtp6, and
gate_tn reaches xtmn and xtn1 to xtn6. The tree starts where the net's Metal3
line enters its top-plate bootstrap. The sheet and cut values are read from
the kit's Magic extraction file, 88 mOhm/sq on Metal2 to Metal4 at its
typical corner and 103 mOhm/sq at its high corner, which are the two ends of
the 88 to 103 mOhm/sq that the SG13G2 Process Specification, Section 2.13,
gives for the thin metals, with 9 and 20 ohm a Via1 to Via3 cut and 15 and
20 ohm a poly contact. The net's wiring capacitance from the joined
extraction is spread over its lines by metal area, and the delay at each
gate is the Elmore delay of the whole network with the bootstrap output held,
taken from the transfer resistances of its conductance matrix. The tool runs
unchanged on a redrawn sampler, as long as the gate nets keep their names
and their switches keep their plate nets.

The resistance and delay from the bootstrap output to each gate, printed by
`python3 layout/trunks.py --rc build/extracted/rc/sampler.spice` at commit
8445214 (drawing of b8b61f7, wiring capacitance from the joined extraction),
are given in the following table. Its last column is the resistance of
Magic's RC extraction of the same drawing from the drain of the bootstrap's
gate driver to the same gate, at Magic's typical values.

.. list-table::
   :header-rows: 1
   :widths: 12 12 15 15 15 15 16

   * - Net
     - Switch
     - Typical (ohm)
     - High (ohm)
     - Elmore, typical (ps)
     - Elmore, high (ps)
     - RC extraction (ohm)
   * - gate_tp
     - xtmp
     - 131.4
     - 213.0
     - 6.16
     - 9.60
     - 157.4
   * - gate_tp
     - xtp1
     - 148.6
     - 233.1
     - 8.33
     - 12.61
     - 174.6
   * - gate_tp
     - xtp2
     - 167.0
     - 254.7
     - 8.79
     - 13.15
     - 193.0
   * - gate_tp
     - xtp3
     - 184.1
     - 274.7
     - 8.94
     - 13.33
     - 210.1
   * - gate_tp
     - xtp4
     - 146.9
     - 231.1
     - 8.27
     - 12.54
     - 172.9
   * - gate_tp
     - xtp5
     - 163.9
     - 251.1
     - 8.74
     - 13.09
     - 190.0
   * - gate_tp
     - xtp6
     - 182.4
     - 272.7
     - 8.94
     - 13.32
     - 208.4
   * - gate_tn
     - xtmn
     - 130.4
     - 211.8
     - 6.00
     - 9.62
     - 156.4
   * - gate_tn
     - xtn1
     - 143.1
     - 226.8
     - 8.43
     - 12.99
     - 169.2
   * - gate_tn
     - xtn2
     - 161.6
     - 248.3
     - 8.93
     - 13.58
     - 187.6
   * - gate_tn
     - xtn3
     - 178.6
     - 268.3
     - 9.09
     - 13.77
     - 204.7
   * - gate_tn
     - xtn4
     - 141.4
     - 224.8
     - 8.36
     - 12.91
     - 167.5
   * - gate_tn
     - xtn5
     - 158.5
     - 244.8
     - 8.88
     - 13.51
     - 184.6
   * - gate_tn
     - xtn6
     - 176.9
     - 266.3
     - 9.09
     - 13.77
     - 203.0

The MDAC switch is the nearest gate of each net, and the flash switches at
the far end of each tier (xtp3 and xtp6, xtn3 and xtn6) are the farthest.
The latest flash switch lags the MDAC switch by 2.78 ps on gate_tp and by
3.10 ps on gate_tn at the typical values, and by 3.73 and 4.15 ps at the high
values, with 96.7 and 101.0 fF of wiring on the two nets, against the plan's
skew budget of 50 ps. At the tone's 13.7 mV/ns, 4.15 ps is 0.057 mV of
aperture. The resistances lie above the 90 to 125 ohm of the earlier
estimate, which counted the metal squares of the trunk alone, because every
path also holds four Via3 cuts and the gate's contact stack, about 69 ohm at the
typical values and 140 ohm at the high ones. Those cuts are common to every
branch, so the skew stays under a tenth of its budget. The RC extraction reads
26.0 to 26.1 ohm more than the tree on every branch, so the differences
between branches agree within 0.1 ohm. The 26 ohm is the bootstrap's own
wiring from its driver to the port line, which delays every switch alike, by
about 2.5 ps with 97 fF, and adds no skew. The wiring capacitance holds no
gate capacitance of the switches themselves. The MDAC switch carries 15
fingers behind its own contact stack and each flash switch one, so the gate
loads delay the MDAC branch more than the flash branches, which shortens the
skew, and the figures above err high.

The RC extraction was made with the cell key parasitics = "rc" in
crossings/rc.toml (`signoff extract -D netlist= --to build/extracted/rc
crossings/rc.toml sampler`). It holds 2,756 resistors and leaves every finger
of a switch on wiring nodes of its own, so layout/merge.py, which joins the
fingers that share all their nets, joins none of the 178 fingers and keeps
the 298 dummy plates, whose two terminals now lie on different pieces of
VSS. The sine run therefore simulates the RC extraction as Magic writes it.
With uic, the initial state reaches only the first piece of each net, so
the other pieces start at 0 V and join it within the first nanoseconds,
long before the warm-up cycles end. The figures of the sine bench at tt on
both extractions are given in the following table. The capacitance-only run
is `signoff sim signoff/bidfront.toml sine --corner tt` at commit b8b61f7, and
the RC run is `signoff sim crossings/rc.toml sine --corner tt` at commit
943e3d4, whose stage and drawing are those of b8b61f7. Both ran at the same
time, one core each.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Capacitance only
     - RC extraction
     - Difference
   * - aperture_mv (aperture_mismatch)
     - 1.808 mV
     - 1.863 mV
     - +0.055 mV
   * - aperture1_mv to aperture6_mv
     - -1.405 to -1.808 mV
     - -1.415 to -1.863 mV
     - -0.010 to -0.055 mV
   * - sndr_db (conversion_typical)
     - 62.16 dB
     - 61.28 dB
     - -0.88 dB
   * - settle_mv, forced-code repeat
     - 0.059 mV
     - 0.098 mV
     - +0.039 mV
   * - power_mw
     - 1.176 mW
     - 1.173 mW
     - -0.003 mW
   * - run time, one core
     - 17 minutes
     - 48 minutes
     - 2.8 times

The RC figures of aperture come from the sine post of commit baf5b0e rerun
by hand on the RC run's own record (`SIGNOFF_DIR=build/signoff/rc.sim.sine/spec/sine/tt
python3 -m bidfront.bench sine`). The post of that run had rebuilt both
samples with top-plate charge shares read from the plates' first pieces
alone, 1.083 on TMP and 1.39 to 1.64 on the flash plates against 1.151 and
1.78 to 2.16, and printed 1.128 mV. The post now counts every piece NET__* as
the net, which leaves the capacitance-only figures unchanged, and reads the
same shares on both extractions to five digits. With the wire resistance in,
the aperture grows by 0.055 mV, which is the skew of the gate nets above
(3 to 4 ps at 13.7 mV/ns), and every row stays met. SNDR falls by 0.88 dB
to 61.28 dB, above the 57 dB row, and the forced-code repeat grows from
0.059 to 0.098 mV, inside the bench's 0.1 mV. The RC extraction puts wire
resistance on every net of the sampler, the input trunks, bottom plates,
flash buses and drive plates as well as the gate nets, and this single run
does not separate which of them costs the SNDR. The 0.098 mV repeat leaves
the forced-code check 2.4 uV of margin on the RC extraction at tt.

The on-resistance of the switches in track comes from the track deck
(crossings/track.sp), which drives the joined extraction with the clock
generator and bias from their schematics, as the overstress bench does, and
holds both inputs at VCM through the 200 ohm driver. In the track phase of
its third cycle every switch takes 10 uA on its plate side, into the P side
and out of the N side, in a first run and the opposite current in a second,
and a switch's resistance is the difference of its drops over 20 uA, so the
square term of the channel and the drift of VCMI in track cancel. Its post,
bidfront/track.py, combines the resistances with the capacitances of the
same netlist. The MIMs are taken at the area capacitance of the run's
passive corner from the kit's corner file, which makes CSM 600.4 fF and CSF
240.5 fF a side at tt and 659.8 and 262.6 fF at ss_cold with the wcs
passives. The design form of each time constant keeps the MIMs alone,
RS CS + Rtop Cbranch, which is (RS + Rtop) CSM for the MDAC and
(RS + Rtop / 6) CSF for the flash, since each flash top-plate switch carries
one group's Cin. The loaded form is the lag of the sampled charge behind a
ramp, RS (CS + Cbottom) + Rtop (Cbranch + Ctop), where Cbottom is the
extracted wiring of the bottom plates or the flash bus and Ctop the whole
capacitance on the top plate, Cth and its wiring included. The comparator
and OTA inputs, which sit on the top plates outside the sampler, and the
junctions of the switches are in neither form, and coupled nets count as
ground.

The resistances of `signoff sim crossings/sampler.toml track --corner tt`
and `--corner ss_cold` at commit fd35357, on the joined extraction, are given
in the following table. RS of the MDAC is the four SM quarters in parallel,
and the flash top-plate figure is the mean of the six switches, which lie
within 0.03% of each other.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner, side
     - SM quarter (ohm)
     - SM, RS (ohm)
     - SF, RS (ohm)
     - xtmp, xtmn (ohm)
     - flash top (ohm)
     - RSF / RSM
   * - tt, P
     - 1350.8
     - 337.7
     - 575.2
     - 79.2
     - 1190.4
     - 1.703
   * - tt, N
     - 1353.7
     - 338.4
     - 596.8
     - 81.1
     - 1218.5
     - 1.763
   * - ss_cold, P
     - 3134.6
     - 783.6
     - 1026.7
     - 146.2
     - 2221.7
     - 1.310
   * - ss_cold, N
     - 3140.7
     - 785.2
     - 1083.5
     - 151.8
     - 2311.3
     - 1.380

The time constants of both paths from the same runs are given in the
following table, with the worst of the six flash branches.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner, side
     - MDAC, design (ps)
     - Flash, design (ps)
     - MDAC, loaded (ps)
     - Flash, loaded (ps)
   * - tt, P
     - 250.3
     - 186.0
     - 300.7
     - 343.2
   * - tt, N
     - 251.9
     - 192.3
     - 298.8
     - 346.0
   * - ss_cold, P
     - 613.5
     - 366.9
     - 728.6
     - 654.3
   * - ss_cold, N
     - 618.2
     - 385.7
     - 725.3
     - 671.8

The drawn MIMs keep the design's ratio, CSM / CSF = 2.497 at tt and 2.512
at ss_cold, and the top-plate switches keep theirs, 15.0 at tt and 15.2 at
ss_cold. The sampling switches do not keep (W/L)SM / (W/L)SF = 2.5 in
resistance, because the SF boost capacitor went from 9.95 to 16 um to carry
the flash bus wiring (Section 1), which lifts the SF gate in track, so that
RSF / RSM reads 1.70 to 1.76 at tt and 1.31 to 1.38 at ss_cold. In the
design form the flash path is therefore 60 to 64 ps ahead of the MDAC path
at tt and 233 to 247 ps ahead at ss_cold. With the extracted loads the
flash bus wiring (180 fF on FINP) and the top-plate wiring take most of that
lead back, and the flash path lags by 42.5 to 47.2 ps at tt and leads by 53.5
to 74.3 ps at ss_cold. At 13.7 mV/ns these are 0.65 and 1.02 mV of aperture.
The extracted aperture (aperture_mismatch, 1.41 to 2.43 mV at the four
corners in the check named in the README, and 1.863 mV at tt on the RC
extraction) stays well inside the plan's 6 mV budget, so SF is not re-ratioed and
the sampler is unchanged.

On the redrawn sampler (Section 1.9, drawing of commit 5e7e04c, unchanged
in 399f305), `python3 layout/trunks.py` on its merged extraction reads 116.9
and 118.0 fF of wiring on gate_tp and gate_tn, 130.2 and 137.1 ohm to the
MDAC switches xtmp and xtmn and 129.3 to 166.7 ohm to the flash switches at
the typical sheet resistance. The farthest flash switch, xtp3 and xtn3, opens
3.10 and 2.93 ps after the MDAC switch (4.28 and 4.09 ps at the high sheet
resistance), against the plan's 50 ps budget, so no trunk is redrawn. The RC
sine run and the track deck above were made on the drawing of b8b61f7 and
have not been made again on the redrawn one.

1.11 Comparator offset budget
-----------------------------

The plan budgets 28 mV for comparator_offset, the mean plus three sigma of
the largest offset magnitude of the six comparators over 20 seeds at tt.
With the 2.08 um2 input pair the row read 31.0 mV on the shielded
extraction. A latch offset reaches the input multiplied by (Cin + Cth +
Cpar)/Cin, and Cpar holds the input pair's gate as well as the 25.5 to 33 fF
of drawn wiring, so a larger pair lowers the latch's own offset and raises
that factor at the same time.

The offset of the latch alone was split first. The offset staircase and the
decision-time run of the latch sweep (sizing/latch.py) were called by hand
on copies of the cell of commit b8b61f7 with one group of devices resized,
with 24 mismatch seeds at tt and the delay at 3.5 mV and ss_cold. These
figures are from the schematic of the comparator with ideal inputs, and
their sigma is that of the 24 trips in 0.5 mV steps. They are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Devices resized
     - Latch sigma (mV)
     - Correlation with the cell's trips
     - Delay at 3.5 mV, ss_cold (ps)
   * - None, the cell of b8b61f7
     - 4.37
     - 1.00
     - 629.4
   * - Cross-coupled NMOS xm3, xm4 at 3/0.2 um
     - 4.13
     - 0.99
     - 653.0
   * - Cross-coupled NMOS xm3, xm4 at 4.5/0.26 um in three fingers
     - 4.00
     - 0.96
     - 665.6
   * - Input pair at 12/0.26 um in six fingers, dummies at 6 um
     - 3.75
     - 0.98
     - 622.1
   * - Input pair at 16/0.26 um in eight fingers, dummies at 8 um
     - 3.30
     - 0.98
     - 608.3

The input pair therefore sets about three quarters of the latch's variance
and the cross-coupled NMOS most of the rest, so four times the NMOS area
takes 8% off the latch sigma and costs 36 ps. Doubling the pair takes 24%
off it and gains 21 ps, because the wider pair discharges the drains
faster. The sweep's own tables, made again on the changed cell (`python3 latch.py`
in sizing/ at commit 9ec3b5c, schematic), read a latch sigma of 1.75 against
2.39 mV over their 12 seeds for the 16 and 8 um pairs, and 608.3 against
629.4 ps at 3.5 mV and ss_cold. At tt the 16 um pair decides 12.6 ps later,
384.9 against 372.3 ps.

The bench's estimate of the devices on a flash top plate (bidfront.bench)
grows from 13 to 25 fF with the doubled pair, which raises the factor of the
outer comparators, with 12.5 fF of Cth and 33 fF of wiring, from about 2.46
to 2.76, 12% more. The doubled pair was therefore expected to bring the row
to about 31.0 x 0.755 x 1.12 = 26.3 mV. The attempt is given in the
following table. Its run carried the VCM switches at 1.5 times their width
as well (Section 1.4), which are in the cell from the same commit.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cause
     - Change
     - Result
   * - comparator_offset read 31.0 mV on the extraction, over the plan's
       28 mV, with three quarters of the latch's variance in the 2.08 um2
       input pair.
     - Input pair xm1, xm2 from 8/0.26 um in four fingers to 16/0.26 um in
       eight (4.16 um2 a device), neutralising dummies xm35, xm36 from 4 to
       8 um (commit 515719c).
     - Extracted, `signoff sim signoff/bidfront.toml comparator --corner tt
       --samples 20 -j 2` at commit 515719c. comparator_offset 25.50 mV, the
       largest offset magnitude 13.39 mV mean and 4.04 mV sigma over the 20
       seeds, flash_plate_settling 0.0040 mV on the nominal sample. Met.

The largest offset of a seed now lies between 6.9 and 19.0 mV, and the six
offsets of all 20 seeds between -19.0 and +17.0 mV. The nominal offsets read
+0.96, -1.00, -2.96, -0.98, -1.00 and -3.00 mV, and flash_plate_settling
0.0040 mV.

The two changes were separated by the same 20-seed command at tt run on the
cell of commit d2b68ba, which holds the VCM switches at 1.5 times their width
with the 2.08 um2 pair (extracted). comparator_offset read 30.52 mV, with
16.29 mV mean and 4.74 mV sigma of the largest offset, so the switches alone
take 0.5 mV off the 31.0 mV and the doubled pair the other 5.0 mV. The
nominal offsets of that run read -0.95, -1.00, -0.96, -0.98, -1.00 and -3.00
mV and flash_plate_settling 0.0041 mV, so the doubled pair moved the nominal
trips of comparators 1 and 3 by +1.9 and -2.0 mV, two of the bench's 1 mV
steps. Comparators 4 to 6 read about 2 mV lower than in the shielded run of
Section 1.1, which had the 1.04 um2 pair, and no run separates that shift
between the 2.08 um2 pair and the switches. The supply power of the six
comparators in the bench (power_uw, nominal, tt) read 5.42 uW with the
switches alone and 7.25 uW with the doubled pair.

The runs that the changed cell must keep are given in the following table.
Every figure is extracted, and the cell of each run is that of commit
515719c.

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - Run
     - Result
   * - `signoff sim signoff/bidfront.toml comparator --corner ss_cold
       --samples 2 -j 2` at commit 9ec3b5c, flash_plate_settling of the
       nominal sample, seed 1 and seed 2
     - 0.0256, 0.4345 and 0.0826 mV, against 0.5465, 0.056 and 4.398 mV
       before (Section 1.4). Met in all three.
   * - `signoff sim signoff/bidfront.toml comparator --corner ss_cold
       --samples 0` at commit 9ec3b5c, flash_plate_settling
     - 0.0256 mV. Met.
   * - `signoff sim signoff/bidfront.toml comparator --corner tt --samples
       0` at commit 9ec3b5c, flash_plate_settling
     - 0.0040 mV. Met.
   * - Latch delay at 3.5 mV and ss_cold, table latch_delay (schematic)
     - 608.3 ps against 629.4 ps for the cell of b8b61f7. Held.

The top plates of seed 1 at ss_cold read 7.922, 7.612 and 7.403 mV at 150,
100 and 50 ps before PHIC, so they still move by 0.2 mV in the last 50 ps,
which the extrapolation returns as 0.43 mV. The doubled pair's gate adds to
the load that each top plate settles through its switch, and seed 1 has lost
most of its margin for it. The comparator_offset figure of the same
ss_cold run, over its two seeds, read 22.7 mV. The changed pair and VCM switches have not been
run in the other benches, the sine and ramp benches and the psrr, settling,
recovery and startup benches at every corner, nor in the model and agreement
benches, whose comparator decks take the cell from the run's netlist.

1.12 SM boost ratio and distortion at the slow corners
------------------------------------------------------

The sine bench runs at every corner, but only its tt figure was a row, and
the corners were judged on the ramp, which is static, so a sampling delay
that follows the input could not move any judged figure. The psrr bench held
+0.1 V alone. Three project rows close both gaps: conversion_tone_corners
holds the decoded tone SNDR to 57 dB at every corner, and psrr_high_input
and psrr_low_input hold the PSRR with the input held at +0.45 V and -0.45 V
to 46 dB at every corner with both mismatch samples. The psrr bench records
+0.1 V, +0.45 V and -0.45 V over one ripple period each, the last two after
two cycles that absorb their step, in 38 cycles. Read over one period, the
+0.1 V records of the eight runs of the changed sampler lie within 0.7 dB of
their two-period figures, and within 2.6 dB at tt sample 2, where both of
its single periods agree with each other within 0.13 dB.

The sampler as it stood had SM boost capacitors of 240 fF against 67 fF of
extracted gate-net wiring and the gates of the four SM switches, so the
boosted VGS of SM fell as the input rose while the body effect raised the
threshold. The MDAC path's delay, read by the model's field deck at 0 V,
was 977 ps at ss_cold against 458 ps at tt, and it grew with the input, so
the MDAC's held charge carried the tone's third harmonic. The same weak VGS
follows VDD, so a held input near full scale was sampled with the ripple on
it. The new rows failed on that sampler, as the following table gives, and
pass after the fix.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at ss_cold
     - 240 fF SM, 390 fF SF
     - 600 fF SM, 870 fF SF
   * - decoded tone SNDR (conversion_tone_corners)
     - 52.99 dB, missed
     - 60.94 dB
   * - third harmonic of the MDAC's held charge
     - -54.0 dBc
     - -82.9 dBc
   * - psrr at +0.45 V, samples 1 and 2 (psrr_high_input)
     - 43.12 and 43.64 dB, missed
     - 53.34 and 52.58 dB
   * - psrr at -0.45 V, samples 1 and 2 (psrr_low_input)
     - 41.29 and 40.01 dB, missed
     - 57.65 and 53.89 dB
   * - psrr at +0.1 V, samples 1 and 2 (psrr)
     - 51.69 and 54.03 dB
     - 58.30 and 53.78 dB

The runs before the fix are `signoff sim signoff/bidfront.toml sine --corner
ss_cold` and `signoff sim signoff/bidfront.toml psrr --corner ss_cold
--samples 2` at commit 99b7d7d, and those after it the same commands on
the drawing of commit 597efdb. Both psrr runs recorded +0.1 V over two
periods and the other inputs over one. The held charge is the sine bench's own
(bottom plates less the plate share times the top plate, read 0.12 ns
before PHI1 falls), taken over the 100 tone cycles of the same record.

The SM boost capacitor is now 600 fF (20 by 20 um), which keeps the boosted
VGS near VDD over the swing, and the MDAC path's delay at 0 V falls to
313 ps at tt and 432 ps at ss_cold. The flash path did not follow, because
each FIN bus carries about 170 fF of wiring beside its 240 fF of Cin, which
the W/L ratio of 2.5 does not see, and its switch already had the stronger
drive. The SF boost capacitor was swept with the SM capacitor at 600 fF,
each drawing built by layout/sampler.py, extracted and run through the field
deck alone (a scratch configuration that includes signoff/bidfront.toml and
adds benches/model_field.sp as a bench) and through the overstress bench of
signoff/sampler.toml. The flash path's lag behind the MDAC path at 0 V and
the largest device voltage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - SF boost
     - lag tt
     - lag ss_hot
     - lag ss_cold
     - lag ff_cold
     - kit rating
     - over supply
   * - 390 fF, SM at 240 fF
     - 127 ps
     - 136 ps
     - 39 ps
     - 106 ps
     - 1.50 V
     - 209 mV
   * - 390 fF
     - 281 ps
     - 514 ps
     - 599 ps
     - 181 ps
     - 1.50 V
     - 217 mV
   * - 600 fF
     - 203 ps
     - 340 ps
     - 369 ps
     - 140 ps
     - 1.51 V
     - 261 mV
   * - 870 fF
     - 171 ps
     - 272 ps
     - 286 ps
     - 123 ps
     - 1.51 V
     - 312 mV
   * - 1.18 pF
     - 154 ps
     - 238 ps
     - 246 ps
     - 114 ps
     - not run
     - not run

The lag shrinks slowly above 870 fF, because the SF gate drive is already
near VDD and the rest of the lag is the bus load, so the SF boost
capacitor is 870 fF (24 by 24 um). Its lag of 286 ps at ss_cold is about
4 mV of aperture at the tone's 13.7 mV/ns, inside the plan's 6 mV, and the
sine bench reads 4.84 mV at ss_cold and 4.67 mV at ss_hot against the
12 mV row. The paths are therefore matched in aperture but no longer within
the plan's 20% in delay, and the rest of the lag could only be taken out by
a lighter FIN bus in the drawing. The worst device over the supply is the
protection device of the SF bootstraps at switch turn-off (xm52, gate_sfp to
its discharge node), 1.39 V on a 1.08 V supply at ss_cold, so the
sampler_overstress figure, already out of reach, grows, while every device
stays inside the kit's 1.65 V. The layout script draws the larger
capacitors in the same bootstrap column with the N half mirrored. DRC and
LVS are clean, and the difference between the P and N couplings of every
matched pair (`python3 -m bidfront.coupling --pairs`) is within 0.01 fF of
what it was before. The cell grows from 395.5 by 137.7 um to 396.5 by
168.5 um.

In the clean-clone check of ff3237f the tone reads 60.94 (ss_cold) to
61.26 dB (tt) on transistors, the held-charge third harmonic -82.9 (ss_cold)
to -99.9 dBc (ff_cold), the PSRR 51.4 to 64.4 dB at +0.45 V, 52.7 to
63.0 dB at -0.45 V and 53.7 to 68.7 dB at +0.1 V, the aperture 1.85 to
4.84 mV, and sndr_model 59.42 to 59.87 dB, whose records without noise lie
within 0.36 dB of the transistors' tone at every corner. The same check
took 327 CPU-minutes and 48 minutes on eight cores, over the 300 and 45 of
the plan until its cost work lands: the psrr bench's 38 cycles add about 17
CPU-minutes, and the sine, ramp, comparator and recovery runs take 4 to 20%
longer with the larger bootstraps.

With the larger bootstraps the nominal comparator run at ff_cold stopped
with a time step of 6e-21 s at a CLK fall, 2.35 us into the run, and did so
again at reltol 1e-4 and with chgtol 1e-15. A 10 aF capacitor on every node
of the comparator deck (cshunt 1e-17) carries it through, and so does a
1 ns maximum step at 7% more time. Both settings ran the 20 seeds at tt and
the nominal runs at ss_hot and ss_cold without a stop, with trips within
0.04 mV of each other at ff_cold, and the comparator deck takes the node
capacitors.

1.13 Input-dependent sampling delay in the model
------------------------------------------------

The model delayed each path by one constant that the field deck read with
the input ramp crossing 0 V, so it could not show the distortion found in
Section 1.12, and sndr_model read 59.3 to 59.8 dB at every corner while the
transistors' tone read 53.0 dB at ss_cold. The field deck now ramps the
input at 13.7 mV/ns through 0, -0.2 and +0.2 V in cycles 3 to 5, each ramp
stopping 1 ns after the nominal sampling instant. Codes 1 and 5 are forced
in the two new cycles, so that the residue stays inside the OTA's swing. The
MDAC path is read from its held charge, the mean of the four bottom plates
less the plate share times the top plate on each side, 120 ps before the
PHI1 fall, and is mapped to the input through the held cycles at -0.1 and
+0.1 V. The flash path is read from the top-plate differences of the two
comparators nearest each crossing. Each path's delay is fitted as
tau0 + tau1 v + tau2 v^2 through its three readings, and the model delays
each path by that of its own input. The model bench prints the
coefficients, the held-value third harmonic of the record's tone
(held_hd3_dbc), and the SNDR of the same record with the model's noise off
(sndr_noiseless_db) beside sndr_db.

The figures of single nominal runs on the sampler before the fix of
Section 1.12 are given in the following table (`signoff sim crossings/bidfront.toml
model_nominal --corner tt` and `--corner ss_cold`, branch of commit
3d47e14). The transistor figures are those of the sine bench on the same
sampler.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tt
     - ss_cold
   * - MDAC tau0, tau1, tau2 (ps, ps/V, ps/V^2)
     - 446.1, -11.2, 86.9
     - 964.6, -102.8, 1142.2
   * - Flash tau0, tau1, tau2 (ps, ps/V, ps/V^2)
     - 585.1, 6.5, 342.1
     - 1016.6, -40.7, 711.0
   * - MDAC delay at 0 V read from the residue (ps)
     - 458.5
     - 977.2
   * - Held-value HD3, model and transistors (dBc)
     - -77.5 and -71.4
     - -55.2 and -54.0
   * - sndr_db and sndr_noiseless_db, model (dB)
     - 59.56 and 60.76
     - 53.39 and 53.62
   * - Tone SNDR, transistors (dB)
     - 60.6
     - 53.0

At ss_cold the model's held-value HD3 lies 1.2 dB from the transistors',
inside the 3 dB that the model must reach, and on that sampler sndr_model
read 53.35 and 53.65 dB at ss_cold for the two mismatch samples, so the
row would have failed there. The quadratic through readings at -0.2, 0 and
+0.2 V does not hold the curvature above 0.2 V, so the model reads the HD3
about 2 dB low at ss_hot, 6 dB low at tt and 9 to 13 dB low at ff_cold,
where the transistors' own figure is -60 to -79 dBc on that sampler.

The failures met on the way are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - The OTA gain curve deck found no operating point at ss_cold for the
       nominal sample ("trouble with node phi1" after gmin and source
       stepping). With B sources in place of its E sources it ran there,
       but failed in the same way for seed 2.
     - The ota_loop deck prints its operating point, and the gain curve deck
       takes it as node sets and sweeps each half of the output range from
       0 V. Both ss_cold samples and the nominal sample then ran, with the
       gain and cubic unchanged to six digits where compared (tt nominal
       and ss_cold seed 1).
   * - A residue read at code 3 would leave the OTA's swing at +-0.2 V of
       input (+-0.8 V of residue).
     - The outer ramps force codes 1 and 5, and the MDAC path is read from
       its held charge.
   * - The field deck's two more cycles raise its Newton iterations from
       9,600 to 13,747 at tt.
     - Not mended. The cost stands beside the model run time on the pending
       list.

2. Open failures
================

The following failures are open. No sampler bootstrap yet keeps every device within
the supply plus 50 mV (Section 1), so the sampler_overstress row of the
sampler's own configuration stands on the pending list with its figures on
the extraction, recorded as out of reach. Every device stays within the
kit's rating of 1.65 V. The plan's noise budget for the OTA (90 uV rms,
input-referred) is missed, as the .noise estimate of the ota bench is 111 uV
at tt with the amplify-phase switches and the back end's sampling switches in
the loop. Of the three changes tried (Section 1.5), the one that reaches
88 uV slows both loops and is not in the cell. The flash plates of
comparator 6 now settle within 1 mV before PHIC at every corner, with the
VCM switches of the comparator at 1.5 times their width, and read 0.004 to
0.021 mV in the check of 399f305, but make crossings has not run again with
the changed comparator. The check keeps gear integration at reltol 3e-4, the
only setting that has run every stage bench without a time-step stop, and
its cost follows the machine (README, Section 5).

A model run takes 72 to 90 s in the check of ff3237f against the plan's one
minute, most of it in the comparator deck and the field deck of six cycles,
after three recorded attempts (Sections 1.8 and 1.13), and stands on the
pending list. The whole check took 327 CPU-minutes and 48 minutes on eight
cores, over the plan's 300 and 45 (Section 1.12), and stands on the pending
list as check_cost.

Sixteen dither levels a sixteenth of an LSB apart bound each average of the
calibration within about 1/32 back-end LSB of the mean residue, and each
weight, a difference of two averages, within about 1/16 LSB (0.0625 LSB). The
calibration bench allows 0.05 LSB. With the bench's own parameters the worst
weight is 0.038 LSB off, but a sweep of c1 from 149.0 to 151.9 fF in 40 steps,
made outside the check on a copy of the parameter file, put 3 of the 40 cases
over 0.05 LSB (0.051 to 0.056 LSB) with a correct engine. A noise-free stage
can therefore fail the bench by the dither's resolution alone. The
thermometer delay line of the correction adder cannot show an unknown at the
outputs, because every weight is zero until the line has been refilled from
the stage, so the reset test does not see that line left out of reset.
