# Temperature noise

The code is the time of NP = 8 oscillator periods counted at 32 MHz, so any noise that moves the comparator's trip level or the charge on C_OSC shows up as jitter on the counted interval. We estimate it from ngspice .noise on each block at its operating point and turn the spectra into the spread of the count by hand. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from .noise, not a transient noise run.

At tt, 27 C the estimate is σ_T = 0.14 C over one conversion, against the design target of 0.1 C. It misses the target at every corner we ran. The largest terms are the 1/f noise of the integrator's sink copy and of the comparator's two input pairs.

## Method

The bench is benches/blocks/noise.sp with benches/blocks/noise.tcl as its post script. The real core cannot give .noise an operating point, because ptat_core is switched-capacitor. The bench therefore runs the real core and oscillator for 30 us, as the stability bench does, and reads I_PTAT from a unit copy, va_buf and vb_buf, and both ramp slopes of vtri. The core's rails then drop to zero, and stand-in blocks are biased by diode-connected unit devices at that current:

- the comparator with both inputs from ideal sources, one instance at each crossing level, with the ramp input moved to the static trip point (where x equals po) by secant steps on operating points
- the integrator's source copy (chg high) and sink copy (chg low), with c_osc held at mid-ramp through a sense source, once on ideal bias and once on the stand-in diodes
- clamp_ref with ota_buffer_n and ota_buffer_p on ideal bias, each output loaded by 35 fF for the wire, the mux and the comparator input

The output of each .noise is a spectrum from 10 mHz to 1 GHz: the comparator's x − po referred to its input by its DC gain, the drain current of each copy, and the voltage on va_buf and vb_buf.

noise.tcl weights each spectrum by how it enters the counted interval:

- A trip level that is dv high at one crossing makes the ramp turn later and return further, so every later edge moves by dv·(1/s_up + 1/s_down). The crossing noise therefore accumulates over the count. The count runs between two top crossings (chg falling), so the first and last crossings carry one ramp each.
- Comparator noise is sampled at its own crossings (NMOS pair at va, PMOS pair at vb). The buffer noise is sampled at the same crossings after the comparator's own response, because it enters as the reference.
- A copy's current noise is integrated over its own ramps (the sink over the down ramps, the source over the up ramps) and divided by I_PTAT.
- Below 5/T_osc the weight is evaluated exactly, and there 1/f noise that is common to the whole conversion adds like an offset on V_A − V_B. Above that the weight's mean is used.

## Results at tt, 27 C

I_PTAT is 95.6 nA, V_A − V_B is 0.303 V, both slopes are 0.092 mV/ns and T_osc is 6.58 us, which gives N = 1683. The local slope of N = A/T + B with B = −756 is −8.13 LSB/C. The lower frequency limit is 1 Hz, which is the spread of readings taken within about a second.

| Source | Density | Trip-level σ | Jitter per period (ns) | σ over 8 periods (LSB) | σ_T (C) |
|---|---|---|---|---|---|
| Comparator, NMOS pair (va crossing) | 239 nV/√Hz at 10 kHz | 126 uV | 2.4 | 0.53 | 0.065 |
| Comparator, PMOS pair (vb crossing) | 243 nV/√Hz at 10 kHz | 130 uV | 2.8 | 0.54 | 0.066 |
| clamp_ref and ota_buffer_n (va_buf) | 3.15 uV/√Hz at 10 Hz | 105 uV | 1.7 | 0.25 | 0.031 |
| clamp_ref and ota_buffer_p (vb_buf) | 1.71 uV/√Hz at 10 Hz | 117 uV | 2.5 | 0.24 | 0.030 |
| Source copy with its mirror diode | 2.20 pA/√Hz at 10 Hz, 0.19 pA/√Hz at 100 kHz | | 2.6 | 0.29 | 0.036 |
| Sink copy with its mirror diode | 5.45 pA/√Hz at 10 Hz, 0.34 pA/√Hz at 100 kHz | | 5.2 | 0.69 | 0.085 |
| Total from .noise | | | | 1.12 | 0.137 |
| Core's switched-capacitor resistor (hand estimate) | 4kT/R, R = 833 kΩ | | 2.7 | 0.24 | 0.030 |
| Total with the core | | | | 1.14 | 0.141 |

