# Numerical floor of the oscillator period

The conversion counts eight oscillator periods, and the supply, transfer and agreement benches judge that eight-period mean to 0.1%. How closely ngspice reproduces it depends on the maximum time step and on reltol. We looked for the coarsest setting whose mean has converged at each corner, starting from the benches' 4 ns step with the default reltol (1e-3) and then halving the step and dividing reltol by ten at every rerun.

## Runs

Every figure below comes from hp_analog alone, with the extracted osc_core cells (ptat_core, integrator, comparator, cap_array) and the other blocks from their schematics. The deck is the transfer testbench as `signoff sim signoff/habitat_probe.toml transfer --corner CORNER` writes it, with three changes:

- `.param supply` set to 1.62, 1.8 or 1.98 V, as the supply bench's alterparam does
- `.tran 2n 100u 0 STEP` and, unless default, `.options reltol=RELTOL`
- only vdd_a, power_up and ctrl saved

The periods are taken with the supply bench's own procedures (supply::first_counted on the 1.8 V run, supply::period on each run), so the window starts at the same edge as in the supply bench. Every run started at the third falling ctrl edge after wake-up. Each run sits in its own folder named `CORNER_SUPPLY_STEP_RELTOL` and was run single-threaded. The machine was shared with other jobs, so wall times compare only to about ±30%.

## Period at each corner's own supply

The reference is the finest run at that point. Wall time is that of one 100 us run.

| Corner | Supply (V) | Step | reltol | Eight-period mean (us) | Against the finest (%) | Wall time (s) |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.8 | 4 ns | 1e-3 | 6.63880 | −0.028 | 100 |
| tt, 27 C | 1.8 | 4 ns | 1e-4 | 6.63984 | −0.013 | 216 |
| tt, 27 C | 1.8 | 2 ns | 1e-4 | 6.64011 | −0.009 | 248 |
| tt, 27 C | 1.8 | 1 ns | 1e-5 | 6.63852 | −0.033 | 422 |
| tt, 27 C | 1.8 | 0.5 ns | 1e-6 | 6.64068 | finest | 1259 |
| ss_cold, −40 C | 1.62 | 4 ns | 1e-3 | 7.57864 | +0.061 | 136 (160 us run) |
| ss_cold, −40 C | 1.62 | 4 ns | 1e-4 | 7.57375 | −0.004 | 136 |
| ss_cold, −40 C | 1.62 | 2 ns | 1e-4 | 7.57340 | −0.008 | 292 |
| ss_cold, −40 C | 1.62 | 1 ns | 1e-5 | 7.57467 | +0.008 | 517 |
| ss_cold, −40 C | 1.62 | 0.5 ns | 1e-6 | 7.57404 | finest | 690 |
| ff_hot, 85 C | 1.98 | 4 ns | 1e-3 | 6.31300 | +0.302 | 98 |
| ff_hot, 85 C | 1.98 | 4 ns | 1e-4 | 6.29689 | +0.047 | 149 |
| ff_hot, 85 C | 1.98 | 2 ns | 1e-4 | 6.29748 | +0.056 | 350 |
| ff_hot, 85 C | 1.98 | 1 ns | 1e-5 | 6.29631 | +0.037 | 566 |
| ff_hot, 85 C | 1.98 | 0.5 ns | 1e-6 | 6.29367 | −0.005 | 639 |
| ff_hot, 85 C | 1.98 | 0.25 ns | 1e-7 | 6.29397 | finest | 1366 |

ss_cold has converged at 1 ns with reltol 1e-5, which lies 0.008% from the next run. ff_hot needs 0.5 ns with reltol 1e-6 to come within 0.005% of the next run. At tt the four finer settings spread over 0.033% and do not approach one value. Single periods at these settings still span 0.04 to 0.1% because of the real pull toward f_REF, and the eight-period mean keeps part of that pull, so about 0.03% is the floor we can resolve at tt.

## Change over 1.62 to 1.98 V

The change is (longest − shortest)/period at 1.8 V over the three supplies, as the supply bench prints it, from the same runs.

| Step, reltol | tt, 27 C (%) | ss_cold, −40 C (%) | ff_hot, 85 C (%) |
|---|---|---|---|
| 4 ns, 1e-3 | 0.872 | 0.462 | 0.787 |
| 4 ns, 1e-4 | 0.656 | 0.444 | 0.532 |
| 2 ns, 1e-4 | 0.672 | 0.443 | 0.548 |
| 1 ns, 1e-5 | 0.668 | 0.428 | 0.528 |

