# Clock generator gap read high with a coarse time step

## 1. Run

The first bring-up of crosh_clkgen was run at tt with an estimated 60 fF on each phase output in place of the switches, and a transient step of 0.5 ns. The same circuit was then run with steps of 0.1 ns and 20 ps. The hold-edge gap read as follows. Every figure in this note is from the schematic, simulated in ngspice.

| Transient step | Hold-edge gap (ns) | Track-edge gap (ns) |
|---|---|---|
| 0.5 ns | 1.602 | 1.601 |
| 0.1 ns | 1.506 | 1.491 |
| 20 ps | 1.491 | 1.491 |

## 2. Cause

The meas command interpolates a crossing linearly between two saved points. With a 0.5 ns step the points on the slow internal edges are too sparse, and the crossing of vdd/2 on trk and hld was misplaced by up to 60 ps. The gap was overstated by about 0.1 ns, which is a fifth of the 0.5 ns margin that the clock_gap row asks for.

## 3. Fix

The clock bench runs with a 0.1 ns step, which agrees with the 20 ps run within 15 ps and takes about 15 s a corner. The tran line in the bench carries a comment that says why the step must not be raised.
