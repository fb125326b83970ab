# Wake-up settling of the oscillator period

The first oscillator periods after power_up were 4 to 5% short, and the period crept up by another 0.5 to 1% until about 40 us. We traced this to the comparator's PMOS tail. Its sixteen W = 2 um, L = 8 um copies put about 2.3 pF of gate on vbp, nearly half of the node's capacitance, and vbp is the slow node of the beta multiplier loop. The core therefore recovered slowly from the start-up kick. The tail's source also moves with the lower comparator input by up to 0.25 V at every crossing, and its gate-drain capacitance kicked vbp by up to 5 mV (ss_cold) at each crossing. The NMOS tail did the same to vbn (3 mV at tt). With the comparator's bias held by ideal sources, the period that started at 19.7 us was within 0.1% of the final value.

The slow recovery of vbpc (0.18 V at 10 us against 0.35 V final, tt) matters much less. In the same run with ideal comparator bias, vbpc was still 20 mV low at 20 us. Every PMOS copy sees the same cascode bias as the core mirror, so a low vbpc changes little while the cascodes stay saturated.

## Changes

- The comparator tails mirror local diodes. One unit PMOS copy of vbp feeds an NMOS diode for the NMOS tail, and one unit NMOS copy of vbn feeds a PMOS diode for the PMOS tail. vbp and vbn now carry a single unit gate each for the comparator, and the crossings no longer reach them.
- The PMOS tail copies and their diode are W = 0.5 um, L = 2 um (the unit's W/L, 1/16 of its area), so the local node settles within about 2 us of power_up. Each tail still carries 16 (PMOS) and 4 (NMOS) times I_PTAT.
- The vbpc generator runs at the full I_PTAT from a unit sink on vbn, through three L = 16 um diodes instead of fourteen at a quarter of I_PTAT. vbpc now settles with the core, by 12 to 15 us instead of about 40 us, and ends 10 to 30 mV from its old value (0.363, 0.164 and 0.603 V at tt, ss_cold and ff_hot). The sink sits on vbn rather than on N0's gate because the gate carries about ten times more 2 MHz ripple.

The start-up devices XST1 to XST3 and their gate net kick are unchanged.

## Results

Single periods from ctrl falling edges, in us, with the start of each period after power_up, on hp_analog alone with the supply testbench sequence. The maximum time step was 4 ns (see below). ss_cold here is the ss process at 1.62 V and -40 C.

| Corner | Design | 13 us | 19.7 us | 26 us | 32.5 us | 39 us | 45 us | 52 us |
|---|---|---|---|---|---|---|---|---|
| tt | before | 6.2004 | 6.4076 | 6.4480 | 6.4400 | 6.4490 | 6.4545 | 6.4520 |
| tt | after | 6.4440 | 6.4080 | 6.4125 | 6.4120 | 6.4120 | 6.4195 | 6.4200 |
| ss_cold | before | 6.1078 | 6.3569 | 6.4023 | 6.4040 | 6.4084 | 6.4040 | 6.4080 |
| ss_cold | after | 6.4720 | 6.4560 | 6.4440 | 6.4400 | 6.4490 | 6.4555 | 6.4588 |
| ff_hot | before | 6.2814 | 6.5280 | 6.5840 | 6.5906 | 6.5880 | 6.5960 | 6.5974 |
| ff_hot | after | 6.5429 | 6.5237 | 6.5120 | 6.5080 | 6.5080 | 6.5040 | 6.5000 |

The bias lines now settle within 12 to 15 us at every corner. After that the periods still move by about ±0.15% at tt and ss_cold, and at ff_hot they drift by 0.3% until about 45 us.

Other figures after the change:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Comparator delay (% of half period) | 0.63 | 0.55 | 0.94 |
| Comparator supply, top / bottom (uA) | 4.79 / 4.10 | 3.28 / 3.12 | 6.29 / 5.50 |
| Worst buffer phase margin (deg) | 67.2 | 66.2 | 68.4 |
| start_us, zero-current state | 8.01 | 6.01 | 5.01 |
| Mirror V_DS margin, P0 (mV) | 266 | 195 | 299 |
| Clamp cascode V_DS margin, PAC (mV) | 587 | 329 | 869 |

The core draws 60 nA more for vbpc, and the comparator 0.16 to 0.26 uA more. start_us at tt rose from 5.0 to 8.0 us because the copy current of the zero-current case dips to 72.2 nA around 7 us, just under the 10% line at 72.5 nA. It dipped to 72.6 nA before.

## Limits of the simulation

With the benches' maximum time step of 20 ns, ngspice alone scatters single periods by ±0.3 to 0.5%, even with every bias line held by an ideal source. At 4 ns the same run scatters by under 0.01%, and the simulation takes about 1.5 times as long. The 0.1% criterion therefore cannot be judged at a 20 ns step. Tighter reltol does not help and moves the mean period by 0.3 to 0.6%.

At ff_hot the period ends at exactly 13 reference cycles (6.5000 us) and stays there, so the oscillator locks to f_REF/13. A locked period does not follow temperature, which will show as a flat step in the transfer curve wherever the period comes near a whole number of reference cycles. The remaining ±0.15% movement at tt and ss_cold, where the period is near 12.8 and 12.9 cycles, is probably the same pulling.

In the conversion testbench at tt (20 ns step), the first full period at -40 C is within 0.13% of the mean of the counted periods, but the scatter of ±0.25% (-40 C) and ±0.6% (85 C) still gives settle_us of 87 and 65 us. At 27 C the run logged "XSPICE time is behind vtime" at 11.1 us, just after the ctrl glitch at comp_en, and the logic then stored 4095 with overflow set. The unchanged circuit logs the same message at 77.6 us, after its conversion is over, so the failure depends on where the time steps happen to fall.

## Output bias filter

ptat_core now passes vbp to the copies through a low-pass and gives vbn its own diode (doc/notes/fref-pull.md). In hp_analog alone at a 1 ns step with reltol = 1e-4, every single period from 19.7 us (tt, 10 C), 19.2 us (ss_cold) and 24.8 us (ff_hot, 85 C) lies within 0.1% of the mean of the last eight. The bias testbench puts the copy current within 0.1% by 15.5 us at tt, 27 C. In the start-up testbench, start_us is 5.51 us at tt, 6.51 us at ss_cold and 5.51 us at ff_hot (`signoff sim signoff/habitat_probe.toml startup --corner tt,ss_cold,ff_hot`).


## Filter of the copies' vbp on the drawn core (release 0.2)

With osc_core drawn and extracted, the conversion at ff_hot, 85 C settled only by 25.36 us against 25 us (clean-clone sign-off run before this change), and 19.8 and 21.2 us at tt and ss_cold. In hp_analog alone at ff_hot (extracted cells, scratch copy of the transfer deck), the slope of each vtri ramp gave the source and sink currents apart. Both were high after comp_en and fell back with a time constant of about 2.5 us: the sink ran 3.9% high on the ramp from 13.9 us and 0.41% high on the ramp from 20.1 us, the source 0.98% at 16.9 us and 0.07% at 23.2 us. V_X on c_f was within 0.25% of its final value over the same time, so the core itself had settled and the copies lagged behind it. The lag is the low-pass on vbp (XRP1 and XRP2 into about 1.7 pF of copy gates). At ff_hot the two devices sit with their sources near 1 V, where body effect and temperature raise their resistance.

XRP1 and XRP2 are now L = 5 um instead of 10 um, which halves the filter resistance.

| Run | Design | settle_us | Scatter of the last eight periods (%) | Period (us) |
|---|---|---|---|---|
| transfer, ff_hot, schematic | L = 10 um | 24.67 | 0.084 | 6.0229 |
| transfer, ff_hot, schematic | L = 5 um | 18.94 | 0.019 | 6.0242 |
| pull, tt, 10 C, schematic | L = 10 um | 20.19 | 0.044 | 6.8760 (mean of eight) |
| pull, tt, 10 C, schematic | L = 5 um | 20.33 | 0.039 | 6.8764 (mean of eight) |

The pull bench (1 ns step, reltol 1e-4) shows no return of the f_REF pull. The vbp ripple rose from 0.26 to 0.34 mV peak to peak, and the scatter did not grow. Since the array's c_osc tracks are shielded (doc/notes/osc-core-layout.md), the filter is no longer what keeps the pull down.

With the four cells extracted (`signoff sim signoff/habitat_probe.toml conversion --corner C`, folders build/r1/conv_C), wake_up now reads 13.36 us at tt, 13.80 us at ss_cold and 19.44 us at ff_hot.

### Pull through the whole-cycle points

The halved filter lets more of the V_X sawtooth through: the copies' vbp ripple in the pull bench is 0.50 to 0.52 mV peak to peak on the extracted core, against 0.35 to 0.44 mV with L = 10 um. We swept the pull bench (1 ns step, reltol 1e-4, extracted cells) in 1 C steps through 13 f_REF cycles (6.5 us) at tt and ff_hot, on the delivered design and on the design before the filter, noc and buffer changes (commit 9a6288f):

| Corner, T (C) | Mean of eight (us) | Deviation from a quadratic fit (%) | Scatter (%) | Scatter before the changes (%) |
|---|---|---|---|---|
| tt, 29 | 6.57759 | -0.0087 | 0.131 | 0.040 |
| tt, 30 | 6.54705 | +0.0072 | 0.133 | 0.095 |
| tt, 31 | 6.51684 | +0.0232 | 0.059 | 0.076 |
| tt, 32 | 6.48281 | -0.0247 | 0.039 | 0.060 |
| tt, 33 | 6.45341 | -0.0066 | 0.103 | |
| tt, 34 | 6.42427 | +0.0105 | 0.108 | |
| tt, 35 | 6.39363 | -0.0009 | 0.124 | |
| ff_hot, 75 | 6.57017 | +0.0000 | 0.072 | 0.052 |
| ff_hot, 76 | 6.54141 | -0.0161 | 0.090 | 0.056 |
| ff_hot, 77 | 6.51738 | +0.0388 | 0.050 | 0.033 |
| ff_hot, 78 | 6.48597 | -0.0212 | 0.072 | 0.049 |
| ff_hot, 79 | 6.45939 | -0.0083 | 0.110 | |
| ff_hot, 80 | 6.43295 | +0.0053 | 0.083 | |
| ff_hot, 81 | 6.40548 | +0.0015 | 0.111 | |

The mean still bends toward 6.5 us on either side of the whole-cycle point, by up to 0.025% at tt and 0.039% at ff_hot, and single periods scatter by 0.04 to 0.13%. Both miss the 0.02% and 0.03% that the f_REF pull repair aimed for, and the design before these changes missed them as well (0.03 to 0.095%). The halved filter costs about 1.4 times the scatter. In a code near 1600, 0.04% is 0.6 LSB, or about 0.06 C. A second pole on vbp_mid (a capacitor between the two filter devices) would take the ripple below its old level without slowing the settling much. It is not drawn yet.
