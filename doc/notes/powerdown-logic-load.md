# Power-down with the synthesised logic on vdd_sw

The power-down bench loads vdd_sw with the 19 output drivers of hp_logic only, so the header's drain never sees the logic's own leakage. To close that gap, `make logic-netlist` writes hp_logic as a netlist of sky130_fd_sc_hd cells (Yosys with read_slang, flow/logic_spice.tcl), and we placed it on vdd_sw in a copy of the power-down bench, with rst_sw_n from aon_ctrl and enable from the host.

## What the runs showed

Two runs at tt, 85 C were made outside CI, one with enable from the host and one with enable held low:

| Run | current_na | vdd_sw at the end (V) | Wall time |
|---|---|---|---|
| enable from the host | 590.9 | 0.856 | 49 min 53 s |
| enable held low | 629.5 | 0.851 | 48 min 27 s |

Both read about 30 times the 20 nA of the power-down row, against 1.78 nA at ff_hot without the logic. vdd_sw does not collapse once the header is off but stays near 0.85 V, so some path keeps the logic powered. The path has not been found yet. The bench's own clock and the code outputs are the first suspects, since any input that sits high on a cell whose supply has fallen can feed it through the cell's protection and well junctions in the kit's models.

Three more runs at tt, 85 C left out the conversion, so that the IP sleeps from reset with vdd_sw off from the start, and fed the netlist's clock input through a kit buffer on the bench supply. Each averaged the IP's supply current over the second half of its run, at a 50 ns maximum step:

| Run | Length | current_na | vdd_sw | Wall time |
|---|---|---|---|---|
| clock input held low | 40 us | 1.02 | | about 15 min |
| clock input running at 32 MHz | 40 us | stopped at 30.5 us by its 50-minute limit | | 50 min |
| clock input running at 32 MHz | 20 us | 0.61 | at most 0.12 V from 10 to 20 us | about 37 min |

Asleep from reset, the logic's own cells therefore leak little, and a running clk_s does not pump vdd_sw up. The 591 nA after a conversion comes from a path that the conversion leaves behind, and the state of the logic or of aon_ctrl when the header turns off is the next place to look.

Each run after a conversion took about 50 minutes of one thread, against the 30 minutes that signoff allows a run, so the logic load cannot stay in the CI bench as it is.

## Where this leaves D7

The power-down bench in CI is unchanged and still loads vdd_sw with the output drivers only. Its power_down_current row passes there, but these runs show that the figure does not yet include the logic, and that with it the current is far over the limit until the path is found. This is the first item for the work after this release.
