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

R_S must have about twice its area at the same value (wider and longer strips), which brings the sigma near 0.26 %. The row is run again on that core. Its added parasitic on the source nodes must stay small against the settling time constant.

Under mismatch the skew reached -14.4 ps in one sample, beyond the 10 ps budget of the pair, which is set from the nominal run. Its image at 63/128 MHz is near -93 dBc, so it is not the pair's limit.
