# Pair macro: shielded hold lines over the hold budget

## 1. Run

The first drawn crosh_iq ran each hold line on metal 3 from its switch, along a jog beside the switch, across the core's load band to the core's hold vertical. A 2.4 um metal 2 strip on vss lay under each line inside the core, to shield it from the load resistors. DRC and LVS passed. The extracted macro (`signoff extract` with wells empty) was compared net by net with the extractions of crosh_core and crosh_bootsw alone, and the difference is given below as top wiring.

| Net | Top wiring | To vss | To vdd | To the load resistor nodes |
|---|---|---|---|---|
| holdp_i | 12.90 fF | 10.92 fF | 1.73 fF | 0.129 fF |
| holdn_i | 13.12 fF | 11.47 fF | 1.32 fF | 0.139 fF |

Both hold nodes were over the 10 fF budget of top wiring.

## 2. Cause

The metal 3 line over a metal 2 plane carries about 0.18 fF/um, against about 0.06 fF/um with no plane under it, and each line crosses about 60 um of the core. The shield did little for the coupling it was drawn for. With the strips removed, the load resistor nodes read 0.151 and 0.161 fF, because that coupling comes sideways from the resistor heads 5 um off, not from the poly below, and no single node exceeds 0.02 fF. The vdd term comes mostly from the macro's vdd ring beside the hold array. Moving the rings out to 3 or 5 um turned it into vss capacitance and left the total within 0.3 fF.

## 3. Fix

The metal 2 strips were removed and the rings kept 1 um from the cores. The lines run on metal 3 alone, and the p line still runs on as far as the n line so that the two carry the same wiring.

| Net | Top wiring | To vss | To vdd | To the load resistor nodes |
|---|---|---|---|---|
| holdp_i | 6.54 fF | 4.54 fF | 1.73 fF | 0.151 fF |
| holdn_i | 6.75 fF | 5.07 fF | 1.32 fF | 0.161 fF |

The Q channel reads the same, because it mirrors I. The two hold nodes of a channel differ by 0.55 fF in all, and the top wiring adds nothing to their coupling from trk, hld, clk or the outputs.
