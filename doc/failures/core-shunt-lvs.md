# Core layout: wider R_S shorts the sources to the outputs

## 1. Run

R_S was moved from four 0.69 um strips to eight 1.41 um strips of 25.93 um, which widened its generated cell from 4.78 um to 15.04 um. The first build (`make layout`, then `signoff run signoff/crosh_core.toml`) passed DRC and failed LVS with the following.

| Check | Result |
|---|---|
| Nets | 9 in the layout, 11 in the schematic |
| sp | merged into voutn |
| sn | merged into voutp |
| Planted fault pair_drain_crossed | not caught, because LVS already failed |

## 2. Cause

The script placed R_T just outside R_S and ran each source line from the tail buses to the pair on metal 3 just outside R_T. With the wider R_S, both lines moved out by 5.1 um, from 7.64 um to 12.77 um off the axis, and crossed the metal 3 bottom plate of a C_BW half, which starts 10.57 um from the axis. The bottom plates sit on the outputs.

## 3. Fix

The source lines now run 1 um outside R_S, with R_T placed beyond them, so the lines stay 8.52 um off the axis, 1.8 um clear of the C_BW bottom plates and 2 um clear of capm. The R_T poly now reaches 2 um under the C_BW halves, which adds well under 0.1 fF to tp and tn. The core keeps its outline (82.53 by 156.32 um), and the next run passed DRC, LVS and its row.
