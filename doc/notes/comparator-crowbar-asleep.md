# Comparator drew 33 uA while asleep

The first powerdown run at tt, 85 C read 33 uA from VDD after the conversion, against 20 nA. Splitting the supply by block put all of it in the comparator, and the device currents put it in xclamp and xx_off.

The disable switch xx_off pulled the gain-stage node x to vss. xclamp, the nfet that keeps x within about 0.5 V of po, then had its gate at po (about 1.55 V) and its other terminal at vdd, so it conducted straight into xx_off. The same parked state also made chg glitch low for about 3 ns when comp_en rose, because y was high until x recovered.

We now park x at vdd with a pfet while the comparator is disabled. xclamp then has vdd on both sides, y is held low by the second stage, and chg stays high through the comp_en edge.
