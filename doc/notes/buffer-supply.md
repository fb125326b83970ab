# ota_buffer_n offset against the supply

In release 0.1 only xin_p's drain followed vdd. It sits on the load diode at about vdd − 0.7 V, while xin_n drains into the output at va, so the offset of ota_buffer_n moved by 2.7 mV over 1.62 to 1.98 V and the period by about 0.9%. The buffer now carries one lvt cascode (xcas_p, W = 2 um, L = 1 um) between xin_p and the load diode, with its gate on vbnc. vbnc is built up from vss in ptat_core (the unit sink diode under an lvt diode), so xin_p's drain stays at vbnc − V_GS whatever the supply. The output side keeps no cascode, because its drain is the output itself and does not follow vdd. The systematic offset that the unequal drain voltages leave is constant over the supply and is trimmed with the rest.

## Supply testbench with the single cascode

Schematic, `signoff sim signoff/habitat_probe.toml supply --corner C`, 27 C, each period the mean of the fourth and fifth after comp_en.

| Corner | 1.62 V (us) | 1.8 V (us) | 1.98 V (us) | period_change_pct |
|---|---|---|---|---|
| tt | 6.2481 | 6.2512 | 6.2569 | 0.093 |
| ss_cold | 4.958 | 4.954 | 4.962 | 0.162 |
| ff_hot | 7.5656 | 7.5592 | 7.5652 | 0.085 |

Before the cascode the same testbench read 0.42%, 0.64% and 0.49%. The figures left are close to the numerical scatter of two-period means at a 4 ns step (doc/notes/bench-time-step.md), so the ss_cold figure, whose two ends both sit above the middle, is as much noise as supply.

Headroom from the buffers testbench (`signoff sim signoff/habitat_probe.toml buffers --corner tt,ss_cold,ff_hot`, stand-in bias, end of the run):

| Corner | va (V) | tail (V) | xin_p drain (V) | load diode (V) | xin_p V_DS (V) | xcas_p V_DS (V) |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.80 | 0.353 | 0.577 | 1.137 | 0.22 | 0.56 |
| ss_cold, -40 C | 0.95 | 0.426 | 0.625 | 0.801 | 0.20 | 0.18 |
| ff_hot, 85 C | 0.60 | 0.232 | 0.535 | 1.458 | 0.30 | 0.92 |

At ss_cold the cascode and the pair share the 0.38 V between the tail and the load diode. A 4 um wide cascode left the cascode only 0.15 V there, so it was narrowed to 2 um. Phase margin of ota_buffer_n in the stability testbench stays above 64 deg (ss_cold and ff_hot), and its settling after a mux edge is 404 ns (ss_cold) and 482 ns (ff_hot), well inside the 3 us half period.

## Earlier attempt, both halves cascoded (not kept)

The first attempt put lvt cascodes (W = 8 um, L = 1 um) over both halves of the pair. In hp_analog it made ctrl toggle every 20 to 40 ns after comp_en, so the oscillator never ran (supply testbench at tt: periods of 21 to 32 ns; the conversion testbench did not finish in 30 minutes). The likely cause is the gate bias below: casc takes its current from a third copy of the load mirror and returns it through the tail, so with the pair off there is no current to set casc, and the buffer has a second, dead operating point. It was not confirmed by a run. The single cascode on vbnc has no such loop.

A fixed cascode gate cannot serve the whole range of va. At ff_hot, 85 C the input sits at 0.6 V and the cascode on the output side needs its source below va, while at ss_cold, -40 C it sits at 0.94 V and the pair needs its drains above 0.6 V. The gate (casc) is therefore taken from the tail. A replica nfet_01v8 (W = 0.5 um, L = 3 um) runs diode-connected from casc to the tail on about I_PTAT, copied from the mirror by a quarter-size load. Its regular threshold and higher density give it about 0.18 V more V_GS than the lvt cascodes, and that is the V_DS the pair keeps at every corner. The replica current returns through the tail, so the buffer draws no more current than before (8 I_PTAT, 0.63 uA at tt, 27 C). In power-down casc is pulled to vss with the other bias gates.

