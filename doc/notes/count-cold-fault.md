# The planted count_cold fault

The count_cold row needs a planted circuit fault that drives the ff, -40 C count past 4095 by a clear margin, so that a later speed-up of the comparator cannot hide it. We looked for a slip a designer could make in the drawn blocks that lengthens the cold period by a factor of at least 1.6. Each candidate was run as the model bench at ff_hot with no mismatch, in a patched copy of the project (`signoff sim signoff/habitat_probe.toml model --corner ff_hot --samples 0`).

## C_REF units left as dummies

Six of the twelve C_REF units were turned into dummies on vss, in the top and bottom core rows of cap_array's map and in the schematic. With the extracted wiring of c_ref left in place, this should lengthen the period by about 1.8.

It does not. The beta multiplier no longer settles. At 27 C, V_X relaxes between 68 and 130 mV with a cycle of about 10 us, and the block deck read a period of 0.44 us where about 8 us was expected. The -40 C deck read 6.6 us, so count_cold came out at 2337 and the fault was not caught.

We then moved four C_REF units to C_OSC instead (the outer R of both outer core rows), which keeps C_REF at eight units and adds to C_OSC. At ff_hot, -40 C, V_X again swings between 56 and 114 mV in bursts.

The switched-capacitor resistor grows as C_REF shrinks, and it forms the core loop's slow pole with C_F. At 48 units of C_F, the loop loses its margin once C_REF falls to eight units. A slip in C_REF therefore gives a broken core and not a long period, and it cannot serve as the planted fault. It also means the core's stability against C_REF has less margin than a factor of 1.5. This was not studied further here.

## Integrator copies at twice the length

The fault now draws the integrator's source and sink unit copies at L = 16 um in place of the core's 8 um, in the layout table and the schematic together. The core is untouched and stays stable, and both ramp currents fall by about half. At ff_hot, -40 C, the block deck reads a period of 22.2 us, so count_cold is 5686 against 4095. See the datasheet's table of rows for the run without the fault.

We also tried the copies at half their width. The pfet copy then kept about 0.7 of its current and the cold period grew only to 16.6 us (count about 4250). That margin of 4% is too thin.
