# Supply sensitivity of the oscillator period

The period rises with the supply because I_PTAT falls. The core's phi1 switch XS1 leaves half its channel charge on c_ref when it opens, and XS2 then dumps that charge to vss. The lost charge offsets part of the C_REF · V_X that the switched capacitor takes from c_f in every f_REF cycle. It grows with the phi1 swing, so the switched capacitor conducts less as vdd rises. The second part is ota_buffer_n, whose offset grows by 2.7 mV from 1.62 to 1.98 V. Together they account for the whole rise.

## Split at tt, 27 C

Over 1.62 to 1.98 V the period rises by 2.27%. The supply bench reports the largest deviation from the 1.8 V period (1.25% at tt in the same runs), which is about half of that. Effects on the period are linear estimates and add up to 2.29%.

| Part | 1.62 V | 1.8 V | 1.98 V | Change of the part | Effect on the period (%) |
|---|---|---|---|---|---|
| Period (us) | 6.3503 | 6.4185 | 6.4960 | | +2.27 |
| I_PTAT in the clamp unit copy XPA (nA) | 82.25 | 81.65 | 80.97 | −1.57% | +1.58 |
| V_X on c_f, part of I_PTAT (mV) | 66.53 | 66.52 | 66.50 | −0.05% | +0.05 |
| I_PTAT / V_X, part of I_PTAT | | | | −1.52% | +1.53 |
| Integrator sink against source current | 0.9923 | 0.9935 | 0.9942 | +0.19% | −0.10 |
| Ramp slopes against the integrator currents | | | | | −0.07 |
| V_A − V_B at the clamps (mV) | 312.41 | 312.47 | 312.54 | +0.04% | +0.04 |
| ota_buffer_n offset, va_buf − va (mV) | 1.07 | 2.45 | 3.80 | +2.73 mV | +0.87 |
| ota_buffer_p offset, vb_buf − vb (mV) | −0.51 | −0.60 | −0.60 | −0.09 mV | +0.03 |
| Comparator delay, top crossing (ns) | 23.4 | 21.4 | 20.7 | | |
| Comparator delay, bottom crossing (ns) | 24.3 | 24.8 | 25.4 | | |
| Overshoot of vtri beyond va_buf and vb_buf, both crossings (mV) | 4.99 | 4.98 | 4.81 | −0.18 mV | −0.06 |

The dominant cause is the XS1 channel charge. It accounts for about 70% of the rise (+1.58 of 2.27%), and ota_buffer_n accounts for most of the rest (+0.87%). The comparator, the clamps and the mirrors each stay under 0.1%.

The charge explains the size of the I_PTAT change. XS1 (W = 0.84 um, L = 0.5 um) holds about 3.5 fF of gate over vdd − V_X − V_T. Half of that, over a 0.36 V step at 2 MHz, is 1.3 nA, or 1.5% of I_PTAT. V_X itself hardly moves, so the pair and the PMOS mirror are not involved. XS1D sits on c_f only, and nothing takes the charge back on the c_ref side.

In ota_buffer_n, xin_p drains into the diode xload_d at about vdd − 0.7 V, while xin_n drains into the output at va. Only xin_p's V_DS follows the supply, which gives 7.6 mV/V of offset. Cascoding the loads does not help (run E below), because the loads are not what moves.

The sink current gains 0.19% against I_PTAT because XP2, which feeds the vbn diode, is uncascoded and its V_SD follows vdd. This is the mirror term, and it is five times its 0.02% budget.

## Candidate changes

Each was tried in a copy of the cells at 1.62 and 1.98 V. E, F and G include A.

