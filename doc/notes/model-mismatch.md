# Model against transistors over ten mismatch samples

The model bench and the transistor decks draw mismatch as the netlist expands. Every model deck is hp_analog itself in its own block order, and the transistor decks place hp_analog ahead of the bench's kit cells, so sample k should be the same chip in both. We checked this and compared the spread of the two-point residual at -40 C, where mismatch moves it most.

## Runs

Both ran at tt on 2026-12-24, with the four osc_core cells extracted, a 4 ns step and reltol 1e-4, outside CI:

- model: `signoff sim signoff/habitat_probe.toml model --corner tt --samples 10`
- transistors: `tclsh benches/transfer.tcl /tmp/e5_tr tt -40,0,70 4 10`, hp_analog alone at -40, 0 and 70 C, trimmed at 0 and 70 C

## Results

| Sample | Count at -40 C, model | Count at -40 C, transistors | Residual at -40 C, model (C) | Residual at -40 C, transistors (C) |
|---|---|---|---|---|
| 1 | 2425.9 | 2425.48 | +0.15 | +0.31 |
| 2 | 2480.5 | 2480.40 | −0.24 | −0.20 |
| 3 | 2451.7 | 2451.97 | +0.23 | +0.24 |
| 4 | 2550.9 | 2551.21 | −0.05 | −0.03 |
| 5 | 2395.1 | 2395.80 | +0.68 | +0.50 |
| 6 | 2340.9 | 2341.15 | +0.40 | +0.39 |
| 7 | 2181.0 | 2181.15 | +1.73 | +1.69 |
| 8 | 2344.8 | 2344.12 | +0.05 | +0.38 |
| 9 | 2221.7 | 2221.87 | +0.63 | +0.72 |
| 10 | 2423.5 | 2423.62 | +0.24 | +0.32 |

The counts at -40 C agree within 0.03% in every sample, while the samples themselves spread over 15%. Sample k is therefore the same chip in the model's decks and in the transistor runs.

The residual at -40 C has a mean of +0.38 C and a sigma of 0.55 C in the model, against +0.43 C and 0.51 C on transistors. The difference between the two, sample by sample, lies between −0.33 and +0.18 C with a sigma of 0.13 C. It comes from the fit of the model's terms, which is made on one settled period at each of five temperatures, while the transistor count is the mean of the eight counted periods. Single periods still scatter by up to 0.1% from the pull toward f_REF, which is about 0.25 C at -40 C.

Sample 7 is the worst in both, at +1.7 C. Its comparator is not the cause: its delays at 27 C are near the nominal ones (43.8 and 39.3 ns) at 44 and 20 ns, and the transfer bench gives its comparator term as −0.08 C. The split puts +2.62 C in the core, −1.39 C in the buffers (the smallest of the ten, against −1.45 to −1.57 C) and +1.00 C in the rest. Its va_buf at 27 C is also the highest of the ten (778.3 mV against 757 to 773 mV), so the clamp pair and buffers set this sample. The comparator's offset sets the spread of the one-point trim instead, since a delay adds a time that the gain of a one-point trim cannot remove.
