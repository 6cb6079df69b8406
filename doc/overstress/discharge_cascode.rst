===================================================
Discharge cascode, first sampler overstress attempt
===================================================

1. Arrangement
==============

The discharge path of the bootstrap was rebuilt as a diode beside xprotect,
then a cascode, then the discharge device, with the diode twice as wide as
the cascode. It addressed two failures of the committed cell. The discharge
node floats to about VDD - VT while the switch tracks, so xprotect holds
IN + VT from drain to source for about 23 ns a cycle at ss_cold. At turn-off the discharge
device pulls its node to VSS faster than the gate falls, which puts 1.43 to
1.50 V across xprotect.

2. Result
=========

The runs were schematic runs of the overstress bench with the sampler's
estimated loads (design notes, Section 1). The arrangement held the turn-off
path within 44 mV of the supply-plus-50 mV limit. It left the failures at
turn-on and in hold of the second and third attempts untouched, and it is
not in the cell.
