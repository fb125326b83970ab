# Curvature of the transfer

The count is N = NP·f_s/f_REF · 2·C_OSC/C_REF · (V_A − V_B)/V_X, with V_A − V_B taken at the buffer outputs. N follows A/T + B only if (va_buf − vb_buf)/V_X does. V_X is not proportional to T in the kit's models. V_X/T falls by 2.9% from -40 to 85 C at tt, most of it below 0 C (V_X/(V_T ln 8) is 1.265 at -40 C and 1.228 at 85 C). On its own this leaves about +1.8 C at -40 C after a two-point trim at 0 and 70 C.

The pair in ptat_core stays as it is, so we cancel that curvature in clamp_ref. A pfet_01v8 clamp with a low W/L runs near moderate inversion at the cold end, which bends va the opposite way. Sweeping both clamp devices on copies of the real core's current gave the residual as a function of the pfet's W/L at L = 0.35 um (for the release 0.1 lvt, W/L 0.42):

| pfet_01v8 clamp | W/L | Residual at -40 C, tt |
|---|---|---|
| 2.9 / 0.35 (release 0.1) | 8.3 | +1.87 C |
| 3.6 / 0.35 | 10.3 | +1.14 C |
| 5.1 / 0.35 | 14.6 | -0.05 C |
| 5.8 / 0.35 | 16.6 | -0.33 C |

The lvt clamp then sets vb. At W = 0.42 um, L = 1 um, vb at ff_hot, 85 C falls to 0.252 V with the wider pfet's lower c0, so we moved the lvt to W = 4 um, L = 4 um (W/L 1). The longer channel holds its threshold up, which gives vb = 0.27 V there and better matching from the larger area. The ratio is 14.6, inside the range of 10 to 20.

| Device | Release 0.1 | Now |
|---|---|---|
| XCA, pfet_01v8 | W = 2.9 um, L = 0.35 um | W = 5.1 um, L = 0.35 um |
| XCB, pfet_01v8_lvt | W = 0.42 um, L = 1 um | W = 4 um, L = 4 um |

The buffers' offsets are part of the figure. They drift almost linearly (ota_buffer_p by 1.7 mV, ota_buffer_n by 0.3 mV from -40 to 85 C at tt, after its cascodes), so they need no sizing of their own.

## Residual after a two-point trim at 0 and 70 C

Each N comes from (va_buf − vb_buf)/V_X of the schematic at that temperature, with A and B fitted at 0 and 70 C. The residual is the temperature from A/T + B minus the true temperature. The comparator's offset and delay are not included.

Before (release 0.1 cells):

| Corner | -40 | -25 | -10 | 0 | 10 | 27 | 40 | 55 | 70 | 85 C |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | +1.87 | +0.90 | +0.26 | 0 | -0.15 | -0.24 | -0.20 | -0.12 | 0 | +0.17 |
| ss_cold | +2.30 | +1.12 | +0.34 | 0 | -0.21 | -0.34 | -0.30 | -0.17 | 0 | +0.19 |
| ff_hot | +1.61 | +0.76 | +0.23 | 0 | -0.14 | -0.22 | -0.21 | -0.13 | 0 | +0.28 |

After (new clamp pair and cascoded ota_buffer_n, with ptat_core as it stands now). The cascoded ota_buffer_n was later taken out again (doc/notes/buffer-supply.md), so these figures hold the uncascoded buffer's offset drift only approximately and must be rerun:

| Corner | -40 | -25 | -10 | 0 | 10 | 27 | 40 | 55 | 70 | 85 C |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.19 | -0.07 | -0.08 | 0 | +0.10 | +0.25 | +0.28 | +0.19 | 0 | -0.22 |
| ss_cold | +0.27 | -0.05 | -0.07 | 0 | +0.11 | +0.27 | +0.32 | +0.24 | 0 | -0.34 |
| ff_hot | +0.11 | -0.09 | -0.07 | 0 | +0.09 | +0.20 | +0.20 | +0.13 | 0 | -0.07 |

The worst is 0.34 C (ss_cold, 85 C), against a target of ±0.5 C for this part of the ±0.7 C systematic budget. What remains is an S-shaped term (positive around 40 C, negative at 85 C) that the clamp ratio moves only little. Before the current ptat_core landed the same cells gave 0.30, 0.34 and 0.22 C at tt, ss_cold and ff_hot.

Command: `signoff sim signoff/habitat_probe.toml clamp_sweep --corner C -j 2 --at temp=-40,-25,-10,0,10,27,40,55,70,85`.

## Levels and code window

| Figure | Release 0.1 | Now |
|---|---|---|
| va at ss_cold, -40 C | 0.955 V | 0.943 V |
| vb at ff_hot, 85 C | 0.252 V | 0.269 V |
| c0 at tt / ss_cold / ff_hot | 0.495 / 0.393 / 0.593 V | 0.464 / 0.402 / 0.526 V |
| c1 | -0.58 to -0.61 mV/K | -0.52 mV/K at every corner |
| N(27 C, tt) from the fit, C_OSC = 15 units | 1520 | 1468 |
| Resolution at 27 C, ss_cold | 0.162 C | 0.161 C |
| N(-40 C) at ff_hot | 2749 | 2466 |

N here is 320·(va_buf − vb_buf)/V_X, without the comparator delay and the integrator's sink, so the transistor counts will sit a little higher. The lvt at L = 4 um tracks the pfet_01v8 across process better than the short one, so the spread of c0 between the corners shrinks from 0.20 to 0.12 V. Resolution at ss_cold is unchanged and the cold count at ff_hot falls, which leaves more room for mismatch at both ends of the window.
