# Comparator rework: corner bench and output hold

We tried a hold on the comparator output and a ramp testbench that follows the corner. Neither is in the design yet. The hold gave one clean edge a crossing, but it leaked 20.8 nA asleep at ff_hot, where the whole IP is allowed 20 nA, and the comparator drew 5.9 uA at tt, which takes the active current past 10 uA with the new core. The comparator and its testbench therefore stay as in release 0.1, and this note keeps what the attempt showed. The delay goal of 0.7% of the half period was not met either. Every figure below is from the schematic, on the attempt's cells.

## Testbench

comparator_ramp now runs one comparator in a closed loop, with a stand-in integrator and reference mux. vtri is 15 kit units of cap_mim_m3_1 plus 20 fF. It is charged and discharged at I_PTAT, with the direction set by chg, and a 1.5 fF capacitor from chg kicks vtri by about 3 mV against each decision. vref switches between va and vb through 20 kΩ and 30 fF. I_PTAT, va and vb come from the release 0.1 bias table at -40, 27 and 85 C, fitted by a quadratic in temperature. The process is read from the kit's varactor oxide scale (cnwvc_tox). The current_scale parameter (default 1) scales I_PTAT for margin runs.

- The static trip point at each crossing is found by bisection on operating points, with vtri held and the state read at yb, ahead of the hold latch. The trip point is then used for the crossings in the transient, so that the delay still exists when a mismatch sample decides early. The offset is then added back at the slope, so the printed delay is counted from vref, the same way the sign-off counts it.
- The half period is (va − vb) divided by the slope measured on the stand-in, which is C_eff·(va − vb)/I_PTAT. C_eff reads 825, 950 and 711 fF at tt, ss and ff.
- chg_edges_per_crossing counts chg edges between the first and last crossings of the middle of the triangle.
- In four turn-back cases, vtri crosses the trip point at the corner slope and turns back 4 or 20 ns later, at the top (cases 1 and 2) and the bottom (3 and 4). The testbench prints the edges in each case and the time between the first and last edge.
- supply_ua is vdd plus vdd_sw, averaged over one full period. asleep_na is the average over the last microsecond after pu and comp_en fall.

## Hold

chg is now driven from a node s that can follow y in one direction only. dly_b follows chg through a current-starved inverter, which charges 1.5 x 1.5 um of MIM at I_PTAT from the local tail diodes. A second starved inverter and a long-L inverter follow. After chg falls, s can only fall again once dly_b has caught up, and the same holds for the other direction. A weak keeper holds s in between. d, dly and y are parked while the comparator is disabled. Without the parking, y floated high asleep and the s stack drew 70 uA.

Hold time, read as the spacing of the two edges in the 20 ns turn-back cases: 100 to 170 ns (top) and 73 to 128 ns (bottom). It is shortest at ss, 85 C and longest at ff.

## Results

Runs are `signoff sim signoff/habitat_probe.toml comparator_ramp --corner C -j 2`, with `--at temp=85` for ss, 85 C and `--at vdd=1.62 --at temp=-40` for ff, 1.62 V, -40 C (folders /tmp/runs/cmp/final3/).

| Case | Half period (us) | Top delay (ns / %) | Bottom delay (ns / %) | Offset top / bottom (mV) | Supply (uA) | Edges per crossing | Asleep (nA) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 3.20 | 24.2 / 0.75 | 26.0 / 0.81 | -0.15 / +0.17 | 5.92 | 1 | -0.1 |
| ss_cold | 3.24 | 29.1 / 0.90 | 23.7 / 0.73 | +0.04 / -0.05 | 4.99 | 1 | -0.4 |
| ff_hot | 3.23 | 18.9 / 0.58 | 31.6 / 0.98 | -0.44 / +0.62 | 6.37 | 1 | 20.8 |
| ss, 1.62 V, 85 C | 1.53 | 23.1 / 1.51 | 19.4 / 1.27 | +0.04 / -0.04 | 8.31 | 1 | -0.1 |
| ff, 1.62 V, -40 C | 6.00 | 30.0 / 0.50 | 31.9 / 0.53 | -0.19 / +0.22 | 3.53 | 1 | -0.1 |

