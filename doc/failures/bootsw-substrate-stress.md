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

## 5. Schematic against extracted switch

Once the switch is drawn, its netlist keeps neither the p-well junction (Cwell) nor the deep n-well's ps2dn diode, because LVS refuses them. Magic gives the p-well junction as area capacitance alone, 120 aF/um2 or about 14 fF for the drawn well, where the kit's pw2dn model gives 44.6 fF at tt at 1 V reverse bias. The switch and pedestal benches were therefore run by `make switch-record` (`signoff run crossings/switch.toml`) at the four locked corners and the sixteen crossings twice: on commit b059030, with the switch of the previous release from its schematic (the junctions of section 1 to 3 included, 2 fF wire loads on the gate net and top plate) and the other blocks as they then stood, and on commit 81c33e0 with every leaf block extracted. The table below gives both runs. Between them the switch was drawn, its boost and kick capacitors grew (the switch's extracted-crossings note), and the kit's junction was added back as described below.

| Corner | R_on, schematic (ohm) | R_on, extracted (ohm) | Stress margin, schematic (mV) | Stress margin, extracted (mV) | Pedestal, schematic (mV) | Pedestal, extracted (mV) |
|---|---|---|---|---|---|---|
| tt | 176.9 | 172.2 | 19.3 | 48.1 | 0.42 | 0.60 |
| ss_hot | 255.7 | 248.3 | 22.4 | 51.8 | 0.39 | 0.53 |
| ss_cold | 182.9 | 176.9 | 13.8 | 11.9 | 0.40 | 0.58 |
| ff | 119.4 | 113.8 | 16.9 | 42.4 | 0.46 | 0.69 |
| ss_high_1v62_cold | 182.9 | 176.9 | 13.8 | 11.9 | 0.40 | 0.58 |
| ss_high_1v62_hot | 255.7 | 248.3 | 22.4 | 51.8 | 0.39 | 0.53 |
| ss_high_1v98_cold | 141.0 | 138.1 | 12.4 | 44.3 | 0.37 | 0.52 |
| ss_high_1v98_hot | 202.5 | 199.1 | 3.4 | 41.3 | 0.37 | 0.49 |
| ss_low_1v62_cold | 192.4 | 184.1 | 35.9 | 53.9 | 0.53 | 0.78 |
| ss_low_1v62_hot | 273.2 | 262.1 | 28.2 | 51.2 | 0.51 | 0.70 |
| ss_low_1v98_cold | 147.3 | 142.9 | 18.0 | 43.9 | 0.49 | 0.69 |
| ss_low_1v98_hot | 224.5 | 215.1 | 3.7 | 40.4 | 0.46 | 0.62 |
| ff_high_1v62_cold | 140.5 | 135.9 | 29.5 | 52.5 | 0.40 | 0.61 |
| ff_high_1v62_hot | 248.0 | 240.6 | 30.2 | 52.2 | 0.38 | 0.53 |
| ff_high_1v98_cold | 108.6 | 106.3 | 16.3 | 42.8 | 0.37 | 0.53 |
| ff_high_1v98_hot | 204.1 | 200.5 | 11.1 | 43.0 | 0.35 | 0.47 |
| ff_low_1v62_cold | 149.2 | 142.1 | 23.5 | 52.1 | 0.54 | 0.83 |
| ff_low_1v62_hot | 274.9 | 258.8 | 33.1 | 51.3 | 0.49 | 0.69 |
| ff_low_1v98_cold | 119.4 | 113.8 | 16.9 | 42.4 | 0.46 | 0.69 |
| ff_low_1v98_hot | 255.9 | 231.3 | 3.7 | 41.5 | 0.40 | 0.56 |

The junction alone was measured on the extracted netlist of commit 61ddbb3 with the capacitors of attempt 2 of the extracted-crossings note, at six crossings, with and without the kit's junction added. It moved R_on at ff_low_1v98_hot from 265.9 to 286.0 ohm and the stress margin at ss_cold from 16.6 to 25.1 mV, which is more than a tenth of either row's margin. The netlist that is signed off is therefore Magic's extraction with the kit's junction added. layout/crosh_bootsw.py writes the drawn p-well's area and perimeter next to its GDS, and layout/junctions.py (run by `make extracted`) adds a capacitor from the bottom plate to vdd of the kit's typical pw2dn depletion capacitance at 1 V reverse bias, less Magic's area capacitance (30.7 fF). signoff/crosh.toml and both crossing configurations take that netlist through the switch's extracted key. The typical value serves every corner, because an extracted netlist holds numbers only. It is 21 % above the ff value, where more capacitance slows the release race, and 21 % below the ss value, where less capacitance lowers the stress margin, so both errors go against the design. The deep n-well's junction to the substrate loads only vdd and is left to Magic's area capacitance.
