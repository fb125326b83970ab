# Conversion stored 4095 after a co-simulation warning

One conversion run at tt, 27 C logged "XSPICE time is behind vtime" at 11.1 us, just after comp_en rose, and the logic then stored 4095 with overflow set, as if no ctrl edge had reached it. The same circuit in another run logged the warning only after the conversion had finished, so the outcome depended on where the analog time steps fell.

d_cosim cannot roll Verilator back when ngspice rejects a time step. The rejection came from the 3 ns glitch on ctrl at the comp_en edge (see comparator-crowbar-asleep.md), which arrived next to a sample-clock edge that the logic had already evaluated.

The glitch is gone with x parked at vdd while the comparator is disabled. The conversion bench's post script takes the code from the register outputs, so a corrupted conversion shows as a code error rather than passing.

In the sign-off runs since, the warning appears once in each tt run, at the end of the conversion (78.5 us at 27 C, 106.8 us at -40 C, 66.5 us at 85 C), when vdd_sw collapses after the code is stored. The ss_cold and ff_hot runs show none, and every stored code lies within 1 LSB of the measured periods.
