# Model block decks

The model reads each term of the period equation from short block decks of the drawn blocks, and its period must agree with the transistor runs within 0.25%. The first two ways of reading the terms missed that by a wide margin.

## Integrator with chg held

We first held chg high and then low in the integrator deck, as the plan had it, and read C_eff and both currents from the two ramp times. The period from these terms came out 1.7% long against the transistor conversion at tt, 27 C. In the real loop every chg edge kicks vbn and vbp through the switches' gate overlap, and the copies recover over about 1 us, right at the start of each ramp. With chg held, the deck had no edge, so the ramp started at the settled bias.

We then drove chg with a 40 ns dip at the ramp start, aligned to where the comparator would switch. The error fell to 0.27%, still above the row, because the dip's width and timing were a guess at what the comparator does.

## Closed loop in the block deck

The deck now runs the whole oscillator in a closed loop, with the chip's own comparator driving chg, and reads the terms from one settled period after the measurement starts:

- the charge through an ammeter between the integrator and vtri, over the travel inside each ramp, gives C_eff,
- vref at the two crossings gives V_A − V_B as the comparator sees it, with its offset inside the delays,
- the time from each vref crossing to the chg edge gives t_top and t_bottom,
- the ramp's line just after each chg edge, carried back to the level it left from, gives the charge q_top and q_bottom that the edge took off the overshoot.

The last two charges were the missing piece. Each chg edge steps vtri against the overshoot, and the kick on the bias lines slows the first part of the new ramp. Read from the line between 60 and 360 ns after the edge, the two together are worth about 6.9 fC at the top and 4.9 fC at the bottom at tt, 27 C, so the return ramp has less to undo than the delay alone implies. With these terms the equation gives back the deck's own period between two top decisions exactly, and the fit over five temperatures gives it back within 0.05%.

## Offset larger than the overshoot

In about half of the mismatch samples the comparator's offset is larger than its overshoot at one crossing, so it decides before vtri reaches vref. The first measurement looked for a crossing that never came and failed the sample. The delay is now taken from where the ramp's line meets vref, and comes out negative there (down to about −230 ns at tt, -40 C). A crossing within 60 ns after a chg edge, or 20 ns before one, is not taken, because the mux moves vref at each edge and its kick crosses vtri.

## Settling

The first period after set_tri is released reads 0.33% short (6619.8 ns against a mean near 6639 ns), and the later ones lie between 6632 and 6642 ns. The block deck therefore measures in a fixed window that starts 20 us into the run, after SETTLE would have ended, and never on the first period.
