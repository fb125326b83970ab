# habitat-probe datasheet

habitat-probe is a duty-cycled on-die temperature sensor IP for SKY130. A rising edge of `sample` wakes it from power-down. It converts temperature into a 12-bit inverse-PTAT count N = A/T + B, stores the code on the always-on supply and goes back to sleep. Two-point trim fits A and B.

The sensor carries the slew-rate controlled triangular relaxation oscillator of a 22 nm FD-SOI current-mode design (J. S. Ege and S. H. Egge, "Design and implementation of a 0.01 mm² current-mode temperature sensor in 22 nm FD-SOI with a sensing range of -40 °C to 125 °C and 6.3 nW at 0.8 V", master's thesis, Norwegian University of Science and Technology, 2023) into bulk SKY130. A switched-capacitor beta multiplier makes I_PTAT = V_X·C_REF·f_REF. Unit copies of that current slew C_OSC between the buffered clamp voltages V_A and V_B, and the logic counts a 32 MHz clock over NP = 8 oscillator periods.

```
 sample ──► aon_ctrl (VDD): wake latch, pfet_01v8_hvt header ──► vdd_sw, isolation, logic reset
                │                                                   │
 q[12:0] ◄── code_register (VDD, 13 latches) ◄── store ── hp_logic (SystemVerilog on vdd_sw)
                                                                    │ power_up startup set_tri comp_en
 clk_ref 2 MHz ──► noc ──phi1/phi2──► ptat_core ◄── cap_array (C_REF, C_F)
                                        │ vbp vbpc vbn vbnc
            ┌───────────────┬───────────┼──────────────┐
        clamp_ref      ota_buffer_n/p   integrator ◄── cap_array (C_OSC)
        va, vb ──────► va_buf, vb_buf ──► vref, vtri ──► comparator ──► chg ──► ctrl
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | | 1.8 V ±10%, always on |
| vss | supply | | ground |
| rst_n | input | VDD | low clears the wake latch and sets the code register to 4095 with overflow (no data) |
| enable | input | VDD | low aborts a conversion at once and keeps the last code |
| sample | input | VDD | a rising edge wakes the sensor; a held level does not wake it again |
| clk_ref | input | VDD | 2 MHz reference for the switched capacitor |
| clk_s | input | vdd_sw | 32 MHz sample clock of the logic |
| idle | output | VDD | high while the sensor sleeps; rises when the code is stored |
| q[11:0] | output | VDD | code N |
| q[12] | output | VDD | overflow: the count saturated or the watchdog ended the conversion |

clk_ref and clk_s must run from the rising edge of sample until idle rises. They may stop after that, but the power-down row then fails after a conversion (see Known limits).

## Operating conditions

| Parameter | Min | Typical | Max |
|---|---|---|---|
| vdd | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -40 C | 27 C | 85 C |
| clk_ref | | 2 MHz | |
| clk_s | | 32 MHz | |

The design is judged at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). Rows over temperature reach -40 and 85 C at each corner.

## Characteristics

Every figure below comes from `signoff run signoff/habitat_probe.toml` in the clean-clone CI run (`.ci/run`) of commit debe8e0 on 2026-12-24. "Transistors" in the source column means the four osc_core cells (ptat_core, cap_array, integrator, comparator) simulated from their extraction, with the osc_core level's wire loads from the extraction of the whole drawn core, and the other blocks from their schematics with estimated wire loads. signoff therefore reports these rows as met or missed "on the schematic". "Model" means the real-number model, fitted in the same run from block decks of those same cells, with the logic counting. The margin is the distance to the limit, negative where the row misses.

| Row | Quantity | Limit | Figure | Margin | Worst at | Source | Status |
|---|---|---|---|---|---|---|---|
| conversion_typical | Code against the counted periods, tt at -40, 27 and 85 C | ≤ 2 LSB | 0.235 LSB | 1.765 LSB | tt temp=27 | transistors | met |
| conversion_every_corner | Code against the counted periods, every corner | ≤ 2 LSB | 0.8446 LSB | 1.155 LSB | ss_cold | transistors | met |
| wake_up | power_up to a period settled within 0.1% | ≤ 25 us | 19.44 us | 5.56 us | ff_hot | transistors | met |
| active_current | Active analog current, 1.8 V, 27 C, tt | ≤ 10 uA | 9.573 uA | 0.4269 uA | tt temp=27 | transistors | met |
| comparator_delay | Comparator delay, share of a half period | ≤ 1.0 % | 1.515 % | -0.5148 % | ss_cold | transistors | missed, pending |
| power_down_current | Power-down current of the whole IP at 85 C | ≤ 20 nA | 1.785 nA | 18.22 nA | ff_hot temp=85 | transistors | met asleep from reset and, after a conversion, with the clocks running; fails after a conversion with the clocks stopped |
| supply_sensitivity | Period change over 1.62 to 1.98 V at 27 C | ≤ 0.2 % | 0.8028 % | -0.6028 % | ff_hot temp=27 | transistors | missed, pending |
| stability | Phase margin of each clamp buffer | ≥ 45 deg | 63.99 deg | 18.99 deg | ff_hot | transistors | met |
| start_up | Self-biased blocks to 90% of their current | ≤ 10 us | 6.51 us | 3.49 us | ss_cold | transistors | met |
| inaccuracy_two_point | Inaccuracy after trim at 0 and 70 C, 5 mismatch samples a corner | ≤ 2.0 C | 0.9253 C | 1.075 C | ff_hot sample 5 | model | met |
| resolution | Resolution at 27 C, NP = 8 | ≤ 0.25 C | 0.1434 C | 0.1066 C | ss_cold | model | met |
| count_cold | Count at -40 C before saturation | ≤ 4095 LSB | 2893 LSB | 1202 LSB | ff_hot | model | met |
| model_agreement | Model period against the transistors, corner temperature | ≤ 0.25 % | 0.0636 % | 0.1864 % | ss_cold | model and transistors | met |
| logic_bench | Failures of the self-checking logic testbench | ≤ 0 | 0 | 0 | no corner | RTL (Icarus) | met |
| logic_reset | Outputs unknown after reset or power-up | ≤ 0 | 0 | 0 | no corner | RTL (Icarus) | met |
| flow_setup_slack | Setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 19.28 ns | 19.28 ns | no corner | routed logic (OpenROAD) | met |
| flow_hold_slack | Hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.1004 ns | 0.1004 ns | no corner | routed logic (OpenROAD) | met |
| flow_violations | Routing, DRC and antenna violations | ≤ 0 | 0 | 0 | no corner | routed logic (OpenROAD) | met |
| inaccuracy_one_point | Inaccuracy after one-point trim at 27 C (stretch) | ≤ 3.0 C | 4.696 C | -1.696 C | ff_hot sample 4 | model | missed, stretch |
| energy_per_conversion | Analog energy per conversion (stretch) | ≤ 1.0 nJ | 2.445 nJ | -1.445 nJ | ff_hot | transistors | missed, stretch |
| overflow_cold | Overflow reported at -40 C | ≤ 0 | 0 | 0 | tt | model | met |
| model_agreement_tt_ends | Model against transistors, tt at -40 and 85 C | ≤ 0.25 % | 0.0462 % | 0.2038 % | tt temp=85 | model and transistors | met |
| model_agreement_ss_cold_warm | Model against transistors, ss_cold at 27 and 85 C | ≤ 0.25 % | 0.0299 % | 0.2201 % | ss_cold temp=27 | model and transistors | met |
| model_agreement_ff_hot_cool | Model against transistors, ff_hot at -40 and 27 C | ≤ 0.25 % | 0.0602 % | 0.1898 % | ff_hot temp=27 | model and transistors | met |

The verdict of that run is SIGNOFF OPEN: comparator_delay and supply_sensitivity miss and stand in signoff/pending with their figures, and every other row is met. The two stretch rows gate nothing. signoff/osc_core.toml, which judges the drawn core alone (DRC, LVS and its own rows), ended in SIGNOFF PASS in the same run.

Other figures of the same run at tt, 27 C: code 1699, mean period 6.6376 us, active current 9.57 uA, conversion time from sample to idle 80.0 us, analog energy 1.85 nJ. At tt the conversion takes 108.8 us at -40 C and 68.9 us at 85 C.

## Conversion sequence and timing

| State | Outputs of the logic | Leaves when |
|---|---|---|
| WAKE | power_up, startup, set_tri | 32 cycles (1 us) |
| SETTLE | power_up, set_tri, comp_en from cycle 320; set_tri drops two cycles after comp_en | cycle 800 (25 us) after WAKE began |
| MEASURE | power_up, comp_en; the sample counter runs from the first falling ctrl edge to the eighth after it | 8 periods counted, or saturation, or a watchdog of 5120 cycles (code 4095, overflow 1) |
| STORE | store for one cycle | then DONE |
| DONE | done | the wake latch clears, vdd_sw falls, idle rises |

ctrl takes a new level only after three equal samples, so no pulse shorter than two cycles is counted. The watchdog allows 4095 counts plus one full period from MEASURE entry, because the count starts only at the first ctrl edge. A conversion takes about 25 us plus nine oscillator periods, 68.9 us at 85 C, 80.0 us at 27 C and 108.8 us at -40 C at tt in the run of the characteristics.

## Trim

The count follows N = A/T + B with T in kelvin.

- Two-point trim reads N1 and N2 at known temperatures T1 and T2 (0 and 70 C in the characteristics) and sets A = (N1 − N2)/(1/T1 − 1/T2) and B = N1 − A/T1.
- One-point trim reads N0 at a known T0 (27 C), keeps B at its design value of −756 and sets A = (N0 − B)·T0.

Temperature then follows from a code as T = A/(N − B). One LSB is 0.10 to 0.14 C at 27 C, depending on the corner.

## Operating point

The model bench prints the terms of the period equation from its block deck at 27 C, each the nominal run at its corner in the clean-clone CI run of commit debe8e0 on 2026-12-24:

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| Capacitance on vtri, C (fF) | 996.7 | 1129.9 | 874.3 |
| V_A − V_B at the comparator, ΔV (mV) | 303.6 | 242.4 | 364.6 |
| Source current, I_up (nA) | 91.86 | 105.97 | 79.00 |
| Sink current, I_down (nA) | 91.32 | 105.63 | 78.32 |
| Delay at the top crossing, t_top (ns) | 43.76 | 49.44 | 38.48 |
| Delay at the bottom crossing, t_bottom (ns) | 39.55 | 36.16 | 47.67 |
| Charge taken off the top overshoot, q_top (fC) | 7.81 | 6.46 | 8.82 |
| Charge taken off the bottom overshoot, q_bottom (fC) | 4.03 | 3.99 | 4.11 |
| va_buf (mV) | 765.8 | 794.7 | 736.1 |
| V_X on C_F (mV) | 66.87 | 67.28 | 66.54 |
| Period of the deck (ns) | 6644.2 | 5249.9 | 8113.4 |

Each corner's column is at its own process and supply, all at 27 C. The period equation below gives back each deck's period from these terms, and the fit over the five temperatures holds the deck periods within 0.05, 0.06 and 0.12% at tt, ss_cold and ff_hot (fit_error_pct).

The period equation of the model is

T = C·ΔV/I_up + C·ΔV/I_down + t_top·(1 + I_up/I_down) + t_bottom·(1 + I_down/I_up) − q_top/I_down − q_bottom/I_up

where t_top and t_bottom are the comparator's delays from the vref crossing to the chg edge (negative where its offset exceeds its overshoot) and q_top and q_bottom the charge that each chg edge takes off the overshoot. Every term is a quadratic in temperature fitted at -40, 0, 27, 70 and 85 C.

## Temperature noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the temperature noise is an estimate from .noise on each block at its operating point, taken at the real core's I_PTAT and summed by how each source moves the counted interval (doc/notes/temperature-noise.md). The .noise deck runs on the sparse solver, because KLU breaks .noise. It is not a sign-off row and no CI run makes it.

| Corner, temperature | N | Slope (LSB/C) | σ of N (LSB) | σ_T, noise from 1 Hz (C) | σ_T with the core's switched capacitor (C) |
|---|---|---|---|---|---|
| tt, -40 C | 2399 | −13.5 | 1.45 | 0.107 | 0.110 |
| tt, 27 C | 1683 | −8.13 | 1.12 | 0.137 | 0.141 |
| tt, 85 C | 1283 | −5.69 | 1.95 | 0.342 | 0.343 |
| ss_cold | 1909 | −11.4 | 1.57 | 0.138 | 0.139 |
| ff_hot | 1599 | −6.58 | 2.38 | 0.362 | 0.364 |

These are one `signoff sim` run each of the noise bench (benches/blocks/noise.sp) on 2026-12-24, with the extracted integrator and comparator and the schematic clamps and buffers. The largest terms are the 1/f noise of the integrator's sink copy and of the comparator's two input pairs. At 85 C the comparator's linearised response peaks near 10 MHz and sets most of the figure, which we doubt for a crossing that lasts a few tens of nanoseconds. Keeping only the crossing noise below 1 MHz gives 0.165 C at tt, 85 C and 0.167 C at ff_hot as a lower bound. Quantisation of the 32 MHz count adds about 0.41 LSB rms (0.05 C at tt, 27 C).

## Plots

Each plot is drawn by doc/plots/plots.tcl (`make plots`) from the run folder of the clean-clone CI run of commit debe8e0 on 2026-12-24, and its footer names the bench and the source.

![Transfer N(T) at the three corners](plots/transfer.png)

![Residual after two-point trim over mismatch samples](plots/residual.png)

![Period against supply](plots/supply.png)

![Wake-up](plots/wakeup.png)

![Power-down current](plots/powerdown.png)

The power-down plot averages the supply current over each clk_ref cycle, because every clk_ref edge draws a short spike. The row's figure is the mean from 40 to 60 us after idle rises.

![Layout of osc_core](osc_core.png)

## Changes from the 22 nm FD-SOI design

- The back-gate clamp pair has no bulk equivalent. It becomes a pfet_01v8 (W/L 5.1/0.35 um) and pfet_01v8_lvt (W/L 4/4 um) pair, each n-well on its own source. The ratio of 14.6 keeps va under 0.95 V at ss_cold, and the pfet_01v8's depth of inversion bends V_A − V_B against the curvature of V_X.
- The comparator is no longer PMOS-input only. No single input pair covers vb at ff_hot (0.25 V) and va at ss_cold (0.95 V) from 1.62 V, so a pfet_01v8_lvt pair and an nfet_01v8_lvt pair work side by side, each deciding one crossing.
- The logic sits on vdd_sw behind a pfet_01v8_hvt header, and only the wake latch and the 13 code bits stay on VDD as low-leakage transistor latches with isolation gates, because standard-cell flops alone would leak about 57 nA at ff_hot.
- The copies of I_PTAT see a low-pass filter from the core's mirror gate and a separate vbn diode, and vss shields in cap_array separate c_osc from c_ref and c_f, because the 2 MHz ripple pulled the period toward whole f_REF cycles.
- For the supply, c_ref carries a dummy switch on XS1, the sink copies come from a cascoded unit copy, and ota_buffer_n's input drain sits under an lvt cascode. The drawn core still misses the supply row, through c_ref's coupling to the phase lines.
- The start-up branch is a set of long nfet_01v8 pull-downs driven by the logic's startup pulse during WAKE, in place of a resistor branch, and the IP uses no res_xhigh_po, since ngspice loses its temperature coefficient and its noise.

## Known limits

- comparator_delay misses at every corner (1.32 to 1.51% of a half period against 1%, extracted). The comparator's fold and gain nodes run on about 1 uA against 8 to 17 fF of wiring. The model carries the delay and the offset inside its terms, so the trim rows see their effect.
- supply_sensitivity misses at every corner (0.39 to 0.80% over 1.62 to 1.98 V against 0.2%). Almost all of it is in I_PTAT, through the 0.94 fF that couples c_ref's net to the four phase lines of the drawn core (doc/notes/supply-split.md).
- The one-point trim (stretch) reaches 4.7 C in a mismatch sample at ff_hot, because the comparator's offset enters as a delay, a time that the gain of a one-point trim cannot remove (doc/notes/model-mismatch.md). Two-point trim holds 0.93 C at worst over the model's five samples a corner. In the ten-sample transistor record one sample reaches -2.00 C at ss_cold, -40 C (doc/notes/mismatch-record.md), so the row has little margin over mismatch.
- The analog energy per conversion (stretch) is 1.3 to 2.4 nJ against 1 nJ, set by the fixed 25 us SETTLE window.
- After a conversion the power-down row holds only while the clocks keep running after idle, and only with the output drivers alone on vdd_sw. With the clocks stopped at idle it fails even then: at ss, 1.62 V, 85 C the bench's window, 40 to 60 us after idle, still reads 10.1 nA, but the supply current then passes 20 nA from about 60 to 185 us after idle and reaches 1.16 uA (5 us mean). With the logic's cells on vdd_sw it fails at tt, 85 C (591 nA). vdd_sw has no pull-down once the header is off, and while it decays through mid-supply chg, held at vdd_sw by the disabled comparator, keeps the integrator's chg inverter and dn gate on VDD conducting. With the clocks running the same current flows earlier, 10 to 30 us after idle at ss, 1.62 V, 85 C, and is over when the window opens (doc/notes/powerdown-logic-load.md).
- Single periods scatter by 0.02 to 0.07% over a run (scatter_transistors_pct of the agreement bench) through the pull toward f_REF, so the model is compared on the mean of the eight counted periods.
- The temperature noise estimate is 0.11 to 0.14 C at -40 and 27 C and up to 0.36 C at 85 C (see Temperature noise), above 0.1 C.
- Only the four osc_core cells are drawn. The clamps, buffers, noc, aon_ctrl, code_register and isolation gates are simulated from their schematics with estimated wire loads.
