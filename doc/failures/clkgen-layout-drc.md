# Clock generator layout: first DRC run

## 1. Run

The first build of the drawn clock generator (`make layout`, then `signoff run signoff/crosh_clkgen.toml --only drc,lvs`) matched in LVS and failed DRC with the following.

| Rule | Deck | Count | Place |
|---|---|---|---|
| m2.2, metal 2 spacing at least 0.14 um | KLayout | 21 | drain jogs in both rows |
| met2.2, metal 2 spacing at least 0.14 um | Magic | 105 | drain jogs in both rows |

## 2. Cause

Each drain left its source-drain strip through a via whose metal 2 pad is 0.37 um square, then ran to the column's drain line as a 0.2 um wire. Where the wire met the line, the pad and the line stood 0.095 um apart under the wire, which is a notch narrower than the metal 2 spacing.

## 3. Fix

The jog from a drain via to its line is drawn as wide as the via pad, so the pad, the jog and the line leave no notch. The next run passed DRC in both decks.
