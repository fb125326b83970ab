# Sign of the V_A − V_B drift

The ratioed clamp pair was meant to cancel a rising V_A − V_B. In simulation V_A − V_B falls by 0.59 to 0.62 mV/K at every corner, and the pfet_01v8 to lvt W/L ratio only moves the slope by about 0.1 mV/K between 10 and 20. The lvt threshold falls faster with temperature than the pfet_01v8 threshold, which dominates the n·V_T·ln(ratio) term.

No ratio in the allowed range flattens the pair, so we took a ratio of 20, which gives the lowest va (0.955 V at ss_cold, -40 C). A negative c1 widens the code window instead of narrowing it (see the note on the code window).

Seen in the bias testbench swept from -40 to 85 C at tt, ss_cold and ff_hot.

The ratio is now 14.6 (pfet_01v8 W = 5.1 um, L = 0.35 um against an lvt of W = 4 um, L = 4 um), chosen for the curvature of the transfer rather than the slope (doc/notes/transfer-curvature.md). V_A − V_B still falls, by 0.52 mV/K at every corner.