ota_buffer_p needed no change. Its pair drains sit on the load diode and on vb, and neither follows the supply.

### Offset change over 1.62 to 1.98 V at 27 C

From the schematic, clamp_sweep bench with the real core and clamps, offsets taken as va_buf − va and vb_buf − vb. The "before" figures are the same deck run on the release 0.1 cells.

| Corner | ota_buffer_n before (mV) | ota_buffer_n after (mV) | ota_buffer_p before (mV) | ota_buffer_p after (mV) |
|---|---|---|---|---|
| tt | 2.73 | 0.26 | 0.010 | 0.008 |
| ss_cold | 2.75 | 0.26 | 0.016 | 0.012 |
| ff_hot | 2.71 | 0.26 | 0.000 | 0.002 |

The goal was 0.3 mV. What is left is the same at every corner, and a longer load (W = 3 um, L = 12 um) made it slightly worse (0.28 mV), so it does not come from the loads' channel-length modulation. Longer cascodes (L = 1 um against 0.5 um) took off only 0.01 mV.

Command: `signoff sim signoff/habitat_probe.toml clamp_sweep --corner C -j 2 --at vdd=1.62,1.98 --at temp=27`.

### Headroom of the attempt

Margins are V_DS − V_DSAT at the end of a 40 us run with the real core and clamps, in a scratch copy of the cells (the same sizes as the cell).

| Device | ss_cold, -40 C, va = 0.94 V | ff_hot, 85 C, va = 0.61 V | tt, 27 C |
|---|---|---|---|
| ota_buffer_n tail | 342 mV | 142 mV | 230 mV |
| ota_buffer_n pair (V_DS) | 136 mV (0.17 V) | 133 mV (0.19 V) | 135 mV (0.18 V) |
| ota_buffer_n cascode, output side | 317 mV | 121 mV | 213 mV |
| ota_buffer_n cascode, mirror side | 152 mV | 975 mV | 575 mV |
| ota_buffer_p tail | 147 mV | 1077 mV | 621 mV |

Two margins sit just under the 150 mV rule. The ota_buffer_n tail keeps 142 mV at ff_hot, 85 C, because the new clamp puts va at 0.605 V there (0.621 V before). The ota_buffer_p tail keeps 147 mV at ss_cold, -40 C. Both are above the 100 mV allowed at the ff_hot bottom, but they are not above 150 mV.

### Stability and settling of the attempt

The stability testbench now runs the real ptat_core with the oscillator for 56 us, copies the unit current (mean from 46 to 56 us) into the stand-in bias, takes va and vb from a clamp_ref on that bias, and then runs .ac. The same transient gives the settling of each buffer after the mux edge that loads it. The error against the buffer's own input still carries about 1 mV of 2 MHz ripple from the bias, so it is compared with itself one reference cycle later, and the settling time is the last point where the two differ by more than 0.1 mV.

| Corner | I_PTAT (nA) | va, vb (V) | Phase margin n / p / pre-charge (deg) | Kick n / p (mV) | Settling n / p to 0.1 mV (ns) | Half period (us) |
|---|---|---|---|---|---|---|
| tt | 81.8 | 0.759, 0.454 | 57.1 / 66.6 / 84.4 | 35 / 37 | 910 / 308 | 3.12 |
| ss_cold | 79.4 | 0.944, 0.665 | 60.3 / 64.6 / 87.3 | 23 / 27 | 714 / 292 | 3.38 |
| ff_hot | 82.7 | 0.606, 0.266 | 55.7 / 67.9 / 84.5 | 39 / 43 | 1048 / 334 | 2.95 |

The worst margin of release 0.1 was 66.2 deg, so the cascodes cost ota_buffer_n about 10 deg. Both buffers settle within a third of the half period at every corner. ota_buffer_n is the slower one, because after the main ringing (about 0.4 us) it keeps a tail of 0.1 to 0.2 mV for another 0.5 us.

Command: `signoff sim signoff/habitat_probe.toml stability --corner C -j 2`. All figures are from the schematic.
