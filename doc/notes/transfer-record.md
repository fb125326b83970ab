# Transfer of hp_analog over temperature

`make transfer` runs hp_analog alone (the transfer bench) from -40 to 85 C in 5 C steps at tt, ss_cold and ff_hot, takes the mean of eight settled periods as the count, and trims each corner at 0 and 70 C. The record below is one run of that target on the schematic (all cells from circuits/, estimated wire loads, 4 ns maximum step), with ota_buffer_n cascoded from vbnc, made on 2026-12-23 before the cells' layout keys were set.

The two-point residual stays within +0.57 C at every corner, against the ±0.7 C that the core and the clamp pair were sized for. The worst point is -40 C at every corner.

| Corner | Worst residual | Where | Core (V_X/T) at -40 C | Buffers (V_A − V_B)/T at -40 C | Comparator at -40 C | Rest at -40 C |
|---|---|---|---|---|---|---|
| tt | +0.474 C | -40 C | +2.33 C | −1.60 C | −0.15 C | +0.30 C |
| ss_cold | +0.571 C | -40 C | +2.54 C | −1.58 C | −0.16 C | +0.26 C |
| ff_hot | +0.440 C | -40 C | +2.23 C | −1.61 C | −0.15 C | +0.36 C |

The split shows the design working as intended: V_X's curvature (+2.2 to +2.5 C at -40 C) is cancelled by the clamp pair's (−1.6 C), and the comparator adds little. The "rest" column (the count against the terms, mostly the single-period scatter and the overshoot) carries the numerical noise of the 4 ns step, which is why it wanders by ±0.4 C from one temperature to the next.

Two runs at tt (-25 and -5 C) show two runts on ctrl each (pulses under 100 ns). The logic's filter takes a new ctrl level only after three equal samples, so the code is not disturbed, but the comparator does not yet give one clean edge a crossing.

Single-period scatter after settling is 0.03 to 0.20% (0.1% typical), against the 0.03% asked of the f_REF pull repair. settle_us, the wake-up figure, jumps between 18 and 110 us from one temperature to the next for the same reason.

## Counts and residuals

| T (C) | tt count | tt residual (C) | ss_cold count | ss_cold residual (C) | ff_hot count | ff_hot residual (C) |
|---|---|---|---|---|---|---|
| -40.0 | 2242.43 | 0.474 | 1822.93 | 0.571 | 2674.75 | 0.440 |
| -35.0 | 2183.70 | 0.315 | 1772.68 | 0.382 | 2606.97 | 0.300 |
| -30.0 | 2127.23 | 0.162 | 1723.01 | 0.337 | 2541.20 | 0.214 |
| -25.0 | 2072.66 | 0.036 | 1675.93 | 0.226 | 2478.44 | 0.095 |
| -20.0 | 2019.79 | -0.051 | 1630.17 | 0.171 | 2417.30 | 0.042 |
| -15.0 | 1967.62 | -0.008 | 1585.92 | 0.144 | 2357.84 | 0.047 |
| -10.0 | 1918.59 | -0.083 | 1544.54 | -0.027 | 2303.29 | -0.185 |
| -5.0 | 1870.80 | -0.097 | 1503.38 | -0.040 | 2245.47 | 0.065 |
| 0.0 | 1823.74 | 0.000 | 1463.31 | 0.000 | 2193.15 | 0.000 |
| 5.0 | 1779.01 | 0.028 | 1424.96 | 0.004 | 2141.70 | 0.033 |
| 10.0 | 1736.39 | -0.006 | 1387.14 | 0.122 | 2092.08 | 0.066 |
| 15.0 | 1694.08 | 0.102 | 1351.23 | 0.159 | 2044.29 | 0.089 |
| 20.0 | 1654.55 | 0.045 | 1316.78 | 0.162 | 1998.30 | 0.093 |
| 25.0 | 1615.23 | 0.132 | 1282.30 | 0.346 | 1954.30 | 0.046 |
| 30.0 | 1577.47 | 0.186 | 1251.03 | 0.209 | 1911.21 | 0.062 |
| 35.0 | 1541.07 | 0.223 | 1219.07 | 0.346 | 1869.70 | 0.056 |
| 40.0 | 1506.24 | 0.202 | 1189.15 | 0.315 | 1829.63 | 0.036 |
| 45.0 | 1472.26 | 0.216 | 1160.01 | 0.311 | 1790.98 | -0.006 |
| 50.0 | 1440.23 | 0.093 | 1132.67 | 0.145 | 1753.49 | -0.045 |
| 55.0 | 1408.00 | 0.152 | 1105.16 | 0.160 | 1716.52 | 0.001 |
| 60.0 | 1377.67 | 0.061 | 1079.03 | 0.069 | 1681.54 | -0.076 |
| 65.0 | 1348.28 | -0.041 | 1053.22 | 0.065 | 1646.34 | 0.028 |
| 70.0 | 1318.91 | -0.000 | 1028.46 | 0.000 | 1613.06 | 0.000 |
| 75.0 | 1290.10 | 0.093 | 1003.39 | 0.146 | 1579.99 | 0.088 |
| 80.0 | 1262.98 | 0.027 | 980.74 | -0.070 | 1548.21 | 0.121 |
| 85.0 | 1235.72 | 0.130 | 956.93 | 0.102 | 1516.10 | 0.356 |

The run's own report stopped with an error, because the runner read the figures from run.log while the post script writes them to post.log. The runner now reads post.log and fails when it is missing. The table was printed by the mended `benches/transfer.tcl` from the same run folders (the residual of the whole count, "total" in its output). The report of the same target also prints the split at every temperature and the scatter and runts of each run.

## Extracted core (release 0.2)

After the osc_core cells were drawn, with the comparator's output buffer, the halved vbp filter, six-unit buffer tails and the lighter noc dead-time stages, the transfer was rerun at five temperatures on the extracted cells: `tclsh benches/transfer.tcl build/r1/transfer tt,ss_cold,ff_hot -40,0,27,70,85 6`. The trim points are the same, so the residuals at -40, 27 and 85 C can be read against the full sweep above. The full 5 C sweep was not rerun on the extracted core.

| Corner | Residual at -40 / 27 / 85 C (C) | Core at -40 C | Buffers at -40 C | Comparator at -40 C | Count at -40 / 27 / 85 C | Runts |
|---|---|---|---|---|---|---|
| tt | +0.178 / +0.169 / −0.133 | +2.39 C | −1.49 C | −0.09 C | 2404.4 / 1700.2 / 1304.9 | 0 |
| ss_cold | +0.478 / +0.323 / −0.063 | +2.61 C | −1.48 C | −0.02 C | 1940.2 / 1342.6 / 1006.5 | 0 |
| ff_hot | +0.347 / −0.001 / +0.121 | +2.35 C | −1.50 C | −0.18 C | 2903.5 / 2082.2 / 1615.4 | 0 |

Every residual stays within ±0.7 C, and no run shows a runt on ctrl. The extracted counts are 7 to 9% above the schematic's, because the drawn c_osc carries the wiring of the integrator and the comparator inputs. Resolution at 27 C, ss_cold, from these counts is T²/A = 0.144 C against 0.25 C, and the count at -40 C, ff_hot (1.98 V) is 2904 of 4095.
