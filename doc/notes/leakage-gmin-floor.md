# Leakage figures carry a gmin floor

ngspice puts gmin (1e-12 S by default) across every junction, which adds about 1 to 2 pA a node at full supply. In the code_register bench at ss_cold, where the devices leak almost nothing, the register reads 0.165 nA, and 0.018 nA with gmin set to 1e-15 S.

We keep the default gmin in every bench, so the printed leakage is an upper bound. At ff_hot the register reads 0.42 nA (0.24 nA with gmin at 1e-15 S), and aon_ctrl with 19 iso_and gates reads 0.34 nA (0.21 nA). For a whole-IP power-down figure the floor grows with the node count, and should be kept in mind against the 20 nA limit.
