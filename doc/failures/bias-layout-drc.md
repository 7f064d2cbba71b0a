# Bias block layout: first DRC runs

## 1. Run

The first two builds of the drawn bias block (`make layout`, then `signoff run signoff/crosh_bias.toml --only drc,lvs`) matched in LVS and failed DRC as follows.

| Build | Rule | Deck | Count | Place |
|---|---|---|---|---|
| First | m1.6, metal 1 area at least 0.083 um2 | KLayout | 4 | lower gate pads of the small devices |
| First | met1.6, the same rule | Magic | 12 | the same pads |
| Second | m1.2, metal 1 spacing at least 0.14 um | KLayout | 2 | pin exit of the pd inverter's NMOS |
| Second | met1.2, the same rule | Magic | 18 | the same place |

## 2. Cause

The kit's transistor generator puts a gate contact at both ends of the gate by default. The script takes each gate out from the upper contact, so the lower pads of the 0.42 um to 1 um devices stood alone, and each is smaller than the metal 1 area rule. With the lower contact left out, the generator no longer centres the source and drain strips on the device's outline. The script still took each pin out at the outline's centre, and on the 0.42 um device that metal 1 exit came 0.055 um from the upper gate pad.

## 3. Fix

The generator is called with the lower gate contact off (botc 0), and each source and drain exit is drawn at the centre of its own strip. The third build passed DRC in both decks and matched in LVS.
