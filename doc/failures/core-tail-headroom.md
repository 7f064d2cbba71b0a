# Tail headroom at ss_cold

## 1. Run

The first sizing run (`python3 -m crosh.sizing.core`) used a tail unit of W = 2 um and L = 4 um, which puts the unit near gm/ID 14. It found no tail drop that passed the ss_cold check, and at the smallest drop it reported the following. Every figure in this note is from the schematic, simulated in ngspice.

| Quantity | Value |
|---|---|
| Pair source, low gate at 0.8 V | 196.9 mV |
| Tail V_DS,sat | 104.7 mV |
| I_T R_T (50 mV at tt, high resistors at -40 C) | 55.3 mV |
| Margin above 50 mV | -13.2 mV |

## 2. Cause

At 1 uA in a W/L of 0.5 the tail unit sits close to strong inversion, so its V_DS,sat takes most of the room below the pair's source. The check also read the pair's V_GS from a table taken at V_SB = 0.3 V, which overstates the body effect by about 15 mV when the source sits near 0.2 V.

## 3. Fix

The unit was changed to W = 4 um and L = 2 um. The area stays at 8 um2 and the unit moves to gm/ID near 20, where V_DS,sat is near 60 mV. The pair's V_GS is now moved along gmb/gm from the table's V_SB to the real source. The same sizing run then picks I_T R_T = 70 mV with 24.4 mV to spare, so the pair keeps its bulk at vss and needs no isolated p-well. An operating point of crosh_core and crosh_bias at ss_cold with the hold nodes at 0.8 V and 1.0 V gives a tail V_DS of 137 mV against a V_DS,sat of 60 mV. The tt tables give the new unit a gamma of 1.83 against 2.11 for the old one. With the stronger degeneration (g_m,t R_T of 1.41 against 0.70), the thermal output noise of a whole tail, 4kT g_m,t (gamma + g_m,t R_T) / (1 + g_m,t R_T)^2, falls by about a fifth.
