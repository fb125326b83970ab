# Active current of the drawn core

The schematic drew 9.28 uA at tt, 27 C. With the four osc_core cells extracted, the conversion read 10.37 uA against the 10 uA row (clean-clone sign-off run before these changes). The extracted c_ref carries about 13% more capacitance than its twelve units, so I_PTAT and every copy of it rose by as much.

## Where the current goes

hp_analog alone at tt, 27 C, with each block on its own zero-volt source, averaged from 30 to 60 us (extracted cells, scratch copies of hp_analog and the transfer deck):

| Block | Current (uA) |
|---|---|
| comparator | 7.01 |
| noc (vdd_sw) | 1.03 |
| ota_buffer_p | 0.76 |
| ota_buffer_n | 0.75 |
| ptat_core | 0.49 |
| clamp_ref | 0.19 |
| integrator | 0.18 |
| chg inverters (vdd_sw) | 0.01 |
| Total | 10.44 |

The comparator takes two thirds, mostly in its gain stage, whose three branches each run at twice a diode current. Its delay already misses the comparator_delay row (doc/notes/comparator-rework.md), so we left it alone. The other two targets below do not change any row's physics.

## Changes

- noc. The dead time came from two slow lvt stages (L = 3.5 um) with a 4.8 um² gate load on each. Charging them at 2 MHz took most of the noc's current. The loads are gone and the stages are L = 2 um. In a noc testbench with the phases loaded by 6 to 12 fF, the noc draws 0.50, 0.41 and 0.73 uA at tt, ss_cold and ff_hot (0.93, 0.75 and 1.28 uA before), and the gap between the phases is 2.0, 2.5 and 1.6 ns (7.1, 8.7 and 6.0 ns before). The switches need only a gap that stays positive, and 1.6 ns holds it with margin.
- ota_buffer_n and ota_buffer_p. Six tail units instead of eight. In the buffers bench a mux kick settles in 321 ns instead of 272 ns at tt, against a 3 us half period. The offsets move by 0.1 to 0.2 mV, the same way at both buffers, and phase margin is 65.4 to 66.8 deg at tt and ss_cold (the stability row is judged with the real core in the sign-off run).

## Result

With the four cells extracted, `signoff sim signoff/habitat_probe.toml conversion --corner tt` (build/r1/conv_tt) reads 9.57 uA at 27 C. The comparator delay is unchanged (1.32, 1.51 and 1.34% at tt, ss_cold and ff_hot). Supply sensitivity reads 0.50, 0.22 and 0.56% at tt, ss_cold and ff_hot in the same core, against 0.46, 0.27 and 0.57% before (`signoff sim signoff/habitat_probe.toml supply --corner C`). It rose at tt and fell at ss_cold. We did not split the change between the buffers and the noc, and the row was already pending.
