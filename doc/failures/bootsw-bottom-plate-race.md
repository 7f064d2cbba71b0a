# crosh_bootsw: bottom plate outruns the gate at the hold edge

## 1. Run

`signoff sim signoff/crosh.toml switch --corner ss_cold`, after the gate pull-down was moved onto the bottom plate, with the bottom-plate clear NMOS at W = 2 um, the protection and pull-down NMOS at W = 1 um, switch W = 8 um and C_B 186 fF. The bench printed stress_margin_mv = -50. The largest pair was the gate net against the bottom plate, 1.77 V against a limit of 1.72 V, which is the gate-source voltage of the bottom-plate follower and of the pass-gate follower. Every figure in this note is from the schematic, simulated in ngspice.

## 2. Cause

At the hold edge the clear NMOS discharges the bottom plate directly, while the gate net discharges through two series devices into that same plate. With the clear device twice as wide, the bottom plate fell faster than the gate, and the boost plus the lag appeared across both followers.

## 3. Fix

The clear NMOS was narrowed to W = 1 um and the protection and pull-down NMOS were widened to W = 2 um, so the gate keeps pace with the bottom plate. Variants were run at ss_cold on the same deck:

| Clear W (um) | Guard and pull-down W (um) | stress_margin_mv |
|---|---|---|
| 2 | 1 | -49 |
| 2 | 2 | -31 |
| 1 | 1 | 26 |
| 0.6 | 1 | 23 |
| 0.6 | 2 | 33 |
| 1 | 2 | 39 |

The last row was kept. The remaining worst pairs at ss_cold are near 1.68 V, set by the 200 ps phase edges coupling onto the gate and pull-down nets.
