# Power-down with the synthesised logic on vdd_sw

The power-down bench loads vdd_sw with the 19 output drivers of hp_logic only, so the header's drain never sees the logic's own leakage. To close that gap, `make logic-netlist` writes hp_logic as a netlist of sky130_fd_sc_hd cells (Yosys with read_slang, flow/logic_spice.tcl), and we placed it on vdd_sw in a copy of the power-down bench, with rst_sw_n from aon_ctrl and enable from the host.

## What the runs showed

Two runs at tt, 85 C were made outside CI, one with enable from the host and one with enable held low:

| Run | current_na | vdd_sw at the end (V) | Wall time |
|---|---|---|---|
| enable from the host | 590.9 | 0.856 | 49 min 53 s |
| enable held low | 629.5 | 0.851 | 48 min 27 s |

Both read about 30 times the 20 nA of the power-down row, against 1.78 nA at ff_hot without the logic. vdd_sw was still near 0.85 V when the window closed, a level at which the path below draws hundreds of nA.

Three more runs at tt, 85 C left out the conversion, so that the IP sleeps from reset with vdd_sw off from the start, and fed the netlist's clock input through a kit buffer on the bench supply. Each averaged the IP's supply current over the second half of its run, at a 50 ns maximum step:

| Run | Length | current_na | vdd_sw | Wall time |
|---|---|---|---|---|
| clock input held low | 40 us | 1.02 | | about 15 min |
| clock input running at 32 MHz | 40 us | stopped at 30.5 us by its 50-minute limit | | 50 min |
| clock input running at 32 MHz | 20 us | 0.61 | at most 0.12 V from 10 to 20 us | about 37 min |

Asleep from reset, the logic's own cells therefore leak little, and a running clk_s does not pump vdd_sw up.

Each run with the netlist after a conversion took about 50 minutes of one thread, against the 30 minutes that signoff allows a run, so the logic load cannot stay in the CI bench as it is.

## The path

aon_ctrl has no pull-down on vdd_sw (only the header's drain and the gates of its vdd_sw detector sit on it), so once the header turns off vdd_sw decays through the leakage of its loads alone. While comp_en is low the comparator's output stage (xchg_p1, on vdd_sw) holds chg at vdd_sw. chg drives the integrator's chg inverter (xchg_ip/xchg_in) and dn NOR (xdn_p1/xdn_n1), which sit on VDD, so both conduct from VDD for as long as vdd_sw sits part-way between the rails. Asleep from reset vdd_sw starts at 0 and the path stays off.

An operating point of hp_analog alone, asleep (power_up, startup, set_tri, comp_en and clk_ref low) with vdd_sw held by a source, shows it. These are `signoff sim` runs of a throwaway deck on 2026-12-25, osc_core's cells extracted, the other blocks from their schematics; the deck is not kept. chg follows vdd_sw in each.

| Corner | VDD current, vdd_sw at 0 V | at 0.6 V | at 0.8 V | Share in the chg inverter and the dn gate at 0.8 V |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.23 nA | 357 nA | 955 nA | 494 and 461 nA |
| ss, 1.62 V, 85 C | 0.39 nA | 378 nA | 426 nA | 349 and 77 nA |

Practically all of the VDD current flows through those two gates.

The output drivers alone, the load of the CI power-down bench, show the same current after a conversion. The CI bench keeps both clocks running after idle (benches/lib/ip_host.inc), and vdd_sw then passes through mid-supply sooner. A copy of the bench in which both clocks stop when idle rises (a B-source gates the clk_ref buffer's input and a d_and gates clk_s with idle), run to 600 us, meets the current later, because vdd_sw decays more slowly. Each row is one `signoff sim` run at 85 C on 2026-12-25, osc_core's cells extracted, time-weighted 5 us means of the IP's supply current; the copy is not kept.

| Run at 85 C | Window, 40 to 60 us after idle | vdd_sw when the window closes | Over 20 nA, us after idle, from 5 us on | Peak of the 5 us mean |
|---|---|---|---|---|
| CI bench, clocks running, ss, 1.62 V | 1.09 nA | 0.135 V | 10 to 30 | 0.86 uA |
| clocks stopped, tt, 1.8 V | 11.5 nA | 0.244 V | 10 to 45 | 3.39 uA |
| clocks stopped, ss, 1.62 V | 10.1 nA | 0.997 V | 60 to 185 | 1.16 uA |
| clocks stopped, ff, 1.98 V | 1.78 nA | 0.062 V | 5 to 10 | 4.30 uA |

The first 5 us after idle, where the header turns off, read 66 to 82 nA in every run but ff, where the header's turn-off and the crowbar overlap (4.30 uA, the peak in that row). With the clocks stopped at ss, 1.62 V, 85 C the window still reads 10.1 nA, but it closes while vdd_sw sits at 1 V, and the current then stays over the row's 20 nA for about 125 us. In every other row the 5 us mean is under 20 nA from 45 us after idle on, and settles near 1 to 2 nA.

## Where this leaves D7

The power-down bench in CI is unchanged: it loads vdd_sw with the output drivers only and keeps both clocks running after idle, and its power_down_current row passes there. After a conversion the row holds only under both of those conditions. With the logic's cells on vdd_sw, or with the clocks stopped at idle, the current goes far over the limit through the path above. No fix is drawn yet.
