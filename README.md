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

The datasheet (doc/datasheet.md) gives the pins, operating conditions, conversion sequence, trim, operating point and plots, and records each change from the FD-SOI design with its reason.

## Results

The table is what `signoff run signoff/habitat_probe.toml` read in the clean-clone CI run (`.ci/run`) of commit debe8e0 on 2026-12-24, which took 2547 s of wall time on 8 cores. Rows marked model come from the real-number model, fitted in the same run from block decks of the drawn cells. The four cells of osc_core (ptat_core, cap_array, integrator, comparator) are simulated from their extraction and the osc_core level's wire loads from the extraction of the whole drawn core, so signoff marks transistor rows "on the schematic" because the clamps, buffers, noc and aon blocks are schematics with estimated wire loads. The verdict is SIGNOFF OPEN: every row is met except comparator_delay and supply_sensitivity, which stand in signoff/pending, and the two stretch rows, which gate nothing.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| conversion_typical | ≤ 2 LSB | 0.235 LSB | tt temp=27 | transistors | met |
| conversion_every_corner | ≤ 2 LSB | 0.8446 LSB | ss_cold | transistors | met |
| wake_up | ≤ 25 us | 19.44 us | ff_hot | transistors | met |
| active_current | ≤ 10 uA | 9.573 uA | tt temp=27 | transistors | met |
| comparator_delay | ≤ 1.0 % | 1.515 % | ss_cold | transistors | missed, pending |
| power_down_current | ≤ 20 nA | 1.785 nA | ff_hot temp=85 | transistors | met asleep from reset and, after a conversion, with the clocks running; fails after a conversion with the clocks stopped |
| supply_sensitivity | ≤ 0.2 % | 0.8028 % | ff_hot temp=27 | transistors | missed, pending |
| stability | ≥ 45 deg | 63.99 deg | ff_hot | transistors | met |
| start_up | ≤ 10 us | 6.51 us | ss_cold | transistors | met |
| inaccuracy_two_point | ≤ 2.0 C | 0.9253 C | ff_hot sample 5 | model | met |
| resolution | ≤ 0.25 C | 0.1434 C | ss_cold | model | met |
| count_cold | ≤ 4095 LSB | 2893 LSB | ff_hot | model | met |
| model_agreement | ≤ 0.25 % | 0.0636 % | ss_cold | model and transistors | met |
| logic_bench | ≤ 0 | 0 | no corner | RTL (Icarus) | met |
| logic_reset | ≤ 0 | 0 | no corner | RTL (Icarus) | met |
| flow_setup_slack | ≥ 0 ns | 19.28 ns | no corner | routed logic (OpenROAD) | met |
| flow_hold_slack | ≥ 0 ns | 0.1004 ns | no corner | routed logic (OpenROAD) | met |
| flow_violations | ≤ 0 | 0 | no corner | routed logic (OpenROAD) | met |
| inaccuracy_one_point | ≤ 3.0 C | 4.696 C | ff_hot sample 4 | model | missed, stretch |
| energy_per_conversion | ≤ 1.0 nJ | 2.445 nJ | ff_hot | transistors | missed, stretch |
| overflow_cold | ≤ 0 | 0 | tt | model | met |
| model_agreement_tt_ends | ≤ 0.25 % | 0.0462 % | tt temp=85 | model and transistors | met |
| model_agreement_ss_cold_warm | ≤ 0.25 % | 0.0299 % | ss_cold temp=27 | model and transistors | met |
| model_agreement_ff_hot_cool | ≤ 0.25 % | 0.0602 % | ff_hot temp=27 | model and transistors | met |

signoff/osc_core.toml judges the drawn core alone in the same run: DRC in Magic and KLayout, LVS, and two rows of the project's own on its extracted netlist. Its planted layout fault, a C_OSC unit drawn onto c_ref, fails LVS. Its verdict is SIGNOFF PASS.

Four faults are planted and must be caught: the start-up branch left open (start_up row), the integrator's unit copies drawn at twice their length (count_cold row, doc/notes/count-cold-fault.md), a C_OSC unit drawn onto c_ref (LVS of osc_core) and the watchdog put back at 4096 cycles (logic_bench row).

## Using it

Two commands do all the set-up on a machine with the tools below:

```
make conversion    # builds the logic for d_cosim, runs one conversion at tt, 27 C and prints the code and its figures
make test          # the whole check: own tests, the RTL testbench, then signoff run on every configuration
```

`make conversion` takes a few minutes. It exits 0 once the conversion has run and printed its code, and lists any row that the run missed as information, since the verdict belongs to `make test`. `make test` ends with one line of counts, and CI (`.ci/run`) installs what it uses and calls it.

