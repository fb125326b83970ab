# Logic reset released at 58% of the switched supply

The first aon_ctrl released rst_sw_n when vdd_sw had reached only 1.05 V (58% of VDD) in the aon bench at tt, with 20 pF on vdd_sw. The detector is a NAND of the wake latch and vdd_sw on VDD, and its threshold was set by a pull-down as strong as its pull-up.

A static gate on VDD cannot switch above about VDD minus the pfet threshold, so we only weakened the pull-down (nfet L = 4 um) and doubled the pfet. rst_sw_n now rises at 1.25 V at tt, 1.36 V at ff_hot and 1.15 V at ss_cold (69 to 71% of VDD). The logic's two-flop reset synchroniser adds two sample-clock cycles before the first state change, by which time vdd_sw is above 90% in the same bench.
