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
   * - One stage cycle cost 44 s of CPU with gear integration, reltol 1e-4 and
       a 0.2 ns maximum step, which puts the benches far over the CPU budget.
     - Trapezoidal integration with the default reltol and a 1 ns maximum step
       gave about 12 s a cycle, and the residues of repeated forced cycles
       still agree within 0.03 mV at tt.