The trip-level σ is integrated from 1 Hz up, after the comparator's response for the buffer rows. On ideal bias, without the mirror diode, the source copy gives 0.21 LSB and the sink copy 0.49 LSB. The sink copy (W/L 1/8 um) is the largest single term, and its noise is almost all 1/f. The comparator pairs (pfet_01v8_lvt 4/0.5 um and nfet_01v8_lvt 2/0.5 um) are next, also mostly 1/f, with 111 and 113 uV of their 126 and 130 uV below 1 MHz.

## Corners and temperatures

| Run | N | dN/dT (LSB/C) | σ_N (LSB) | σ_T from 1 Hz (C) | with the core (C) | from 10 mHz (C) | crossings below 1 MHz only (C) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 1683 | −8.13 | 1.12 | 0.137 | 0.141 | 0.180 | 0.135 |
| tt, −40 C | 2399 | −13.5 | 1.45 | 0.107 | 0.110 | 0.134 | 0.106 |
| tt, 85 C | 1283 | −5.69 | 1.95 | 0.342 | 0.343 | 0.375 | 0.165 |
| ss_cold | 1909 | −11.4 | 1.57 | 0.138 | 0.139 | 0.167 | 0.116 |
| ff_hot | 1599 | −6.58 | 2.38 | 0.362 | 0.364 | 0.387 | 0.167 |

At 85 C (tt and ff_hot) the linearized x − po response peaks near 10 MHz (54 against 26 at DC at ff_hot), and the noise under that peak sets the crossing terms: 757 uV at the va crossing at ff_hot, of which 145 uV lies below 1 MHz. A real crossing passes through the trip point in a few tens of nanoseconds, which is about one period of that peak, so we doubt the small-signal figure there. The last column keeps only the crossing noise below 1 MHz and is the lower bound. The hot corners miss 0.1 C either way, because the code slope falls to 5.7 to 6.6 LSB/C.

## Assumptions

- The blocks are biased at the real core's I_PTAT, read from a 30 us transient of the real core at each run's corner and temperature.
- The core's noise is represented only by the diode-connected stand-ins, which act like the core's output mirror diodes, and by the hand estimate of its switched-capacitor resistor. That estimate takes the white current noise 4kT/R with R = 1/(f_REF·C_REF), f_REF = 2 MHz and C_REF = 600 fF, common to both copies. The noise of N0, N1 and the core's loop gain is not included.
- Clamps and buffers run on ideal bias. Bias noise moves va and vb together and cancels in V_A − V_B to first order.
- All contributions are independent and add in power. The source and sink copies are fed by separate stand-in diodes here, whereas in the chip both follow the same core.
- The comparator is linear at its static trip point. Its noise is referred to the input by the DC gain of x − po, so that the noise of x and po above the comparator's bandwidth is kept. This overstates the broadband part.
- No mismatch. The nominal trip point is within 40 uV of zero at every run.
- The code is N = NP·T_osc·32 MHz with T_osc from the swing and the two slopes, so comparator delays (about 1%) are left out. dN/dT is −(N − B)/T with B = −756 from the tt fit, also at the other corners.
- Counting quantization is left out. A 32 MHz count of an asynchronous interval adds about 0.41 LSB rms, 0.05 C at tt, 27 C.

## How it was run

Each run is one `signoff sim` of the noise bench on 2026-12-24, with the extracted integrator and comparator (capacitance only) and schematic clamp_ref, ota_buffer_n and ota_buffer_p. The bench has no row, so it is run through a configuration that includes the project's one and adds it:

```
include = "signoff/habitat_probe.toml"

[[bench]]
name = "noise"
deck = "benches/blocks/noise.sp"
post = "tclsh benches/blocks/noise.tcl"
```

```
signoff sim CONFIG noise --corner tt
signoff sim CONFIG noise --corner tt --at temp=-40,85
signoff sim CONFIG noise --corner ss_cold
signoff sim CONFIG noise --corner ff_hot
```

A run takes about 75 s on one core. The figures in the tables are the post script's lines (noise_sigma_c, noise_with_core_sigma_c, floor_noise_sigma_c, band_noise_sigma_c, and one set for each source). `tclsh benches/blocks/noise.tcl RUN_FOLDER` repeats the arithmetic on a finished run, with SIGNOFF_TEMP set to the run's temperature.
