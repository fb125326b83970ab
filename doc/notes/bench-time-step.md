# Bench time step and run time

The first conversion runs used reltol = 1e-4 and a maximum step of 20 ns. 10 us of the whole IP then took 40 s (7 056 time points, 25% rejected), so one conversion would have taken about 10 minutes. With the default reltol and KLU, the same 10 us took 12 s.

A maximum step of 20 ns then scattered single oscillator periods by ±0.3 to 0.5%, even with ideal bias (doc/notes/wake-up-settling.md), which makes the 0.1% settling criterion meaningless. The conversion and supply benches now limit the step to 4 ns, where the scatter is under 0.01%, at about 1.5 times the run time.
