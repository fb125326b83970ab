# CI wall time

CI must finish within 30 minutes on 8 cores. The clean-clone run of release 0.3 as first landed took 3682 s, and a run of the same code beside other jobs showed where the time went: the spec group took 2258 s and the planted faults 1898 s, because signoff runs the faults after the spec group, each with two jobs.

## Causes

- Every block deck of the model ran 20 us of settling at reltol 1e-4, although only the measured period needs it. Eighteen model runs of five decks each took 6 to 10 minutes a run.
- A block deck stopped at a fixed 2.15 estimated periods after the settling time. Under the count_cold fault the period doubles, so every deck missed its second top decision and ran again with a doubled window. The faulted model runs at three corners, two at a time, took about 30 minutes.
- The conversion bench ran to 120 us at every temperature, although a conversion at 85 C ends near 70 us.

## Changes

- The block decks and the agreement transient settle at the default reltol and switch to their own reltol at 19.8 us (doc/notes/numerics-floor.md).
- A block deck stops 0.3 us after the second top decision past 20 us, with its end time only as a bound of five estimated periods.
- The conversion bench stops 1 us after idle rises again.

## Result

| Run | Spec group (s) | Faults (s) | Whole of .ci/run (s) |
|---|---|---|---|
| release 0.3 as first landed, beside other jobs | 2258 | 1898 | 4156 for signoff run alone |
| after the changes, clean clone, quiet machine (commit debe8e0) | 1747 | 631 | 2547 |

A model run now takes 3 to 4.5 minutes and the faulted count_cold run about 7 minutes. The spec group used 207 CPU minutes, so it cannot finish in less than 26 minutes on 8 cores as it stands. Its largest runs are the three supply runs (9 to 10 minutes each, three supplies at reltol 1e-4), the six conversions (6.5 to 10.5 minutes each) and the three power-down runs (5 to 8 minutes each). CI still misses 30 minutes by about 12 minutes. The next cuts are the supply bench's settling at the default reltol and a power-down run that stops after its measurement window.