- Every turn-back case gives 0 edges for a 4 ns turn-back and 2 edges, 70 to 170 ns apart, for a 20 ns turn-back. No runt was seen.
- chg stays above 0.99·vdd when comp_en rises, at every case.
- Headroom: NMOS tail V_DS at the top crossing is 0.379 V at ss_cold, and PMOS tail V_SD at the bottom crossing is 1.30 V at ff_hot.
- Before the hold, the same testbench gave delays within 1.5 ns of these values (0.79, 0.95, 0.95, 1.58 and 0.55%, in the same order).

## Mismatch

Ten samples at tt (`--samples 10 --at temp=-40,85`, /tmp/runs/cmp/final3_mc/). Sample 4 is at the ±30 mV limit of the search at both temperatures, so it is left out. The other nine give:

| Figure | -40 C | 85 C | Drift, -40 to 85 C |
|---|---|---|---|
| Offset sigma, top | 14.8 mV | 13.9 mV | 1.2 mV sigma (-3.1 to +1.4) |
| Offset sigma, bottom | 14.7 mV | 14.0 mV | 2.2 mV sigma (-2.5 to +4.9) |

The two offsets of a sample are nearly equal and opposite (for example -21.5 and +21.2 mV), because one input-referred offset moves both trip points of vtri in the same direction. Their sum, which is what changes V_A − V_B, drifts by -2.0 to +2.4 mV from -40 to 85 C. The offset counts in the delay at the slope, so samples with a positive offset take 4.6 to 10.4% of the half period. That is a fixed amplitude shift, which trim takes out, and not a dynamic delay. chg_edges_per_crossing is 1 in every sample. Sample 4 also ends its run early in the transient, at both temperatures.

## Open

- Delay is 0.73 to 0.98% at the corners and 1.51% at ss, 1.62 V, 85 C. The last needs about 10.7 ns. The gain stage x still integrates. Gain-bounded tracking stages of gain A and time constant A·C/g_m take about n·A·C/g_m plus 0.1 V/(A^n·slope). At 0.12 mV/ns, that needs A^n of several hundred and g_m/C of about 3·10^9 per stage, for example four stages of gain 4 to 5 with 3 fF nodes and 0.5 uA each. With diode loads in weak inversion, a stage only gains above 1 if a sink takes part of its current, and the starved side then runs to the rail. A current-limited lvt diode beside a regular-Vt diode might bound it. We have not built this yet.
- The supply current is 5.9 uA at tt, 27 C, against 3.5 uA, because the real I_PTAT (80.6 nA) is higher than the old 64 nA. The present delays need this current.
- Asleep, the comparator leaks 20.8 nA at ff_hot, against 0.2 nA before the hold. A stack at L = 0.5 um took this to 3 nA, but the latch then stuck at -40 C, so it is not applied.
- The random offset is 14 to 15 mV sigma, above the 11 mV recorded earlier, because the testbench now runs at the real bias and the sample sets differ.

## Output buffer and two-strip layout (release 0.2)

With the drawn cells extracted, the conversion at ff_hot showed chg falling at the top crossing, rising again about 3 ns later and falling for good some 16 ns after that, on every period. chg was driven by one inverter straight from y, which the s2 current slews slowly, so its edge took 8 to 15 ns (10 to 90%). While chg sat near mid-supply, the reference mux and the steering switches were half on both ways, vtri and vref moved by 5 to 15 mV, and the comparator turned back. The same extraction also doubled the delay. The extracted comparator was 2 to 2.5 times slower than its schematic in comparator_ramp, because of wiring on nd_a, nd_b, x, po and y, which run on about 1 uA.

### Changes

