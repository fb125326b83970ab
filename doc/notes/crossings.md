# Runs at the range crossings

The three locked corners pair slow silicon with the low supply and the cold end, and fast silicon with the high supply and the hot end. The crossings below pair them the other way, and pair the passives against the transistors. Each was run once, on the schematic (no layout keys), outside CI, from a scratch configuration with these five corners and the project's benches (`signoff sim CONFIG BENCH --corner ...`, 2026-12-23).

| Name | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_lowv_hot | ss | 1.62 V | 85 C | high |
| ff_lowv_cold | ff | 1.62 V | -40 C | low |
| ff_lowv_hot | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

## hp_analog alone (transfer bench)

| Crossing | Count | Period (us) | Scatter (%) | settle_us | V_X (mV) | V_A − V_B at the buffers (mV) | Delay top / bottom (ns) | Delay, worst share of the half period | Runts |
|---|---|---|---|---|---|---|---|---|---|
| ss_lowv_hot | 1031.3 | 4.029 | 0.113 | 40.0 | 79.1 | 215.9 | 23.5 / 12.5 | 1.17% | 0 |
| ff_lowv_cold | 3143.8 | 12.280 | 0.033 | 28.1 | 52.3 | 402.6 | 15.6 / 28.0 | 0.46% | 0 |
| ff_lowv_hot | 1684.1 | 6.579 | 0.056 | 26.0 | 78.3 | 339.4 | 12.1 / 25.8 | 0.78% | 0 |
| ss_passives_low | 2166.5 | 8.463 | 0.104 | 98.4 | 52.3 | 279.2 | 33.3 / 23.2 | 0.79% | 0 |
| ff_passives_high | 1628.5 | 6.362 | 0.100 | 25.6 | 79.1 | 336.0 | 8.0 / 23.1 | 0.73% | 0 |

The oscillator runs and counts at every crossing, and ctrl shows no runt. Two figures miss:

- Comparator delay at ss, 1.62 V, 85 C is 1.17% of the half period (2.01 us) at the top crossing, against 1% at the corners and the 0.7% asked of the comparator repair. This is the case D5 of the design review, still open.
- The count at ff, 1.62 V, -40 C is 3144, which keeps 23% of the 12-bit range. Extracted, the period rises by about 10 to 16% (doc/notes/osc-core-layout.md), which leaves about 7%.
- settle_us scatters between 26 and 98 us. It follows the single-period scatter of 0.03 to 0.11%, not a slow bias, as in the transfer record.

## Block benches

| Bench | ss_lowv_hot | ff_lowv_cold | ff_lowv_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias: I_PTAT (nA) | 116.7 | 57.5 | 86.1 | 57.4 | 116.8 |
| bias: va, vb (V) | 0.670, 0.455 | 0.887, 0.483 | 0.609, 0.269 | 0.928, 0.648 | 0.626, 0.290 |
| bias: settle_us | 15.0 | 16.5 | 16.5 | 17.0 | 18.5 |
| startup: start_us (worst) | 6.0 | 6.0 | 6.0 | 6.5 | 4.5 |
| stability: worst phase margin (deg) | 66.7 | 66.3 | 68.0 | 65.2 | 68.0 |
| stability: ota_buffer_n settling (ns) | 380 | 500 | 482 | 398 | 388 |
| code_register: leakage (nA) | 0.25 | 0.16 | 0.33 | 0.17 | 0.42 |

aon, code_register, integrator and logic_smoke pass their own checks at every crossing (wake and release order, stored and held codes, pre-charge error 0 mV, slew match within 1.3%).

The buffers and comparator_ramp benches key their clamp levels on the supply (va 0.95 V below 1.7 V), which is right for ss_cold but not for these crossings, so their figures here are not the crossings' own. The ff, 1.62 V, 85 C buffers run with va at 0.95 V (the real va is 0.61 V) reads −30 mV of offset, an input outside the range that this corner ever gives. The transfer bench above uses the real clamps and buffers, and is the figure to read.

No case was made a row of the project's own. The comparator delay at ss, 1.62 V, 85 C stays listed as open.