The default reltol overstates the change by 0.2 to 0.26 points at tt and ff_hot, almost all of it from the 1.98 V run, which reads 0.16% long at tt and 0.30% long at ff_hot.

## Step or reltol

Two extra runs at tt, 1.98 V separate the two settings. Against 1 ns with reltol 1e-5 (6.66555 us), 2 ns with the default reltol still reads +0.115% (156 s), while 4 ns with reltol 1e-4 reads −0.012% (200 s). The error comes from reltol, not from the step.

## Setting for the benches

We use a 4 ns maximum step with reltol = 1e-4. It lies within 0.05% of the finest run at every corner (the largest offset is at ff_hot) and within 0.016 points of the 1 ns supply change, at 1.3 to 2.2 times the run time of the default. The settings that converge to 0.01% cost 6 to 13 times as much and buy nothing the 0.1% rows can see.

The following benches must run at this setting:

| Bench | Setting |
|---|---|
| transfer | 4 ns, reltol 1e-4 (applied) |
| supply | 4 ns, reltol 1e-4 |
| block decks of the model, normal | 4 ns, reltol 1e-4 |
| block decks of the model, fine (the printed floor) | 2 ns, reltol 1e-5 |
| agreement transients | 4 ns, reltol 1e-4 |

The fine block deck stays at half the step and a tenth of the reltol of the normal one, so the floor that the agreement bench prints compares 4 ns at 1e-4 with 2 ns at 1e-5.

## Settling at the default reltol

Only the measured window needs the fine reltol. The block decks of the model and the agreement transient therefore run the first 19.8 us, while the bias settles, at the default reltol, and stop there to set their own reltol (1e-4, or 1e-5 for the floor) before they resume. The model's block decks also stop by themselves 0.3 us after the second top decision past 20 us, so their end time only bounds a run that goes wrong. Before this, a deck whose period was longer than 2.15 times the estimate ran a second time with a doubled window, which is what every deck of the count_cold fault did.

The nominal block decks, with the kit's own settings of a signoff run (one thread), read as follows:

| Deck | reltol 1e-4 throughout (ns) | Settling at the default, own stop (ns) | Change (%) | Wall time of the new deck (s) |
|---|---|---|---|---|
| tt, 27 C | 6637.55 | 6644.18 | +0.10 | 38 (80 with reltol 1e-4 throughout) |
| ff_hot, 85 C | 6295.34 | 6295.45 | +0.002 | 51 |
| ss_cold, -40 C | 7573.95 | 7576.36 | +0.03 | 44 |

Settling at the default reltol alone read 6642.24 ns at tt, 27 C in 59 s. The changes lie inside the 0.04 to 0.1% by which single periods scatter through the pull toward f_REF, because the settling numerics move the phase of the oscillator against f_REF and not the numerics of the window. With both decks of the floor settling alike, the agreement bench at tt, 27 C now prints floor_pct = 0.002 (0.111 before), so the floor no longer carries the pull. A larger step does not save time at reltol 1e-4. At 10 ns and 20 ns the tt, 27 C deck of a mismatch sample read 6880.7 and 6810.5 ns against 6735.2 ns at 4 ns, and ran no faster.

ngspice also changes the period with its thread count. The same deck read 6642.31 ns with two OpenMP threads against 6637.55 ns with one, so every run here uses the signoff run's own .spiceinit (set num_threads=1).

The conversion bench stops 1 us after idle rises again instead of at 120 us, which saves 40% of the run at 85 C. Its run at tt, 85 C read code 1305, period 5.0974 us and settle_us 17.652 against 5.09838 us and 17.6504 us before.

## Conversion bench

The conversion bench keeps the default reltol. With reltol 1e-4 its run at tt, 27 C took 636 s against 332 s at the default, and it passed with code 1698 and a code error of 0.75 LSB (0.56 LSB at the default). Its code error compares the latched code with the periods of the same run, so a numerical offset of the period cancels there. Its period_us and settle_us figures can still be up to 0.3% off at ff_hot and must not be read at 0.1%.

The transfer bench at tt, 27 C with the new setting took 267 s (166 s at the default) and read a period of 6.6403 us with a single-period scatter of 0.068%.