- y now drives two inverters (xbuf1, xbuf2) ahead of the chg stage, whose drivers are wider (chg_p2 W = 2 um, chg_n1 W = 1 um). chg switches in 0.7 ns (10 to 90%) at every corner, and the mux sees one clean edge.
- xy_off holds y low while the comparator is disabled, so xbuf1 never has a floating gate and chg starts high when comp_en rises.
- xbuf1 has its threshold high (PMOS 1/0.15, NMOS 0.42/0.5). At the bottom crossing y falls slowly, because s2_p turns off only gradually as x passes po, and the high threshold catches that edge earlier.
- out_pd, out_pu and s2_p are W = 0.42 um, L = 0.5 um (were 0.5/1), which takes gate capacitance off x and po. s2_p still copies out_pu.
- s2_p has its source on vdd_fold. Asleep, x is parked at vdd and y is held low, so its lvt leakage would otherwise run through xy_off.
- xbuf2_p is hvt with L = 0.35 um. A regular 0.15 um PMOS there holds off vdd while asleep and leaked 57 nA at ff_hot (comparator alone, operating point at 85 C), against 0.16 nA now.
- The layout is two strips of the same row-and-channel form instead of one long row. The bias strip at the bottom holds the enable logic, the bias gating, the local diodes and all tail copies. The signal strip on top holds the pairs, folds, gain stage and output, so the slow nodes stay within about 30 um. Only tail_n, tail_p, pu_b, en and en_b cross between the strips, on metal3 jogs.
- The track assignment keeps the input and output of each high-gain stage off neighbouring tracks (x and y, nd_a and y, nd_b and x, po and x, y and yb, nd_a and po). A coupling there is multiplied by the stage gain. On the first two-strip cell, moving the couplings among these nodes to ground in the extracted netlist took the comparator_ramp delays at ff_hot from 54 and 86 ns to 39 and 65 ns.

The cell is 83.5 x 33.9 um (was 126 x 18.5 um) and is DRC clean in Magic and KLayout and matches the schematic in LVS. Wiring capacitance from the extraction:

| Net | Before (fF) | Now (fF) |
|---|---|---|
| nd_a | 27.9 | 16.6 |
| nd_b | 27.6 | 12.5 |
| x | 10.7 | 7.2 |
| po | 10.7 | 7.6 |
| y | 9.7 | 8.3 |
| chg | 23.5 | 7.4 |
| inn / inp | 19.4 / 18.4 | 8.9 / 9.3 |

### Results

Conversion bench with the comparator, integrator and cap_array drawn and extracted, the other blocks as schematics, run as `signoff sim build/cmp_work/hp_drawn.toml conversion --corner C --at temp=T` (the old cell through build/cmp_work/hp_old.toml). Delays are read from conversion.dat as the time from vtri crossing vref to chg crossing vdd/2, over the counted periods. The old cell at ff_hot and ss_cold gives a second chg edge at most crossings, so signoff's figures there are not meaningful (in parentheses), and the worst first-edge delay is given instead.

| Corner | Cell | Delay top / bottom (ns) | comparator_delay_pct | chg pulses under 100 ns | code_error_lsb | Active current (uA) |
|---|---|---|---|---|---|---|
| ff_hot, 85 C | old | 73 / 82 | (116) | 20 | 216 | 10.59 |
| ff_hot, 85 C | new | 33 / 49 | 1.39 | 0 | 0.11 | 10.73 |
| tt, 27 C | old | 63 / 73 | 2.01 | 0 | 0.60 | 9.44 |
| tt, 27 C | new | 52 / 46 | 1.38 | 0 | 0.08 | 9.50 |
| ss_cold, -40 C | old | 73 / 70 | (201) | 22 | 1028 | 8.04 |
| ss_cold, -40 C | new | 64 / 50 | 1.48 | 0 | 0.04 | 8.10 |

The comparator adds 0.06 uA to the active current at tt, 27 C. The powerdown bench at ff_hot with the same drawn cells (`signoff sim build/cmp_work/hp_drawn.toml powerdown --corner ff_hot`) reads 1.84 nA.

### Open

- The delay is 1.38 to 1.48% of the half period at the three corners, above the locked 1% and the 0.7% goal. ss, 1.62 V, 85 C has not been run. The wiring on the slow nodes is still worth more than the devices on them, and a mirror current of about 1 uA leaves little room for it. A larger out mirror ratio (2.4 to 2.5) gained 2 to 6 ns in comparator_ramp at tt and ss_cold for 0.5 to 0.9 uA more, so it is not applied.
- The top and bottom delays trade against each other through the trip point of y (s2_n width, xbuf1 threshold), which is a systematic offset. We left them close to balanced at tt and ss_cold.
- Mismatch has not been rerun. out_pd, out_pu and s2_p now have 0.21 um² of gate instead of 0.5 um², so their share of the random offset grows by about 1.5 times.
