# Beta multiplier headroom at ss_cold

The first core had N0 as a plain diode and a cascode on N1 that copied N0's V_DS. At ss_cold the unit PMOS needs about 1.16 V of V_SG at 50 to 75 nA, so the PMOS diode node vbp sits near 0.44 V. N1 would need its drain near 0.6 V to match N0's V_DS, which does not fit under vbp.

Both pair devices now have cascodes with their gates on vbn, and N0 is diode-connected through its cascode. N0 and N1 both run at about 0.12 to 0.19 V of V_DS, matched within a few mV. Their margin over V_DSAT is 77 to 140 mV, under the 150 mV rule, but both stay in weak inversion where 4 V_T is enough for saturation.

The same corner put the cascode of the vbn feed into triode (V_DS 97 to 219 mV short), because the stacked NMOS diodes lift vbnc to about 1.4 V. The feed is now a single unit PMOS and the top diode is an nfet_01v8_lvt, which leaves 250 mV of margin at ss_cold, -40 C.

Seen in the bias testbench at ss_cold, -40 to 85 C, through the printed V_DS − V_DSAT margins.
