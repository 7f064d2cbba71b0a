# crosh_bootsw: boosted gate against the substrate

## 1. Run

`signoff sim signoff/crosh.toml switch` at the four corners, with every NMOS body on vss. Counting every pair of the four terminals of every device, the switch bench found the boosted gate net 2.64 V to 2.90 V above the body of the switch and of the devices on that net, and stress_margin_mv read between -814 and -916.

## 2. Cause

With the body on vss, the gate of the switch, the bottom-plate follower and the pass-gate follower reach vin + vdd against their own body in track. The channel shields the oxide while it is inverted, but the terminal pair still sees more than vdd + 0.1 V, and so do the drain junctions of the protection device.

## 3. Fix

The switch, the bottom-plate follower, the pass-gate follower, the protection device and the lower pull-down device sit in one isolated p-well tied to the bottom plate, which follows vin in track and vss in hold. Their gates and drains then stay within the boost of their body. The switch also loses its body effect in track, so R_on fell from 146 to 128 ohm at tt and stays within 2 ohm across the input range.

Two edge kicks then set the margin. The well's swing at the track edge coupled through the junctions onto the pull-down node, which a 2 um restoring PMOS now holds near vdd. The rising trk edge coupled through the gate-drain overlap of the pass-gate drivers and lifted pass_gate 0.13 V above vdd at ss_cold, which a 9 fF MIM capacitor from pass_gate to vdd now holds to about 50 mV. The same bench then printed stress_margin_mv of 60.5 (tt), 50.1 (ss_hot), 32.7 (ss_cold) and 61.1 (ff).

The switch table was then retaken with the body on the source, as the p-well now holds it in track, and crosh/sizing/bootsw.py chose W = 5 um and C_B = 150 fF in place of 6.5 um and 167 fF. With those sizes the switch bench printed ron_ohm of 171 (tt), 243 (ss_hot), 171 (ss_cold) and 112 (ff), and stress_margin_mv of 60.3, 40.9, 30.4 and 60.1.

The p-well and its deep n-well add a junction capacitance on the bottom plate that the schematic does not model yet.

## 4. Drawn wells

The netlist estimated the isolated p-well at 70 um2 and 34 um and the deep n-well at 110 um2 and 42 um. In the drawn switch the p-well also holds the tap stripes on three sides and the wiring channels above and below its row, so it came out larger. The figures below are computed by layout/crosh_bootsw.py from the drawn shapes (the deep n-well, and the deep n-well less the n-well for the p-well) and printed by `make layout`.

| Well | Area | Perimeter |
|---|---|---|
| Isolated p-well | 115.3 um2 | 44.8 um |
| Deep n-well | 165.7 um2 | 53.1 um |

At Magic's 120 aF/um2 the p-well junction is about 14 fF on the bottom plate, as area capacitance only.
