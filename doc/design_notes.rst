=============================
bidfront design notes
=============================

1. Design failures
==================

Each failure met while the first cut was designed is listed with its cause and
its fix. Figures are from schematic runs at the corner named.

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

2. Open failures
================

One failure of the first cut is open, with its cause found and its fix not
yet made. At ss_cold the sine, ramp and psrr benches fail their own settle
checks. The designed initial state holds the tt operating point, and at
ss_cold the CMFB control (VCMFB) falls from 0.43 V to -0.06 V in the first
cycles, where the controlled sinks are off, and climbs back over about ten
cycles. The residue steps by 2.5 mV at cycle 9 and then drifts by about
0.1 mV a cycle. The startup bench, which ramps the supply from zero, settles
in 4 cycles at the same corner. The fix to make is an initial state that
follows the corner (VCMFB and the CMFB refresh plates at the corner's VBCM)
or a CMFB that cannot leave its active range at start-up.
