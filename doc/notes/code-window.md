# Code window and C_OSC

The count is N = NP·f_s·T_osc, and with equal charge and discharge currents T_osc = 2·(V_A − V_B)·C_OSC/I_PTAT. The switched-capacitor beta multiplier sets I_PTAT = V_X·C_REF·f_REF, so

N = NP·f_s/f_REF · 2 · C_OSC/C_REF · (V_A − V_B)/V_X

with NP = 8, f_s = 32 MHz and f_REF = 2 MHz. With V_X = V_T ln K this is N = G·(V_A − V_B)/T, and a linear V_A − V_B = c0 + c1·T gives N = A/T + B with A = G·c0 and B = G·c1.

## Bias runs

All figures below come from schematic runs of the bias testbench (benches/blocks/bias.sp) at the tt, ss_cold and ff_hot corners, each swept over temperature. Currents and voltages are means over the last 20 reference cycles of a 50 us run, with 50 fF on va and vb.

| Corner | T (C) | I_PTAT (nA) | V_X (mV) | V_X/(V_T ln 8) | va (V) | vb (V) | V_A − V_B (V) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 63.3 | 52.8 | 1.265 | 0.926 | 0.572 | 0.354 |
| tt | 0 | 73.5 | 60.9 | 1.244 | 0.836 | 0.507 | 0.329 |
| tt | 27 | 80.6 | 66.5 | 1.236 | 0.777 | 0.464 | 0.313 |
| tt | 85 | 96.4 | 78.8 | 1.228 | 0.655 | 0.377 | 0.278 |
| ss_cold | -40 | 75.0 | 53.2 | 1.275 | 0.955 | 0.699 | 0.256 |
| ss_cold | 0 | 86.8 | 61.3 | 1.252 | 0.867 | 0.634 | 0.233 |
| ss_cold | 27 | 94.9 | 66.9 | 1.244 | 0.809 | 0.592 | 0.217 |
| ss_cold | 85 | 113.1 | 79.2 | 1.234 | 0.688 | 0.506 | 0.183 |
| ff_hot | -40 | 52.8 | 52.5 | 1.256 | 0.895 | 0.449 | 0.446 |
| ff_hot | 0 | 61.5 | 60.5 | 1.236 | 0.804 | 0.383 | 0.421 |
| ff_hot | 27 | 67.6 | 66.1 | 1.229 | 0.744 | 0.340 | 0.404 |
| ff_hot | 85 | 81.2 | 78.4 | 1.221 | 0.621 | 0.252 | 0.369 |

The ss_cold and ff_hot rows keep the process, supply and passive corner of their name and move only the temperature. The ss_cold current is the highest because its capacitor corner raises C_REF by about 17%.

Two things differ from the first-cut operating point:

- V_X sits 22 to 28% above V_T ln 8. In the kit's nfet_01v8 model the subthreshold slope factor and the body effect do not cancel, so N1 needs more source voltage than the ideal pair. I_PTAT is therefore about 80 nA at 27 C, tt, not 64 nA.
- V_A − V_B falls with temperature at every corner. The W/L ratio of the clamp pair only moves the slope by about 0.1 mV/K over the allowed range of 10 to 20, so we used the top of the range, which gives the lowest va at ss_cold.

## Fits

Straight-line fits of V_A − V_B over the four temperatures (T in kelvin):

| Corner | c0 (V) | c1 (mV/K) | A = G·c0 per C_OSC unit | B = G·c1 per C_OSC unit |
|---|---|---|---|---|
| tt | 0.494 | -0.605 | 58 900 | -72.0 |
| ss_cold | 0.394 | -0.589 | 46 900 | -70.1 |
| ff_hot | 0.591 | -0.620 | 70 300 | -73.8 |

Here G = NP·f_s/f_REF · 2/ln K · q/k / C_REF is 119 050 K/V for each 50 fF unit of C_OSC. Because the real V_X is larger than V_T ln K, the transistors count about 20% less than these ideal values. We therefore set the window from the count itself, N/n = 2·128/12 · (V_A − V_B)/V_X per unit n of C_OSC, fitted to A/T + B at each corner:

| Corner | A per unit | B per unit | N(-40 C) per unit | N(27 C) per unit |
|---|---|---|---|---|
| tt | 45 080 | -50.2 | 142.7 | 100.3 |
| ss_cold | 35 700 | -50.1 | 102.7 | 69.1 |
| ff_hot | 54 200 | -50.5 | 181.5 | 130.5 |

## Window

Resolution at 27 C is T²/A, and it is worst at ss_cold, where A is smallest. The count at -40 C is largest at ff_hot. For n units of C_OSC:

| Limit | Ideal G with V_T ln K | Simulated V_X |
|---|---|---|
| Resolution of 0.25 C at ss_cold | n ≥ 7.7 | n ≥ 10.1 |
| Count of 4095 at -40 C, ff_hot | n ≤ 18.0 | n ≤ 22.6 |
| N(27 C, tt) window | 770 to 1800 | 1010 to 2260 |

We chose C_OSC = 15 units (750 fF), which sits at the geometric middle of the simulated window and leaves about 50% on both sides for mismatch, the integrator's sink and the comparator delay:

| Figure | Value |
|---|---|
| N(27 C, tt) | 1504 |
| Resolution at 27 C, ss_cold | 0.168 C |
| Resolution at 27 C, tt and ff_hot | 0.133 C, 0.111 C |
| Count at -40 C, ff_hot | 2723 |

The sign of c1 helps here. A negative c1 raises c0 above V_A − V_B at room temperature, so resolution improves without raising the cold count.

## Window of the drawn core (release 0.2)

C_OSC is now 16 units, so that C_REF and C_OSC fill the common-centroid core of the array. On the extracted core the window was measured directly with the transfer bench (`tclsh benches/transfer.tcl build/r1/transfer tt,ss_cold,ff_hot -40,0,27,70,85 6`, and `signoff sim signoff/habitat_probe.toml transfer --corner ff_hot --at vdd=1.62 --at temp=-40`):

| Figure | Value | Limit | C_OSC that would reach the limit |
|---|---|---|---|
| Resolution at 27 C, ss_cold (T²/A from the 0 and 70 C counts) | 0.144 C | 0.25 C | 9.2 units |
| Count at -40 C, ff, 1.98 V | 2904 | 4095 | 22.6 units |
| Count at -40 C, ff, 1.62 V | 2872 | 4095 | 22.8 units |
| N(27 C, tt) | 1700 | | |

The geometric middle of 9.2 to 22.6 units is 14.4 units. We keep 16 units. It leaves 42% on resolution and 29% on the cold count, and one or two units fewer would shorten the half period by 6 or 13%, which the comparator delay, already above 1% of the half period, cannot spare.