`make layout` draws osc_core and its four cells into build/layout in seconds, and `make test` and the simulation targets call it first. `make transfer` runs hp_analog alone from -40 to 85 C at every corner and splits the residual of a two-point trim into core, buffers, comparator and the rest. `make mismatch` runs ten fixed-seed samples at every corner. Both take tens of minutes and are not part of `make test`. `make flow` takes hp_logic through the stock OpenROAD flow into build/flow. `make plots RUN=build/signoff/habitat_probe` draws the datasheet's plots from the run folder of a `signoff run`, and `make png` renders the layout picture doc/osc_core.png.

## Trim

The count follows N = A/T + B with T in kelvin. A two-point trim reads N1 and N2 at two known temperatures T1 and T2 (0 and 70 C in the rows), and sets A = (N1 − N2)/(1/T1 − 1/T2) and B = N1 − A/T1. A one-point trim reads a single code N0 at a known T0 (27 C in the stretch row), keeps B at its design value of −756 (the fit of the model at tt, nominal), and sets A = (N0 − B)·T0. In both cases the temperature follows from a code as T = A/(N − B).

## Sign-off

The specification is judged by `signoff`, the project's sign-off command, against signoff/habitat_probe.limits.toml (a copy of the locked limits). Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN, and each pending row is still run and printed.

## Tools

| Tool | Used for |
|---|---|
| signoff | the sign-off: runs every bench at every corner and holds each figure to its limit |
| ngspice 45 with XSPICE and d_cosim | every bench; the logic runs inside it through d_cosim |
| Verilator 5 | compiles the logic for d_cosim (through ngspice's vlnggen script) |
| Icarus Verilog | the RTL testbenches and the real-number model with the logic |
| Yosys with read_slang | the logic's netlist of kit cells (`make logic-netlist`), for the power-down runs with the logic on vdd_sw (doc/notes/powerdown-logic-load.md) |
| OpenROAD-flow-scripts in $FLOW_HOME | the routed logic on sky130hd |
| Tcl 8.6 with tcltest | the measurements, the model's fit, their tests and the test driver |
| g++, make | the d_cosim library and the build |
| Magic 8.3 | draws osc_core from the kit's device generators (layout/*.tcl) and extracts the osc_core level's wire loads; signoff runs its DRC and extraction |
| Netgen | LVS, run by signoff |
| KLayout | DRC, run by signoff, and the layout picture (`make png`) |
| gnuplot-nox (Debian) | the datasheet's plots (`make plots`) |
| SKY130 PDK (sky130A) under $PDK_ROOT | sky130_fd_pr devices, sky130_fd_sc_hd cells, and the Magic and KLayout set-up |

## Status

Every row of the specification has a bench and a figure, and every planted fault is caught. What is still open stands in signoff/pending with its figures and the runs that made them:

- comparator_delay: 1.32 to 1.51% of a half period against 1%, extracted, with three attempts recorded (doc/notes/comparator-rework.md).
- supply_sensitivity: 0.39 to 0.80% over 1.62 to 1.98 V against 0.2%, almost all in I_PTAT through c_ref's coupling to the phase lines (doc/notes/supply-split.md), with three attempts recorded.
- powerdown_logic_load: the power-down bench does not yet load vdd_sw with the logic's whole cell netlist (design review D7, doc/notes/powerdown-logic-load.md). The output drivers alone already fail the row after a conversion with the clocks stopped at idle, through chg and the integrator's gates on VDD.

CI takes about 42 minutes on 8 cores, against the 30 minutes aimed for (design review F5 and G1).

The design notes in doc/notes/ record each failure met so far with its cause and fix, and doc/design_review.rst keeps the reviews of the plan and of each release.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; hp_analog, osc_core and habitat_probe are the levels above; osc_core_wires.spice is generated by layout/wires.tcl |
| layout/ | the Magic Tcl of osc_core: one file a drawn cell, the placement and wiring of osc_core, the wire-load generator and the KLayout picture script |
| rtl/ | hp_fsm, hp_counters, hp_logic, the d_cosim wrapper hp_cosim and the real-number model hp_analog_model |
| flow/ | the OpenROAD flow's configuration, constraints and grid, and the script that writes the logic's netlist of kit cells |
| benches/ | the sign-off benches; benches/blocks/ holds the block benches used while designing |
| benches/lib/ | the measurements and the model's block decks and fit (Tcl), read by the benches |
| signoff/ | the configurations (habitat_probe and the drawn osc_core), the locked limits and the pending list |
| tests/ | tcltest tests of the measurements and the wire-load generator, the RTL testbench, planted faults and test cases |
| doc/ | the datasheet, its plots and their script, the design review table, and one note a design failure, with cause and fix |
