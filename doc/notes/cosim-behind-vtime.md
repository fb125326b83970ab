# Conversion stored 4095 after a co-simulation warning

One conversion run at tt, 27 C logged "XSPICE time is behind vtime" at 11.1 us, just after comp_en rose, and the logic then stored 4095 with overflow set, as if no ctrl edge had reached it. The same circuit in another run logged the warning only after the conversion had finished, so the outcome depended on where the analog time steps fell.

d_cosim cannot roll Verilator back when ngspice rejects a time step. The rejection came from the 3 ns glitch on ctrl at the comp_en edge (see comparator-crowbar-asleep.md), which arrived next to a sample-clock edge that the logic had already evaluated.

The glitch is gone with x parked at vdd while the comparator is disabled. The conversion bench's post script takes the code from the register outputs, so a corrupted conversion shows as a code error rather than passing.
