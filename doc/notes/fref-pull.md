# Pull of the oscillator toward f_REF

In release 0.1 the oscillator seemed to lock to whole numbers of f_REF cycles (7.000 us at tt, 10 C, and 6.500 us at ff_hot, 85 C). We ran hp_analog alone with the supply testbench sequence at one supply (benches/blocks/pull.sp) and cut one suspect path at a time in scratch copies, each cut being an ideal DC source at the settled value in place of a bias line into one block. All figures below are from the schematic at tt, 10 C, 1.8 V, with the cells as they stood before the concurrent comparator, clamp and buffer changes. The supplies of this testbench are ideal, so no path through vdd, vdd_sw or vss is present.

## Two causes

Most of the lock in the release 0.1 runs is numerical. At the benches' 4 ns maximum step and default reltol, ngspice holds the comparator's output edges on a time grid that restarts at every clock edge. With every bias line into the clamps, buffers, integrator and comparator ideal, single periods still scattered by 0.17%, and with only the clamp and buffer bias ideal the oscillator sat at exactly 7.000 us. At a 1 ns step the same cases no longer lock, and reltol = 1e-4 takes the floor with ideal bias down to 0.028%.

Once the numerics are fine enough, a real pull remains. The unfiltered bias lines modulate single periods by 0.2% peak to peak as the crossings drift through the f_REF phase. The V_X step on c_f at every phi1 makes N1's current a sawtooth, which reaches vbp directly and vbn through the pair cascodes. vbp moves va through the clamp copies and vbn moves ota_buffer_n, so va_buf carried 1.3 mV peak to peak, or about ±7 ns at the top crossing's slope of 0.09 mV/ns. The integrator's own current ripple moved vtri by only 20 uV.

## Cuts

Scatter is the peak-to-peak spread of the last eight single periods against their mean.

| Run | Step, reltol | Cut | Periods (us) | Scatter (%) |
|---|---|---|---|---|
| base | 4 ns, 1e-3 | none | 7.000 to 7.028, five of thirteen at 7.000 | 0.40 |
| all | 4 ns, 1e-3 | bias of clamp, buffers, integrator and comparator | 7.004 to 7.012, in steps of 4 ns | 0.17 |
| vref | 4 ns, 1e-3 | bias of clamp and buffers | 7.000 | 0.0001 |
| int | 4 ns, 1e-3 | integrator bias | 7.000 to 7.012 | 0.11 |
| cmp | 4 ns, 1e-3 | comparator bias | 7.000 to 7.028 | 0.40 |
| clamp | 4 ns, 1e-3 | clamp bias | 6.992 to 7.008 | 0.19 |
| buf | 4 ns, 1e-3 | buffer bias | 7.006 to 7.013 | 0.10 |
| base_1n | 1 ns, 1e-3 | none | 7.003 to 7.009, then 7.004 | 0.08 |
| all_1n | 1 ns, 1e-3 | all bias | 7.010 to 7.012 | 0.014 |
| vref_1n | 1 ns, 1e-3 | bias of clamp and buffers | 7.006 | 0.002 |
| base_rel | 1 ns, 1e-4 | none | 6.978 to 6.992 | 0.20 |

With the new core (below) the period at 10 C moved to 6.57 us, where the crossing phase sweeps a whole f_REF cycle in about seven periods. There, every bias line ideal gave 0.14% at 1 ns with default reltol, 0.048% with gear integration and 0.028% with reltol = 1e-4. The pull bench therefore runs at 1 ns with reltol = 1e-4, which costs about the same time as 4 ns with default reltol.

## Fix in ptat_core

The copies in other blocks no longer see the core's own nodes.

- The mirror gate becomes vbp_core, with XCP on it. The port vbp follows it through two nfet_01v8 devices (W = 0.42 um, L = 10 um, gates on pu) into the gates of every copy, about 1.7 pF. This is a pole near 0.2 MHz.
- The pair cascodes, XNQ and the vbnc stack sit on vbn_core with XCN, as before. The port vbn is now a separate unit diode, fed by a cascoded unit copy of the filtered vbp (XP3, XP3C), with 0.6 pF.
- A 0.6 pF capacitor on the vbp port filtered better (0.074%), but the period then settled only by 25.7 us. With a single filter device and no capacitor the scatter was 0.155%.

| Run (tt, 10 C, 1 ns, reltol 1e-4) | Design | Mean of eight (us) | Scatter (%) | settle_us | vbp, vbn ripple (mV pp, 10 us with crossings) | Analog current (uA) |
|---|---|---|---|---|---|---|
| base_rel | release 0.1 | 6.9891 | 0.20 | never within 0.1% | 0.78, 0.85 | 8.33 |
| v3 | filter with 0.6 pF on vbp | 6.5707 | 0.074 | 25.7 | 0.12, 0.34 | 8.89 |
| v3b | delivered | 6.5714 | 0.082 | 19.7 | 0.18, 0.34 | 8.89 |
| v3c | one filter device, no capacitor | 6.5716 | 0.155 | 0 | 0.32, 0.31 | 8.89 |
| n2a_rel | every bias line ideal | 6.5760 | 0.028 | 0 | | 8.88 |

The delivered design at the other corners, in the same testbench and cells (ss_cold is ss at 1.62 V and -40 C, ff_hot is ff at 1.98 V and 85 C):

| Corner | Mean of eight (us) | Scatter (%) | settle_us |
|---|---|---|---|
| tt, 10 C | 6.5714 | 0.082 | 19.7 |
| ss_cold | 6.1690 | 0.022 | 19.2 |
| ff_hot | 6.0704 | 0.041 | 24.8 |

These runs had XS1DR at L = 0.5 um. It is now 0.43 um (doc/notes/supply-sensitivity.md), which lowers I_PTAT by 0.6% and was not rerun here.

In v3b, va_buf carries about 0.09 mV of 2 MHz ripple against 1.3 mV before. The period is 6% shorter because of the c_ref dummy (doc/notes/supply-sensitivity.md), and that also raises the analog current by about 0.5 uA. The new unit copy XP3 adds about 85 nA.

## Still open

- Scatter of 0.082% at tt and 0.041% at ff_hot against 0.03%, and settle_us of 24.8 us at ff_hot against the 15 us target. What is left is about three times the numerical floor with ideal bias. We did not find the remaining path within this work.
- The 1 C sweeps through whole-cycle points were not run on the delivered core, because the comparator, clamp and buffer cells in the repository were being changed and hp_analog did not oscillate with them at the time (ctrl toggled every 20 to 40 ns after comp_en at tt and ff_hot, also with the release 0.1 core).
- The conversion and supply testbenches still step at 4 ns with default reltol, so their settle_us and periods carry up to 0.17% of numerical scatter.
