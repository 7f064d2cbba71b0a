# Clock generator gap raised by the drawn wiring

## 1. Run

The first drawn clock generator that passed DRC and LVS was run in `signoff sim signoff/crosh_clkgen.toml clkgen_gap` at each corner, extracted with capacitance only, and once with `--schematic`. Its wiring was one routing channel of six metal 3 tracks between the NMOS and PMOS rows, every gate and drain reaching its track on a metal 2 line from row to row. The gaps read as follows (the smaller and the larger gap).

| Netlist | tt (ns) | ss_hot (ns) | ff (ns) |
|---|---|---|---|
| Schematic | not run | 1.501, 1.511 | 0.671, 0.677 |
| Extracted, first drawing | 1.692, 1.703 | 2.682, 2.684 | 1.135, 1.136 |

The whole-circuit clock bench with that layout read 2.659 and 2.670 ns at ss_cold, against the 3 ns ceiling of the clock_gap_ceiling row. No row failed.

## 2. Cause

The same extracted netlist with every capacitor removed read 1.501 and 1.511 ns at ss_hot, the schematic's figures, so the rise came from the wiring alone. The L = 1 um delay stages have only about 7 fF of gate load, and each of their output nodes carried about 3 fF of metal 2 and metal 3, part of it as coupling to the stage's own input. Without the capacitance on the four outputs of the L = 1 um stages, the larger gap at ss_hot fell from 2.68 to 1.71 ns.

## 3. Fix

The channel was narrowed and the chain nodes shortened, in three steps, each checked with DRC, LVS and the bench at ss_hot and ff.

| Change | ss_hot (ns) | ff (ns) |
|---|---|---|
| Three track levels, with metal 1 tracks beside the metal 3 ones | 2.529, 2.532 | 1.069, 1.080 |
| A gate fed by the column before it comes straight off that drain line, and a lone NMOS drain joins the next column's, so chain nodes need no track | 2.195, 2.200 | 0.950, 0.957 |
| Two track levels, rows aligned on the channel side | 2.134, 2.141 | 0.908, 0.952 |

The delay chain nodes now carry 1.5 to 2.0 fF each. The remaining 0.6 ns at ss_hot over the schematic is the wiring and device parasitics of a drawn chain, and the gap keeps 0.41 ns over its 0.5 ns floor at ff and 0.86 ns under its 3 ns ceiling at ss_hot.
