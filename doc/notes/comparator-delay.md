# Comparator delay

The comparator keeps the first-cut structure. A diode-loaded preamplifier (a pfet_01v8_lvt pair for the vb crossing, an nfet_01v8_lvt pair folded onto the same diodes for the va crossing) feeds the mirror stage at x and po, and the replica stage at y trips where x equals po. The preamplifier gain is about 1, so x works as an integrator. On the real ramp the delay is set mostly by how fast x can cover the last 0.1 to 0.2 V to po, which is set by the current in the out branches and the capacitance on x and y.

The delay now meets the 1% limit at every corner. No crossing reaches the 0.5% target. Five of the six are between 0.52 and 0.63%, and the bottom crossing at ff_hot is at 0.95%.

## Changes

- The PMOS tail has 16 unit copies instead of 8. The out branches mirror the diode current, so the x current doubles with it.
- out_pd, out_pu and s2_p are W = 0.5 um, L = 1 um (half the first cut). This takes gate capacitance off po and x.
- chg_p2 and chg_n1 are minimum size, so y carries less load. The bench delay is taken at chg with its 30 fF load, so it includes this slower edge.
- The bench finds the static trip point of each crossing by bisection on operating points and prints offset_top_mv and offset_bottom_mv. A DC sweep can't be used because ngspice hands the sweep value to `time` in the ramp sources.

## Results

From comparator_ramp. Supply current is the average over the run, one instance, including vdd_sw.

| Corner | Top delay (ns) | Top (% of half period) | Bottom delay (ns) | Bottom (% of half period) | delay_pct | Supply top / bottom (uA) |
|---|---|---|---|---|---|---|
| tt | 29.0 | 0.52 | 35.6 | 0.63 | 0.63 | 4.63 / 3.93 |
| ss_cold | 39.7 | 0.55 | 38.4 | 0.53 | 0.55 | 3.24 / 3.04 |
| ff_hot | 20.1 | 0.55 | 35.0 | 0.95 | 0.95 | 6.02 / 5.23 |

The first cut gave 1.08%, 0.79% and 1.57% in the same order, at 3.1 uA at tt.

The comparator draws 4.6 uA at tt, above the 3 to 4 uA plan. With about 1.5 uA for the rest of the analog, the total stays under 10 uA, and we accept this because the extra tail current is what brings the bottom crossing at ff_hot under 1%.

The systematic offset is under 0.7 mV at both crossings and every corner (tt -0.19 and +0.25 mV, ss_cold under 0.01 mV, ff_hot -0.48 and +0.68 mV, top and bottom). A positive value means vtri overshoots the reference.

Headroom at the worst crossings:

| Check | Value |
|---|---|
| PMOS pair V_SD, bottom crossing, ff_hot | 0.166 V |
| PMOS tail V_SD, bottom crossing, ff_hot | 1.30 V |
| NMOS tail V_DS, top crossing, ss_cold | 0.39 V |
| PMOS pair V_SD, bottom crossing, tt | 0.34 V |

The pair V_SD at ff_hot is unchanged from the first cut (0.165 V). With a weak-inversion saturation voltage of about 0.12 V at 85 C, this leaves about 50 mV, short of the 100 mV rule. Doubling the pair and the diodes gained only 7 mV and cost 7 ns.

## Mismatch

Ten mismatch samples at tt (our own seeds, outside signoff) give a random offset of about 11 mV sigma at each crossing. The first cut gave about 17 mV sigma over ten samples of its own. With a gain-1 preamplifier, the diodes and the out mirrors pass their threshold mismatch almost 1:1 to the input. At 0.08 mV/ns, 11 mV is about 140 ns, far more than the dynamic delay. Most of it is a fixed shift of the oscillation amplitude that trim absorbs, but its drift with temperature has not been measured. It should be budgeted alongside the buffer offsets.

## What did not work

- Cross-coupled loads at 0.67 of the diode strength in the first stage. The gain rose to about 4, but between crossings the starved side is pulled to vss by its cross device. po then sits at vdd, and x has further to travel. Delay went from 61 to 93 ns at tt.
- A chain of three diode and cross-coupled stages (gain 3 to 6 each), then a current-mirror OTA and replica. Every stage after the first saturates rail to rail between crossings and recovers too late (design review R3), at 55 to 95 ns. pfet_01v8_lvt diode loads also fall to about 0.1 V of V_SG at ff_hot (a threshold near 0.1 V at L = 0.5 um), and the stage gain collapses. With pfet_01v8 loads the swing is even larger. The output OTA also put a Miller-multiplied Cgd on the stage ahead of it.
- Long-L diodes (W = 0.42 um, L = 3 um) to raise the preamplifier gain. This was slower at every corner (78 ns at tt), because the gate capacitance on nd grew more than the gain.
- A wider clamp on x with a shorter L. This made no difference.
- Out branches at twice the width with the tail left at 8 units. This was slower (65 ns at tt), because x and po gained capacitance faster than current.

## Limits

The bottom crossing at ff_hot is what remains. The half period there is only 3.7 us, so 0.5% is 18 ns, and the bottom crossing still takes 35 ns. On the ramp, x moves as the integral of a current that grows linearly from the crossing, so the delay falls only as the square root of the current. To reach 18 ns at ff_hot this way would need roughly four times the out-branch current. Reaching 0.5% needs real gain ahead of x without rail-to-rail swings, for example stages with bounded swing or a limiting clamp between the differential outputs. Such gain would also reduce the mismatch referred from the diodes.
