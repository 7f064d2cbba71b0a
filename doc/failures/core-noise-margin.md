# Core noise margin at the crossings

## 1. Run

The noise bench of the 10 uA core was run at the crossings of the ranges (`signoff sim crossings/crossings.toml noise --corner C`). It printed input_noise_uv = 196.5 at ss_low_1v62_hot, 196.4 at ss_low_1v98_hot and 198.2 at ff_low_1v62_hot, against the 200 uV limit. At the locked corners it read at most 178.9 (ss_hot). Every figure in this note is from the schematic core with its estimated wire loads, before the core was drawn.

## 2. Cause

With low resistors and capacitors, R_L falls to about 35 kohm and C_out to about 2.1 pF, so the output pole and the noise bandwidth rise by about 20 %. The tails dominate the buffer's noise, and they reach the input through R_S/2. A larger C_BW would lower the bandwidth but lengthen tau at ss_hot, where the step bench is closest to its limit.

## 3. Fix

The tail current, R_S, R_T, R_L and C_BW were scaled together by 1.4 (14 uA a side from 14 tail units, R_S 50 kohm, R_T 5 kohm, R_L 28.6 kohm, C_BW 1.54 pF, pair W 28 um). gm*R, the gain, the output common mode, the headroom and tau are unchanged, while the integrated buffer noise, which goes as kT/C_out, falls by the same factor. The resistors moved to the kit's widths in the same step.

The table below gives the noise bench on both cores, with `signoff sim` at each corner.

| Corner | 10 uA core (uV) | 14 uA core (uV) |
|---|---|---|
| tt | 173.6 | 151.7 |
| ss_low_1v62_hot | 196.5 | 171.4 |
| ss_low_1v98_hot | 196.4 | 171.3 |
| ff_low_1v62_hot | 198.2 | 174.3 |

Power at tt rose from 38.3 to 52.5 uW (power bench), and settling at ss_hot stayed near 0.30 mV (step bench).
