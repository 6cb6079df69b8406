=====================================================
Bottom-plate clamp, second sampler overstress attempt
=====================================================

1. Arrangement
==============

The bottom plate of the boost capacitor was held at VSS by a clamp until the
gate is up, with the clamp drawn 3 um and 9 um wide. It addressed a failure
at turn-on. xclamp lifts the bottom plate to IN before the gate charges, so
the boost plate rises above GATE + VDD by up to 134 mV.

2. Result
=========

The runs were schematic runs of the overstress bench with the sampler's
estimated loads (design notes, Section 1). At both widths the bottom plate
still dipped 38 to 59 mV below VSS, so the arrangement was not kept, and the
cell was not changed.