| Run | Change | I_PTAT (%) | va_buf − va (mV) | Sink / source (%) | Period (%) |
|---|---|---|---|---|---|
| Base | none | −1.57 | +2.73 | +0.19 | +2.27 |
| D | XS1 and XS1D gates driven with a fixed 1.8 V swing (behavioural sources, diagnosis only) | +0.02 | +2.71 | +0.27 | +0.52 |
| A | half-size dummy XS1DR (nfet_01v8, W = 0.42 um, L = 0.5 um) on c_ref, gate on phi1_b | +0.09 | +2.70 | +0.25 | +0.28 |
| E | A, plus pfet_01v8_lvt cascodes (W = 2 um, L = 2 um) over xload_d and xload_o, ideal gate at vdd − 0.6 V | +0.09 | +3.27 | +0.25 | +0.38 |
| F | A, plus nfet_01v8 cascodes (W = 4 um, L = 1 um) over xin_p and xin_n, ideal gate at 1.0 V | +0.09 | +0.60 | +0.25 | −0.17 |
| G | A, plus the F cascodes gated by vbnc, plus XP2 cascoded on vbpc and vbnc moved to its own unit copy | +0.09 | +0.23 | +0.02 | −0.13 |

The columns give each change over 1.62 to 1.98 V. We propose these changes:

- In ptat_core, add the dummy of run A next to XS1D. It holds the charge that XS1 leaves on c_ref through phi2 and returns it to c_f at the next phi1. I_PTAT then rises from 82.3 to 86.6 nA at 1.62 V, close to C_REF · f_REF · V_X, and the period falls by about 5.5%, so C_OSC and the code window (doc/notes/code-window.md) must be revisited.
- In ota_buffer_n, add NMOS cascodes over xin_p and xin_n with their gates on vbnc (1.15 V at tt). The pair then keeps about 0.18 V of V_DS. Gated at 1.0 V (run F), it kept only 58 mV and rejected the supply 2.6 times worse.
- For the mirror term, feed XNB from XP2 through a cascode on vbpc, and bias XNBC from its own unit copy of vbp into a unit diode. XNBC stacked on XNB is what left no room for that cascode. In run G, XP2 keeps 0.38 V of V_SD at 1.62 V.

With all three, the period changes by −0.13% over the full range. What is left is I_PTAT (+0.09%, so −0.09% on the period) and a smaller overshoot at 1.98 V (−0.11%). The bench figure at 1.8 V was not run.

Still open for these changes:

- only tt at 27 C was simulated, so the ss_cold figure (1.46%) and ff_hot are not covered
- cascode headroom in ota_buffer_n at ff_hot, where va is near 0.6 V
- the buffer's phase margin with its new node
- start-up, and the extra unit copy (87 nA) in the active current

## Core changes applied

ptat_core now holds the dummy of run A as XS1DR and feeds the sink copies from their own cascoded unit copy (XP3, XP3C into the diode XNO on vbn), while XP2 keeps the core's cascode bias and vbnc (doc/notes/fref-pull.md). At L = 0.5 um the dummy overshot, and I_PTAT rose by 0.18% at tt and 0.24% at ff from 1.62 to 1.98 V, so XS1DR is 0.43 um long. The figures below come from the bias testbench on the schematic, with the unit copy xpu for I_PTAT and the cascoded NMOS copy xnu for the sink side, at 27 C.

| Process | I_PTAT at 1.62 / 1.98 V (nA) | I_PTAT change (%) | Sink / source change (%) |
|---|---|---|---|
| tt | 84.736 / 84.724 | −0.014 | +0.019 |
| ss | 98.371 / 98.356 | −0.015 | +0.018 |
| ff | 72.371 / 72.394 | +0.032 | +0.023 |

`signoff sim signoff/habitat_probe.toml bias --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=27`

At ss_cold (1.62 V, -40 C), XP3 keeps 201 mV and XP3C 614 mV of V_DS beyond saturation. The period figures of the supply testbench were not rerun, because the comparator and buffers were being changed at the same time.

I_PTAT from the same testbench at the corners' own supplies (`signoff sim signoff/habitat_probe.toml bias --corner tt,ss_cold,ff_hot --at temp=-40,27,85`):

