# Mismatch samples of hp_analog

`make mismatch` runs the transfer bench on ten fixed-seed mismatch samples (seeds 1 to 10) at tt, ss_cold and ff_hot, at -40, 0 and 70 C, so that each sample is the same chip at the three temperatures. Each sample is trimmed at 0 and 70 C, and the residual at -40 C is the figure. The record below is one run of that target on the schematic, with the release 0.1 comparator, made on 2026-12-23 before the layout keys were set (90 runs of 160 us, about 100 minutes on three cores). The run's own report stopped on the post.log error described in doc/notes/transfer-record.md, and was printed from the same folders by the mended runner.

| Seed | tt: residual at -40 C (C) | tt: runts | ss_cold: residual (C) | ss_cold: runts | ff_hot: residual (C) | ff_hot: runts |
|---|---|---|---|---|---|---|
| 1 | +1.30 | 0 | +1.58 | 0 | +1.23 | 0 |
| 2 | +1.06 | 0 | +1.13 | 0 | +27.11 | 6 |
| 3 | -0.20 | 0 | +0.27 | 0 | -0.36 | 0 |
| 4 | +0.81 | 0 | +0.60 | 0 | +0.53 | 0 |
| 5 | -0.29 | 0 | +22.88 | 2 | -0.87 | 0 |
| 6 | +0.56 | 0 | +1.09 | 0 | -0.24 | 0 |
| 7 | +23.80 | 2 | +0.02 | 0 | -0.54 | 0 |
| 8 | -45.97 | 2 | +0.12 | 0 | -0.02 | 0 |
| 9 | +0.42 | 0 | +0.48 | 0 | +0.11 | 0 |
| 10 | +1.07 | 0 | +0.68 | 0 | +1.22 | 0 |

Runts are ctrl pulses under 100 ns in any of the sample's three runs. Four runs of 90 have them (tt seed 7 and ss_cold seed 5 and ff_hot seed 2 at -40 C, tt seed 8 at 0 C): the comparator turned back at one crossing of every period in that run, as in the drawn core before its output buffer (doc/notes/comparator-rework.md). The transfer bench measures the count from the ctrl edges without the logic's runt filter, so those four samples are off by 23 to 46 C and are misses of the record, not of the trim.

Leaving those four samples out, the residual at -40 C lies between −0.87 and +1.58 C over the three corners. The spread comes from the core (V_X/T, +1.8 to +2.9 C) and, from sample to sample, from the comparator's offset and the buffers. These are the figures the real-number model of release 0.3 must reproduce.

The section below repeats the record with the comparator as drawn now (output buffer, two strips).

## Extracted core (release 0.2)

`make mismatch` was rerun with the four osc_core cells extracted, the comparator with its output buffer, the halved vbp filter, six-unit buffer tails and the lighter noc (`tclsh benches/transfer.tcl build/mismatch tt,ss_cold,ff_hot -40,0,70 6 10`, 90 runs, about 45 minutes on six cores). Seeds and trim points are as above.

| Seed | tt: residual at -40 C (C) | ss_cold: residual (C) | ff_hot: residual (C) |
|---|---|---|---|
| 1 | +0.20 | +1.25 | +0.52 |
| 2 | -0.90 | -1.55 | -0.75 |
| 3 | -0.14 | +0.82 | -0.36 |
| 4 | -1.16 | -2.00 | -0.08 |
| 5 | +0.47 | +1.45 | +1.37 |
| 6 | -0.13 | +0.78 | -0.61 |
| 7 | +1.18 | +1.44 | +1.14 |
| 8 | -0.20 | -1.11 | +0.50 |
| 9 | +0.16 | +0.64 | +0.03 |
| 10 | -0.56 | -0.85 | -0.31 |

No run of the 90 shows a runt on ctrl. The split of the -40 C residual over the ten samples:

| Term at -40 C | tt | ss_cold | ff_hot |
|---|---|---|---|
| Core (V_X/T) | +1.82 to +2.83 C | +1.98 to +2.86 C | +1.65 to +2.68 C |
| Buffers ((V_A − V_B)/T) | −1.59 to −1.44 C | −1.58 to −1.41 C | −1.58 to −1.45 C |
| Comparator | −1.45 to +0.39 C | −2.38 to +1.75 C | −0.38 to +0.21 C |
| Rest | −0.76 to +0.34 C | −0.85 to +0.73 C | −0.79 to +0.67 C |

The spread is wider than in the schematic record, from −2.00 to +1.45 C over the three corners. The comparator term now carries most of it, and most at ss_cold, where one sample moves by −2.38 C. Its offset moves the trip points with temperature, and the overshoot beyond the references follows the slower extracted nodes. ss_cold seed 4 sits at −2.00 C. That is the limit of inaccuracy_two_point, which the model will judge over the whole range. The largest count at -40 C, ff_hot is 3254 (seed 4).
