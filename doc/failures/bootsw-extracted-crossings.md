# crosh_bootsw extracted: release race and stress at the crossings

## 1. Run

The drawn switch of the merge commit b65fb82 met its own rows at the four locked corners. `make switch-record` (`signoff run crossings/switch.toml`, the switch and pedestal benches at the four locked corners and the sixteen crossings, every leaf block extracted) then failed on commit 61ddbb3. The figures below are from that run.

| Crossing | R_on (ohm) | Stress margin (mV) |
|---|---|---|
| ss_low_1v62_hot | 313.8 | 42.2 |
| ss_low_1v98_hot | 301.4 | 14.7 |
| ff_low_1v62_hot | 348.2 | 39.5 |
| ff_low_1v98_hot | 20754 | 8.5 |

At ff_low_1v98_hot the switch never closed, and the pedestal bench read 4.24 mV against its 2 mV limit.

## 2. Cause

The race between the kick and the latch at the track edge, which the drawn release line had already made closer (the switch's release wiring note), was lost with low capacitors. At ff_low_1v98_hot the falling kick took the release gate from 1.98 V down only to 1.32 V, because latch still held it to the top plate while the gate net was low. Latch then lifted it back to 1.71 V before the gate net rose, so the release device stayed on with 0.55 V over the plate, and the boost capacitor drained into the plate (top plate 1.73 V, bottom plate 1.18 V, gate net 1.46 V, read 200 ns into track). At the other three crossings the race was lost only in part, and the gate net settled lower.

## 3. Attempts

Each attempt below edited the capacitor sizes in the extracted netlist of that run and reran the switch bench at the named crossings, except where the whole record was rerun.

| Attempt | Kick capacitor | Boost capacitor | Worst R_on | Worst stress margin | Result |
|---|---|---|---|---|---|
| 1, whole record, tree of 61ddbb3 with the sizes changed | 7.2 x 3.5 um | 13 x 13 um | 259.7 ohm | -70.3 mV at ss_cold | stress missed at eight corners |
| 2, six crossings | 4.2 x 3.5 um | 13 x 13 um | 265.9 ohm | 16.6 mV | met |
| 3, six crossings, kit p-well junction added | 4.2 x 3.5 um | 13 x 13 um | 286.0 ohm at ff_low_1v98_hot | 25.1 mV | R_on margin under 5 % |
| 4, six crossings, junction added | 4.6 x 3.5 um | 13 x 13 um | 262.4 ohm | 11.0 mV | met |
| 5, six crossings, junction added | 5.0 x 3.5 um | 14 x 14 um | 254.2 ohm | -9.8 mV at ss_cold | stress missed |

A larger kick wins the race at ff with low capacitors, but at ss_cold with high capacitors it takes the release gate so far below the rising plate that the gate net stands more than vdd + 0.1 V over it (1.79 V between the gate net and the release gate in attempt 1). A longer latch (L = 0.5 um with the first kick) cured the race but lost the stress row by 55.7 mV at ss_cold, because the release gate then lags the plate while it is cleared.

## 4. Fix

The kick capacitor is 4.6 by 3.5 um (16 um2, from 12 um2) and the boost capacitor 13 by 13 um (from 10.5 by 10.5 um). The extracted netlist that is signed off carries the kit's p-well junction (section 5 of the switch's substrate-stress note), because it moves R_on at ff_low_1v98_hot by 21 ohm. `make switch-record` on commit 81c33e0 met every row at every corner and crossing: R_on at most 262.1 ohm (ss_low_1v62_hot), stress margin at least 11.9 mV (ss_cold) and pedestal at most 0.83 mV (ff_low_1v62_cold). The block grew from 970 to 1168 um2.
