# I/Q gain mismatch of the pair

## 1. Run

The mismatch bench of the pair was run with 30 fixed-seed samples at tt, every leaf block extracted (`signoff sim -j 3 signoff/crosh.toml iq_match --corner tt`). Each sample reads both channels' gains from two held DC levels, the idle Q channel's output at the tone of a full-scale I channel, and the I-to-Q hold-edge skew. The results are given in the table below.

| Figure | Result | Limit |
|---|---|---|
| Gain mismatch, sigma | 0.336 % | 0.3 % |
| Gain mismatch, range | -0.612 to +0.540 % | |
| Crosstalk, worst sample | -112.9 dBc | -70 dBc |
| Image at 63/128 MHz, range | -77.6 to -50.3 dBc (median -56.4) | |
| Hold-edge skew, range | -14.4 to +9.4 ps (sigma 5.5 ps) | |

The iq_gain_mismatch row is missed. The nominal run of the same bench reads 0.000 % of gain mismatch, -143.9 dBc of crosstalk and -0.17 ps of skew, the last within 2 fs of the skew bench.

## 2. Cause

The gain of each channel is near 2 R_L / R_S, so it follows the matching of the res_high_po strips. R_S is four 0.69 by 25.42 um strips, 70 um2 in all, which gives 0.25 % a channel at the kit's 2.06 % um. The two sides' R_L add about 0.06 %. Between two channels this is near 0.36 %, and the measured 0.34 % agrees with it. The pair's g_m mismatch is divided by 1 + gm*R and adds little.

## 3. Fix

R_S keeps its 50 kohm and moves to the next kit width, as eight 1.41 by 25.93 um strips in series (292 um2, about four times the old area, because no kit width lies between). Its strips then contribute about 0.12 % a channel. The same bench on that core, with 30 samples at tt and every leaf block extracted (`signoff sim -j 8 signoff/crosh.toml iq_match --corner tt` on the tree of commit a4c5b5f), gave the figures below.

| Figure | Result | Limit |
|---|---|---|
| Gain mismatch, sigma | 0.169 % | 0.3 % |
| Gain mismatch, range | -0.379 to +0.569 % | |
| Crosstalk, worst sample | -117.1 dBc | -70 dBc |
| Image at 63/128 MHz, range | -104.9 to -50.9 dBc | |
| Hold-edge skew, range | -15.4 to +11.6 ps (sigma 5.9 ps) | |

The core kept its outline. The wider strips first shorted the sources to the outputs in LVS, which has its own note (core layout, wider R_S).

Under mismatch the skew passes 10 ps in some samples, beyond the pair's budget, which the skew row holds on the nominal run. The switches' own device mismatch sets it. Its image at 63/128 MHz is near -93 dBc, so the gain mismatch sets the pair's image.
