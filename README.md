# habitat-probe

habitat-probe is a duty-cycled on-die temperature sensor IP for SKY130. It wakes from power-down on a rising edge of `sample`, converts temperature into a 12-bit inverse-PTAT count and goes back to sleep, holding the code on the always-on supply. The count follows N = A/T + B, and two-point trim fits A and B.

The sensor carries the slew-rate controlled triangular relaxation oscillator of a 22 nm FD-SOI current-mode design (J. S. Ege and S. H. Egge, "Design and implementation of a 0.01 mm² current-mode temperature sensor in 22 nm FD-SOI with a sensing range of -40 °C to 125 °C and 6.3 nW at 0.8 V", master's thesis, Norwegian University of Science and Technology, 2023) into bulk SKY130. A switched-capacitor beta multiplier makes a PTAT current I = V_X·C_REF·f_REF, where V_X is set by the transistor ratio K = 8 of the pair. That current slews C_OSC between two clamp voltages, va from a diode-connected pfet_01v8 and vb from a pfet_01v8_lvt, so the oscillator period is

T_osc = 2·C_OSC·(V_A − V_B) / (V_X·C_REF·f_REF)

and the logic counts a 32 MHz clock over NP = 8 periods.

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

Changes from the FD-SOI original, and why:

- The back-gate clamp pair has no bulk equivalent. It becomes a pfet_01v8 (W/L 5.1/0.35 um) and pfet_01v8_lvt (W/L 4/4 um) pair, each n-well on its own source. The ratio of 14.6 keeps va under 0.95 V at ss_cold, and the pfet_01v8's depth of inversion bends V_A − V_B against the curvature of V_X.
- The comparator is no longer PMOS-input only. No single input pair covers vb at ff_hot (0.25 V) and va at ss_cold (0.95 V) from 1.62 V, so a pfet_01v8_lvt pair and an nfet_01v8_lvt pair work side by side.
- The code register and the wake latch are low-leakage transistor latches on VDD, and the logic sits behind a header, because standard-cell flops alone would leak about 57 nA at ff_hot.

## Results

The table is spec/table.md of `signoff run signoff/habitat_probe.toml` as `.ci/run` runs it in a clean clone. The figures below were read from that run on 2026-12-24, and the same benches run one corner at a time with `signoff sim` give the same figures. The four cells of osc_core (ptat_core, cap_array, integrator, comparator) are simulated from their extraction (capacitance only) and the osc_core level's wire loads from the extraction of the whole drawn core; the other blocks are schematics with estimated wire loads, and the logic runs through d_cosim. signoff therefore marks each row "on the schematic", though every figure below includes the drawn core. The verdict is SIGNOFF OPEN: 7 of 18 rows met, and every other row stands in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| conversion_typical: code against the measured periods, tt at -40, 27 and 85 C | 2 LSB | 0.56 LSB | tt, 27 C | met |
| conversion_every_corner: the same at every corner | 2 LSB | 0.88 LSB | ss_cold | met |
| wake_up: power_up to a period settled within 0.1% | 25 us | 19.4 us | ff_hot | met (13.4 us at tt) |
| active_current: analog supply current, 1.8 V, 27 C, tt | 10 uA | 9.57 uA | tt | met |
| comparator_delay: share of the half period | 1% | 1.51% | ss_cold | missed (1.32% at tt) |
| power_down_current: whole IP at 85 C | 20 nA | 1.78 nA | ff_hot | met |
| supply_sensitivity: period change, 1.62 to 1.98 V, 27 C | 0.2% | 0.56% | ff_hot | missed (0.22% at ss_cold) |
| stability: phase margin of each buffer with its real load | 45 deg | 64.0 deg | ff_hot | met |
| start_up: zero-current state and supply ramp to 90% current | 10 us | 6.51 us | ss_cold | met |
| inaccuracy_two_point, resolution, count_cold, model_agreement | | | | the model is not built yet |
| logic_bench, logic_reset, flow_setup_slack, flow_hold_slack, flow_violations | | | | not built yet |
| energy_per_conversion (stretch) | 1 nJ | 2.44 nJ | ff_hot | missed |
| inaccuracy_one_point (stretch) | 3 C | | | the model is not built yet |

signoff/osc_core.toml judges the drawn core alone in the same run: DRC in Magic and KLayout, LVS, and two rows of the project's own on its extracted netlist with schematic clamps and buffers, the settled period against the project's band of 5 to 9 us and chg pulses under 100 ns (none). Its planted layout fault, a C_OSC unit drawn onto c_ref, fails LVS. Its verdict is SIGNOFF PASS.

Drawing the core moved three rows the wrong way. The comparator's slow nodes carry 8 to 17 fF of wiring, the extracted c_ref is about 13% larger than C_REF's units so I_PTAT and every copy rose, and couplings that scale with vdd were added to c_ref and vtri. The active current came back under its limit once the noc's dead-time stages lost their gate loads and each buffer two tail units (doc/notes/active-current.md), and wake-up once the copies' vbp filter was halved (doc/notes/wake-up-settling.md). On the schematic the comparator delay read 0.73 to 0.95% and the supply sensitivity 0.09 to 0.16% (doc/notes/comparator-rework.md, doc/notes/supply-sensitivity.md, doc/notes/osc-core-layout.md).

On the extracted core, hp_analog alone (the transfer bench) stays within ±0.48 C after a two-point trim at 0 and 70 C, read at -40, 27 and 85 C at every corner (doc/notes/transfer-record.md). Over ten mismatch samples the residual at -40 C lies between −2.00 and +1.45 C, with no runt on ctrl in 90 runs (doc/notes/mismatch-record.md). Both are design runs outside CI.

## Ports and supplies

| Port | Direction | Domain | Function |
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

clk_ref and clk_s must run from the rising edge of sample until idle rises, and may stop otherwise. A conversion takes about 65 us at 85 C and 105 us at -40 C at the typical corner.

## Using it

Two commands do all the set-up on a machine with the tools below:

```
make conversion    # builds the logic for d_cosim, runs one conversion at tt and prints the code and its figures
make test          # the whole check: own tests, the RTL testbench, then signoff run on every configuration
```

`make transfer` runs hp_analog alone from -40 to 85 C in 5 C steps at every corner and prints the residual of a two-point trim at 0 and 70 C, split into the core (V_X), the buffered clamps (V_A − V_B), the comparator (overshoot beyond the references) and the rest. `make mismatch` runs ten fixed-seed samples at -40, 0 and 70 C at every corner and prints each sample's residual at -40 C and its runts on ctrl (pulses under 100 ns). Both use every core unless CORES is set, and take tens of minutes, so neither is part of `make test`.

`make layout` draws osc_core and its four cells into build/layout (seconds), and `make test` and the simulation targets call it first, because every bench simulates the four drawn cells from their extraction. `make png` renders doc/osc_core.png.

`make conversion` runs the conversion testbench once at the typical corner and 27 C, and prints the code, the overflow bit and every figure of the run (about 8 minutes). `make test` ends with one line of counts. CI (`.ci/run`) installs what it uses and calls `make test`.

The specification is judged by `signoff`, the project's sign-off command, against signoff/habitat_probe.limits.toml (a copy of the locked limits). Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN, and each pending row is still run and printed.

## Tools

| Tool | Used for |
|---|---|
| signoff | the sign-off: runs every bench at every corner and holds each figure to its limit |
| ngspice 45 with XSPICE and d_cosim | every bench; the logic runs inside it through d_cosim |
| Verilator 5 | compiles the logic for d_cosim (through ngspice's vlnggen script) |
| Icarus Verilog | the RTL testbench tests/rtl/hp_logic_tb.sv |
| Tcl 8.6 with tcltest | the conversion and transfer measurements, their tests and the test driver |
| g++, make | the d_cosim library and the build |
| Magic 8.3 | draws osc_core from the kit's device generators (layout/*.tcl), extracts the osc_core level's wire loads; signoff runs its DRC and extraction |
| Netgen | LVS, run by signoff |
| KLayout | DRC, run by signoff, and the layout picture doc/osc_core.png (`make png`) |
| SKY130 PDK (sky130A) under $PDK_ROOT | sky130_fd_pr devices, sky130_fd_sc_hd cells, and the Magic and KLayout set-up |

## Conversion sequence

| State | Outputs of the logic | Leaves when |
|---|---|---|
| WAKE | power_up, startup, set_tri | 32 cycles (1 us) |
| SETTLE | power_up, set_tri, comp_en from cycle 320; set_tri drops two cycles after comp_en | cycle 800 (25 us) after WAKE began |
| MEASURE | power_up, comp_en; the sample counter runs from the first falling ctrl edge to the eighth after it; ctrl takes a new level only after three equal samples, so no pulse shorter than two cycles counts | 8 periods counted, or saturation, or a watchdog of 5120 cycles (code 4095, overflow 1) |
| STORE | store for one cycle | then DONE |
| DONE | done | the wake latch clears, vdd_sw falls, idle rises |

The watchdog allows 4095 counts plus one full period from MEASURE entry, because the count starts only at the first ctrl edge.

## Operating point

These figures are schematic runs of release 0.1 (the bias testbench, doc/notes/code-window.md, and the conversion testbench of that release), made before the core's output filter, its c_ref dummy and the new clamp pair. They move I_PTAT up by 4 to 7% and reshape V_A − V_B (doc/notes/supply-sensitivity.md, doc/notes/transfer-curvature.md), and will be replaced from the transfer runs. The transfer record (doc/notes/transfer-record.md) gives the counts of the present schematic from -40 to 85 C at every corner. Drawn and extracted, the period at tt, 27 C is 6.64 us against 6.25 us on the schematic, because vtri carries more wiring than c_ref (doc/notes/osc-core-layout.md).

| Corner | I_PTAT at 27 C | V_A − V_B at -40 / 27 / 85 C | c0 | c1 |
|---|---|---|---|---|
| tt | 80.6 nA | 0.354 / 0.313 / 0.278 V | 0.494 V | -0.605 mV/K |
| ss (1.62 V) | 94.9 nA | 0.256 / 0.217 / 0.183 V | 0.394 V | -0.589 mV/K |
| ff (1.98 V) | 67.6 nA | 0.446 / 0.404 / 0.369 V | 0.591 V | -0.620 mV/K |

V_X of the beta multiplier sits 22 to 28% above V_T ln 8 in the kit's models, so I_PTAT is about 80 nA at 27 C rather than 64 nA. V_A − V_B falls with temperature at every corner, which widens the code window. With C_OSC = 15 units (750 fF) the window from the corner fits is N(27 C, tt) between 1010 (resolution of 0.25 C at ss) and 2260 (4095 counts at -40 C, ff), and the design sits at 1504 by the fit and 1637 in the transistor conversion at 27 C.

| Stage | Figure | ss_cold at va | ss_cold at vb | ff_hot at va | ff_hot at vb |
|---|---|---|---|---|---|
| clamp levels | va, vb | 0.955 V | 0.700 V | 0.621 V | 0.253 V |
| comparator NMOS tail | V_DS | 0.377 V | 0.159 V | 0.237 V | 0.007 V |
| comparator PMOS tail | V_SD | 0.072 V | 0.269 V | 1.001 V | 1.295 V |
| ota_buffer_n tail | V_DS | 0.419 V | 0.420 V | 0.251 V | 0.252 V |
| ota_buffer_p tail | V_SD | 0.201 V | 0.201 V | 1.196 V | 1.199 V |

Each comparator pair is meant to decide one crossing only: the NMOS pair the va crossing, the PMOS pair the vb crossing. The tail of the pair that is not deciding collapses (0.007 V for the NMOS tail at vb, ff_hot, and 0.072 V for the PMOS tail at va, ss_cold), and it recovers within the half period before its own crossing. At their own crossings the comparator tails keep 0.24 to 0.38 V at ff_hot and ss_cold, ota_buffer_n's tail keeps 0.25 V at ff_hot, and ota_buffer_p's tail only 0.20 V at ss_cold. The thresholds behind these margins were not extracted per device, so the 150 mV rule is not yet checked as a margin beyond saturation.

## Status

The whole sensor is on transistors, with the logic running in ngspice through d_cosim, and it converts at every corner. osc_core is drawn (doc/osc_core.png): its four cells are simulated from their own extraction in every bench, the osc_core level's wire loads come from the extraction of the whole core, and signoff/osc_core.toml judges the drawn core alone (DRC in Magic and KLayout, LVS, its extracted netlist simulated, a planted layout fault). Rows not yet met, and parts of the specification not built yet, stand in signoff/pending with their figures and reasons. The main open points are these:

- comparator_delay: 1.32 to 1.51% of the half period extracted, against 1% (0.73 to 0.95% on the schematic). The comparator gives one clean chg edge a crossing, but its fold and gain nodes run on about 1 uA against 8 to 17 fF of wiring (doc/notes/comparator-rework.md). The comparator also carries most of the mismatch spread at -40 C.
- supply_sensitivity: 0.22 to 0.56% extracted, against 0.2%. The worst coupling, c_ref beside the phases at the osc_core level, is gone, and the rest is not traced yet (doc/notes/supply-sensitivity.md).
- The f_REF pull: through 6.5 us the mean period still bends by up to 0.04% from a smooth fit, and single periods scatter by 0.04 to 0.13% (doc/notes/wake-up-settling.md).
- The range crossings are recorded in doc/notes/crossings.md, where the comparator delay at ss, 1.62 V, 85 C reads 1.17% on the schematic.
- The model, the logic's reset bench and the OpenROAD flow, the datasheet and the planted faults that come with them are not built yet.

The design notes in doc/notes/ record each failure met so far with its cause and fix, and doc/design_review.rst keeps the review of the plan and of release 0.1.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; hp_analog, osc_core and habitat_probe are the levels above; osc_core_wires.spice is generated by layout/wires.tcl |
| layout/ | the Magic Tcl of osc_core: one file a drawn cell, the placement and wiring of osc_core, the wire-load generator and the KLayout picture script |
| rtl/ | hp_fsm, hp_counters, hp_logic and the d_cosim wrapper hp_cosim |
| benches/ | the sign-off benches; benches/blocks/ holds the block benches used while designing |
| benches/lib/ | the conversion measurements (Tcl), read by the conversion bench's post script |
| signoff/ | the configurations (habitat_probe and the drawn osc_core), the locked limits and the pending list |
| tests/ | tcltest tests of the measurements and the wire-load generator, the RTL testbench, planted faults and test cases |
| doc/ | the design review table and one note a design failure, with cause and fix |
