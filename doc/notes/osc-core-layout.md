# osc_core drawn

osc_core is drawn by `make layout`: layout/osc_core.tcl sources one Magic Tcl file a cell (ptat_core, cap_array, integrator, comparator), each built from the kit's device generators, then places the four cells in a row and wires the osc_core level on metal2 drops and one metal3 track a net. layout/wires.tcl then extracts osc_core and its four cells with capacitance only, and writes the wire loads of the osc_core level alone to build/layout/osc_core_wires.spice, which circuits/osc_core_wires.spice must equal. GDS and extraction stay in build/.

| Cell | Size (um) | Drawn as |
|---|---|---|
| ptat_core | 72.88 x 97.49 | rows of switches, pair (N0 in the centre of its eight N1 units, 3 x 3), bias and cascodes, mirror (XP2, XP0, XP1, XP3 at equal pitch between dummies); the filter MIMs in a column beside the pair |
| cap_array | 99.5 x 74.7 | 11 x 8 units of 5 x 5 um; C_REF and C_OSC common-centroid in the 7 x 4 core, C_F around it, 12 dummies at the corners; vss shields between the top-plate tracks |
| integrator | 67.11 x 22.73 | one PMOS and one NMOS row with a channel between them |
| comparator | 125.96 x 18.53 | the same, with both input pairs drawn ABBA between dummies and their tail copies on both sides |
| osc_core | 385.45 x 122.69 | ptat_core, cap_array, integrator, comparator left to right, bias lines across the top, the other nets in the bottom channel |

Inside the transistor cells the metal2 tracks of each channel are assigned by the cell's own script, one net a track, in the order the devices are listed. No general router is used.

## Parasitics that moved the design

Three effects of the drawn core were found by simulating the extracted cells, and two were mended in the layout.

- Start-up: kick0 first carried 28.7 fF of wiring and start_up at ss_cold rose to 10.01 us. The start-up group now sits together (doc/notes/startup-kick-wiring.md).
- f_REF pull: in the first drawing of the array, c_osc coupled to c_ref by 8.05 fF and to c_f by 7.9 fF, in the metal4 tracks between the rows. c_ref swings by V_X at 2 MHz, so vtri took a 0.7 mV staircase at f_REF, and on the 0.1 mV/ns ramp each crossing moved by several ns with the clock phase. Single periods scattered by ±0.25% (conversion bench, ff_hot, 85 C, ptat_core, cap_array and integrator extracted). The tracks now run between vss bars, with c_osc to c_ref at 0 fF and c_osc to c_f at 0.13 fF, and the same run scatters by ±0.03%.
- Gain: the wiring of vtri (the array's c_osc tracks, the integrator and the comparator input) is larger than that of c_ref, so the period rises by about 10 to 16% over the schematic. The array itself is balanced: (16 units + c_osc wiring) / (12 units + c_ref wiring) is 16/12 within 0.003%. The rest comes from the integrator's and comparator's share of vtri, which the two-point trim removes, and the count at ff, 1.62 V, -40 C keeps its margin (doc/notes/crossings.md).
