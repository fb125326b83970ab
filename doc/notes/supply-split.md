# Supply split on the extracted core

The period is T = C_OSC · ΔV · (1/I_up + 1/I_dn). ΔV is the swing of vtri between its peaks, that is V_A − V_B at the buffers plus the comparator overshoot at both ends. I_up and I_dn are the integrator's source and sink currents as they reach vtri, and both are unit copies of I_PTAT, which the core sets to about C_REF · f_REF · V_X. A change of the period with the supply therefore splits into the swing and the two currents, and each current into V_X, the switched capacitor's effective conductance I_PTAT/V_X and the ratios of the copies.

We split the change over 1.62 to 1.98 V at tt, 27 C, on the extracted core (the four osc_core cells from their extraction, the osc_core level's generated wire loads, the other blocks from their schematics).

## Split at tt, 27 C

Currents and levels are means over the eight periods that a conversion counts. The share is the part of the period change that each row carries, in % of the 1.8 V period. A current's share is its change over the range relative to the row above it, weighted by the time its ramp takes.

| Quantity | 1.62 V | 1.8 V | 1.98 V | Share of the change (%) |
|---|---|---|---|---|
| Period, eight-period mean (us) | 6.62173 | 6.64003 | 6.66491 | +0.650 in all |
| V_X, mean on c_f (mV) | 66.885 | 66.887 | 66.860 | +0.036 |
| I_PTAT in the core branch XP1 (nA) | 95.786 | 95.400 | 94.975 | +0.814 beyond V_X |
| I_PTAT of the unit copy XP3 (nA) | 95.786 | 95.400 | 94.977 | −0.003 against XP1 |
| Source copy xsrc, rising ramps (nA) | 95.365 | 94.941 | 94.482 | +0.041 against XP3 |
| Source current into vtri through xsteer_up (nA) | 95.303 | 94.871 | 94.409 | +0.007 against xsrc |
| Sink copy xsnk, falling ramps (nA) | 95.239 | 94.822 | 94.372 | +0.033 against XP3 |
| Sink current out of vtri through xsteer_dn (nA) | 95.623 | 95.338 | 94.983 | −0.121 against xsnk |
| V_A − V_B at the buffers (mV) | 303.599 | 303.708 | 303.817 | +0.070 |
| Comparator overshoot, both ends together (mV) | 8.191 | 7.506 | 7.404 | −0.253 |
| Rest (charge on vtri from other paths, C_OSC against voltage) | | | | +0.026 |

Almost all of the change sits in the switched capacitor. I_PTAT falls by 0.85% while V_X moves by only −0.04%, so the charge that c_ref takes from c_f in each f_REF cycle falls as the supply rises. The copies follow XP3 to within 0.1%, and vbn sits 0.49 mV lower at 1.98 V than at 1.62 V (610.48 against 610.96 mV) only because XNO carries XP3's lower current. The comparator gets faster with the supply and its overshoot falls by 0.79 mV, which takes 0.25% off the period. The buffers add +0.07%.

## Couplings that carry it

c_ref floats between its discharge by phi2 and its connection to c_f by phi1, and it couples to all four phase lines, which swing the full vdd_sw. Counting the charge on c_ref over one cycle, the charge taken from c_f is C_REF · V_X − vdd · (C_phi1 + C_phi2_b − C_phi2 − C_phi1_b). The lines that are high at the end of phi1 (phi1, phi2_b) return charge to c_f, and the lines that were high at the end of phi2 (phi2, phi1_b) take it.

| Coupling to c_ref | Inside ptat_core (fF) | osc_core level wires (fF) | Sign in the sum |
|---|---|---|---|
| phi1 | 0.597 | 0.14 | + |
| phi2_b | 0.334 | 0.26 | + |
| phi2 | 0.101 | 0.15 | − |
| phi1_b | 0.136 | | − |
| Net | 0.694 | 0.25 | 0.944 |

0.944 fF over the 0.36 V range is 0.34 fC against 47.7 fC per cycle (95.4 nA at 2 MHz), or 0.71% of I_PTAT. This is an estimate from the extracted capacitances. About three quarters of it is inside the drawn ptat_core, mostly c_ref against phi1. The couplings of c_f to the phases do not count, because c_f is never left floating and their charge averages out over a cycle.

To check the estimate, we ran the same deck with the seven coupling capacitors of c_ref and c_f to the phases removed from ptat_core's extraction (0.60, 0.33, 0.14, 0.10, 0.09, 0.04 and 0.001 fF) and the three c_ref couplings removed from the level's wires. The table below compares the two decks.

| Quantity over 1.62 to 1.98 V | Extracted | Phase couplings of c_ref and c_f removed |
|---|---|---|
| Period change (%) | +0.650 | −0.080 |
| I_PTAT change in XP1 (%) | −0.851 | −0.132 |
| I_PTAT at 1.8 V (nA) | 95.40 | 98.56 |
| Period at 1.8 V (us) | 6.6400 | 6.4252 |
| Overshoot share (%) | −0.253 | −0.267 |

The couplings therefore carry 0.72% of the 0.85% I_PTAT change, close to the estimate. They also hold I_PTAT 3.3% low at 1.8 V, so a layout that removes them shortens the period by about 3.2% and moves the code window. Without them the comparator overshoot is the largest term left (−0.27%), and it is partly offset by the source copy and the buffers.

A drawn c_ref must therefore see a net phase coupling (phi1 + phi2_b − phi2 − phi1_b) well under 0.2 fF, by shielding it or by routing each phase beside its complement so that the pair cancels.

## Deck and commands

The deck is the supply bench's own run folder at tt (`signoff sim signoff/habitat_probe.toml supply --corner tt --out /tmp/supB_tt`, 2026-12-24), split into one deck per supply with `.param supply` fixed at 1.62, 1.8 or 1.98 V. Each deck runs `.tran 1n 82u 0 1n` with `.option reltol=1e-4` and signoff's start-up file (single thread), and writes its nodes with wrdata. 0 V sense sources were put in series with these extracted devices:

- ptat_core: XP1 (X74), XP3 (X61) and XNO (X54)
- integrator: xsrc (X7), xsnk (X21), xsteer_up (X4) and xsteer_dn (X35)

The window is the one the bench counts, eight periods from the same falling ctrl edge at every supply (supply::first_counted and supply::edges). Currents of XP1, XP3 and V_X are means over the window. The source currents are means over the rising ramps (chg high), and the sink currents over the falling ramps. The buffer levels are means of va_buf over the second half of each rising ramp and of vb_buf over the second half of each falling ramp, where vref has settled on them. The swing is the mean of vtri's peaks minus the mean of its troughs, and the overshoot is the swing less V_A − V_B.

The supply bench itself, at its 4 ns step and the default reltol, reads 0.88% at tt. The 1 ns, 1e-4 deck reads 0.65%, in line with the numerical floor of the 1.98 V run (see the note "Numerical floor of the oscillator period").