| Corner | -40 C (nA) | 27 C (nA) | 85 C (nA) | V_X at 27 C (mV) |
|---|---|---|---|---|
| tt, 1.8 V | 67.34 | 84.81 | 100.66 | 66.61 |
| ss, 1.62 V | 78.30 | 98.37 | 116.69 | 66.95 |
| ff, 1.98 V | 57.34 | 72.39 | 86.09 | 66.25 |

I_PTAT at 27 C is 5.2% (tt), 3.7% (ss) and 7.1% (ff) above the figures before the change, so the code window of doc/notes/code-window.md moves.

## Runs

benches/supply.sp at tt, 27 C, with the maximum step at 4 ns, was run as one deck a supply. In a scratch copy of the cells, 0 V sense sources were added in series with XPAC, XPBC, XP0C, XNB, xsrc_casc and xsnk. Periods come from ctrl falling edges 4 to 6, as in the bench. Voltages and currents are averaged over 25 f_REF cycles from the first clk_ref edge after the fourth falling edge. A comparator delay is the time from vtri crossing vref to chg at vdd/2, averaged over the crossings in the window.

f_REF edges near a crossing sometimes stall vtri − vref for 20 to 30 ns. Single delays therefore scatter by several nanoseconds. The overshoot row is taken from the peaks of vtri, so it is the more robust figure for the comparator.

## The drawn core

With ota_buffer_n cascoded from vbnc (doc/notes/buffer-supply.md) the supply bench reads 0.093, 0.162 and 0.085% at tt, ss_cold and ff_hot on the schematic. With the four cells of osc_core extracted and the osc_core level's generated wire loads it read 1.39, 0.90 and 1.66%.

The cause was in the osc_core level. ptat_core's c_ref pin sits between phi1 and phi2_b, and c_ref's metal2 drop ran the whole height of the bottom channel beside them to carry the port, with 1.28 and 1.39 fF of coupling. Each phase edge then puts a charge of C·vdd on c_ref while it floats, as the channel charge of XS1 did before XS1DR. All cells on the schematic with those two capacitors taken out of the wire loads, the bench read 0.127% at tt (run in a scratch copy, with the release 0.1 comparator).

c_ref's track is now the one next to the cells, and its port drops from cap_array instead, so the couplings are 0.14 and 0.26 fF. The bench then reads 0.46%, 0.27% and 0.57% at tt, ss_cold and ff_hot, extracted (`signoff sim signoff/habitat_probe.toml supply --corner C`, 2026-12-24). The rest has not been traced to a net yet. Candidates are the couplings of the phases to c_ref inside ptat_core, and of the integrator's switch drives to vtri, whose charge also scales with vdd.

Three attempts are recorded for this row: the c_ref-side dummy in the core, the cascoded ota_buffer_n (both halves, then one), and the c_ref track of the drawn core.

## Figure of the supply bench

The figures above are the largest deviation from the 1.8 V period, each period the mean of two single periods, so they show about half of the change over the range. The supply testbench now runs to 100 us at each supply and takes each period as the mean of the eight periods that a conversion counts, from the same falling ctrl edge at all three supplies (the first edge the logic counts after MEASURE entry at 1.8 V). It prints period_change_pct as (longest − shortest) / period at 1.8 V.

| Corner, 27 C | 1.62 V (us) | 1.8 V (us) | 1.98 V (us) | period_change_pct |
|---|---|---|---|---|
| tt | 6.6182 | 6.6377 | 6.6765 | 0.879 |
| ss | 5.2445 | 5.2508 | 5.2657 | 0.404 |
| ff | 8.0475 | 8.0901 | 8.1318 | 1.041 |

Extracted core, `signoff sim signoff/habitat_probe.toml supply --corner C` with C each of tt, ss_cold and ff_hot, one run at each corner, 2026-12-24. The bench keeps its 4 ns step and the default reltol. A deck at 1 ns and reltol 1e-4 reads 0.65% at tt, and its split into I_PTAT, the copies, the buffers and the comparator is in the note "Supply split on the extracted core". That split traces the change to the coupling of c_ref to the clock phases in the drawn core.
