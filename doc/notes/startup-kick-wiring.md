# Start-up node kick0 and its wiring

The start-up pump of ptat_core charges kick0 with 5 fF strokes (XCPUMP) at 2 MHz against XCKICK (2 x 2 um MIM, about 9 fF), and the inverter XKP1/XKN1 trips near 0.5 V. The first drawing of ptat_core ran kick0, kick1 and kick on three metal3 spines along the cell's left edge, from the pump at the bottom to the start-up pull-downs under the mirror. Extracted with capacitance only, kick0 carried 28.7 fF of wiring, kick1 30.4 fF and kick 31.9 fF. The wiring on kick0 tripled its capacitance, so the pump needed about three times the strokes, and start_up at ss_cold rose from 6.5 us on the schematic to 10.01 us against 10 us.

The start-up group (XPS1, XPS2, XNKOFF, XCPUMP, XCKICK, XNDET, XKP1, XKN1) now sits together in the switch row, and only kick, which the inverter XKP2/XKN2 drives, and XNDET's gate na, a diode node, run far. kick0 carries 4.5 fF of wiring, kick1 4.0 fF, kick 11.6 fF and pump 2.5 fF.

| | kick0 wiring (fF) | start_up tt (us) | start_up ss_cold (us) | start_up ff_hot (us) |
|---|---|---|---|---|
| schematic | 0 | | 6.5 | |
| first drawing | 28.7 | 8.51 | 10.01 | 8.01 |
| start-up group together | 4.5 | 5.51 | 6.51 | 5.01 |

Figures from the extracted ptat_core and cap_array (`signoff sim` of the startup bench at the three corners with the two cells' layout keys set, other cells on the schematic).
