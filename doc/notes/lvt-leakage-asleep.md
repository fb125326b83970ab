# lvt and minimum-length gates leaked 160 nA at ff_hot

After the comparator's crowbar was removed, the powerdown bench still read 164 nA at ff_hot (1.98 V, 85 C) and 23.5 nA at tt, 85 C. Device currents averaged over the sleep window showed two groups:

- the comparator's pfet_01v8_lvt loads and folds of the NMOS pair, about 68 nA each with their gates at the rail
- minimum-length logic on VDD in the integrator's steering decoder and the comparator's enable gate, 4 to 18 nA per stack

The loads and folds now sit on a local rail behind a pfet_01v8_hvt header that pu_b turns off. The VDD logic of the integrator and the comparator uses pfet_01v8_hvt at L = 0.35 um and nfet_01v8 at L = 0.5 um. The powerdown bench then reads 1.3 nA at tt and 1.8 nA at ff_hot, 85 C, and the comparator ramp bench gives the same delays as before (0.63, 0.54 and 0.92% at tt, ss_cold and ff_hot).
