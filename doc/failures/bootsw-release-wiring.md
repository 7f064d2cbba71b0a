# crosh_bootsw layout: release line too heavy for the kick

## 1. Run

The first drawn switch passed DRC, LVS and its own row, and `signoff sim signoff/crosh.toml switch` was then run on it extracted at the four corners. The table below compares ron_ohm with the same bench on the schematic switch (`--schematic`, estimated loads removed).

| Corner | Schematic | First drawing | Kick capacitor moved |
|---|---|---|---|
| tt | 174.2 ohm | 195.5 ohm | 190.0 ohm |
| ss_hot | 251.5 ohm | 272.5 ohm | 269.9 ohm |
| ss_cold | 180.0 ohm | 191.8 ohm | 191.5 ohm |
| ff | 115.9 ohm | 246.9 ohm | 167.3 ohm |

Every figure met the 300 ohm limit, but at ff the extracted switch lost half of its margin.

## 2. Cause

In the first drawing the kick capacitor sat left of the control rows, below the deep n-well, while the latch sits in the top plate's n-well above it. The release line ran the whole height of the block on met3 and met4 and carried 6.1 fF of wiring, 1.2 fF of it to the bottom plate. At the track edge the kick then took the release gate only to about 1.03 V while the plate was still near 0.1 V, and the gate net and the plate, rising, coupled it back up to 1.2 V. The release device stayed on while the gate net was lifted and drained the boost capacitor into the plate. At ff and 0.81 V input the gate net settled at 1.88 V against 2.44 V on the schematic.

## 3. Fix

The kick capacitor now sits over the gap between the deep n-well and the top plate's n-well, mirrored so that its strap and its met3 feed face the kick inverter, and the release line reaches its met4 plate from the line that already runs up to the latch. The release line carries 4.9 fF of wiring, and the gate net settles at 2.09 V in the same case. The block's area fell from 1154.9 to 970.4 um2. The remaining gap to the schematic at ff comes from the same race, which the kick's size sets, and the figures above meet the limit with 10 % margin or more at every corner.
