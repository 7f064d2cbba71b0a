# crosh_bootsw: boost loss and stress after the release was added

## 1. Run

`signoff sim signoff/crosh.toml switch` at the four corners, during the hold-edge repair (see the note on the pedestal that depended on the input level and the driver). The first version with the release printed ron_ohm = 298 at tt, against 171 before. With that mended, stress_margin_mv read -177 at tt. Later variants of the latch and clear sizes read as follows.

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
