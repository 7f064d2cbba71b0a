# Pair sine bench near its time limit

## 1. Run

The pair's sine bench (benches/iq_sine.spice) was first written at reltol 1e-6, as the single channel's sine bench is, and run at tt and ff with every leaf block extracted (`signoff sim -j 2 signoff/crosh.toml iq_sine --corner tt,ff`, on the core with four 0.69 um R_S strips). Each corner took close to the 6 minutes that a sine run may take.

| Corner | SFDR (dB) | Run time (s) |
|---|---|---|
| tt | 72.618 | 340 |
| ff | 66.467 | 354 |

## 2. Cause

The pair holds twice the devices of crosh_th over the same 131 us record, and the time step stays at the 1 ns maximum, so the run time nearly doubles with the matrix.

## 3. Fix

The pair's sine bench runs at reltol 1e-5. On the same core at tt it read 72.615 dB in 235 s, 0.003 dB from the 1e-6 figure. In the CI run of commit 7c0ad67 (R_S as eight 1.41 um strips) the pair read 72.62, 99.73, 69.60 and 66.22 dB at tt, ss_hot, ss_cold and ff in 230 to 276 s a corner, against 72.54, 98.92, 70.73 and 66.22 dB from the single channel's bench at 1e-6. The single channel's bench keeps 1e-6.
