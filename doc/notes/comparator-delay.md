# Comparator delay at the bottom crossing

The comparator misses the specification's 1% delay limit at the bottom crossing (vtri falling to vb), where only the PMOS pair is active. The comparator_ramp bench gives 61 ns (1.08% of the half period) at tt and 57 ns (1.57%) at ff_hot, and 57 ns (0.79%) at ss_cold. The top crossing is at 0.7% or below at every corner.

- Cause: the preamplifier diodes carry 250 nA and see about 30 fF, so their gain stays near 1 and the nd nodes lag the ramp by about 15 ns. The high-impedance node x then lags further until it passes po.
- Tried: a 1 MOhm MOS resistor from x to po to lower the gain of x and its lag. The delay got worse (113 ns at tt) and the offset grew to 5 mV, because the replica second stage no longer sees x at po.
- Tried: a wider PMOS pair at L = 0.35 um. The delay did not change and the pair dropped to 54 mV of V_SD at ff_hot.
- Still open: more preamplifier current at the bottom crossing, or a second diode-loaded stage ahead of x.
