# crosh_bootsw: boost loss and stress after the release was added

## 1. Run

`signoff sim signoff/crosh.toml switch` at the four corners, during the hold-edge repair (see the note on the pedestal that depended on the input level and the driver). The first version with the release printed ron_ohm = 298 at tt, against 171 before. With that mended, stress_margin_mv read -177 at tt. Later variants of the latch and clear sizes read as follows. Every figure in this note is from the schematic, simulated in ngspice.

| Latch L (um) | Clear L (um) | tt | ss_hot | ss_cold | ff |
|---|---|---|---|---|---|
| 1 | 0.5 | 11.0 | 19.1 | -93.1 | -10.2 |
| 0.5 | 1 | -15.1 | | 7.7 | |
| 0.5 | 0.5 | 10.9 | | -27.5 | |
| 0.15 | 0.5 | | | 21.0 | -10.0 |
| 0.15 | 0.15 | 11.3 | 16.1 | 20.6 | 10.9 |

## 2. Cause

The restoring PMOS of the hold pull-down turns on when hld falls, before trk rises. Through the guard, which conducts backwards, it fed current into the gate net, and the still-open release passed it into the bottom plate, while the charge PMOS held the top plate at vdd. About a third of the boost was lost. Gating that PMOS from the local kick node instead left the pull-down node floating at the hold edge, and the rising plate lifted it to 2.08 V above hld.

The negative margins came from two places. A latch of L = 1 um or 0.5 um let the release gate lag the top plate while the clear device pulled the plate down, which put up to 1.81 V between the release gate and the plate at ss_cold. A clear device with a longer channel dumped its channel charge into the plate when hld fell, and with the release still holding the gate net on the plate, the gate net and the pull-down node went about 0.11 V below vss.

## 3. Fix

The restoring PMOS stays on hld but is cut to W = 0.42 um and L = 1 um, which holds R_on at tt to about 190 ohm. The latch is minimum size and the clear device keeps its first size (W = 1 um, L = 0.15 um). The last row of the table was kept.

## 4. Boost capacitor

The release, its reset and latch and the release's drain junction add to the gate net, so C_B of 150 fF left about 85 % of vdd on the gate, and the switch bench read ron_ohm = 282.6 at ss_hot, 6 % under the limit. crosh/sizing/bootsw.py now counts those devices and sets C_B to 227 fF (w = l = 10.5 um). The table below gives the switch and pedestal benches (`signoff sim`) with each C_B.

| C_B | Figure | tt | ss_hot | ss_cold | ff |
|---|---|---|---|---|---|
| 150 fF | ron_ohm | 193.4 | 282.6 | 203.8 | 132.1 |
| 150 fF | stress_margin_mv | 11.3 | 16.1 | 20.8 | 10.2 |
| 227 fF | ron_ohm | 176.9 | 255.7 | 182.9 | 119.4 |
| 227 fF | stress_margin_mv | 19.3 | 22.4 | 13.8 | 16.9 |
| 227 fF | diff_pedestal_mv | 0.42 | 0.39 | 0.40 | 0.46 |
| 227 fF | gate_lead_mv | -884 | -765 | -691 | -934 |
