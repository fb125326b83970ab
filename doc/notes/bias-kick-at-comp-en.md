# Bias kicked when the comparator was enabled

In the first supply runs at tt, va and vb fell by about 0.1 V just after comp_en rose, vbpc dropped to 0.03 V, and the first periods after wake-up were off by tens of percent (supply run, tt, 27 C, single periods 0.8 to 6.4 us).

The comparator connected its tail gates to vbp and vbn through pass switches enabled by comp_en. Its sixteen PMOS tail units held about 2.3 pF of gate, precharged to vdd, which is more than the 1.2 pF filter on vbp, so the charge sharing knocked the whole beta multiplier off its operating point in the middle of SETTLE.

The bias pass switches now follow pu, so the comparator biases up with everything else at power_up, and comp_en only releases its output. The tails were later moved onto local diodes (doc/notes/wake-up-settling.md), which also removed the per-crossing kicks.
