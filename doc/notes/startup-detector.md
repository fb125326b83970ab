# Start-up detector

Three start-up attempts failed before the present one.

- A kick that pulled only vbp low left vbpc at vdd, because the cascode bias is fed from N0's gate. The cascodes stayed off and the core stuck at zero current after the kick (bias testbench, tt). The kick now pulls vbp, vbpc and C_F low.
- A detector that compared the leakage of a PMOS copy with an always-off lvt NMOS could not decide at ss_cold. Both currents were at the fA level, the simulator's gmin set the node at 0.81 V and the core never started (startup testbench, case a, ss_cold). No leakage ratio works from ss_cold to ff_hot, where the same devices leak a thousand times more.
- The present detector uses a 5 fF switched capacitor clocked by phi1 and phi2 as a pull-up of about 10 nA, against a quarter-size N0 copy. With only the node's own capacitance, each pump stroke lifted kick0 by about 0.5 V and the first kick inverter drew 70 nA of crossover current on every cycle (bias testbench, tt). A 9 fF capacitor on kick0 and a kick inverter with a weak pull-up and a trip point near 0.5 V removed it.

The pump only runs while clk_ref runs, which the sensor guarantees from wake-up until idle.
