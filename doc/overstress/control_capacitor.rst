===================================================
Control capacitor, third sampler overstress attempt
===================================================

1. Arrangement
==============

A 10 fF capacitor was placed from the control node to the bottom plate. It
addressed a failure in hold. The CLK edge couples through the control
devices and lifts control up to 77 mV above VDD at ss_cold.

2. Result
=========

The runs were schematic runs of the overstress bench with the sampler's
estimated loads at the four locked corners (design notes, Section 1). The
capacitor left 12 to 30 mV of the control overshoot. The arrangement reached
52.2 to 63.0 mV over the supply at the four corners, against the 50 mV
limit, and slowed the gate's turn-off at tt from 143 to 255 ps, which moves
the sampling instant. It was not kept, because the aperture and the
comparator timing would have to be shown again with it, and the cell was not
changed.
