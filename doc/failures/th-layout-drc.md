# Single-channel macro: first DRC run

## 1. Run

The first build of the drawn crosh_th (`python3 layout/crosh_th.py`, then `signoff run signoff/crosh_th.toml`) matched in LVS and failed DRC as follows.

| Rule | Deck | Count | Place |
|---|---|---|---|
| m3.2, metal 3 spacing at least 0.3 um | KLayout | 2 | pd input on the clock generator's right edge |
| met3.2, the same rule | Magic | 4 | the same place |

## 2. Cause

pd reaches the clock generator on metal 2 and rises through a via 0.65 um out from the port. The metal 3 stub between the via and the port was drawn 0.4 um wide, while the port's label square and the via's pad are both 0.5 um. Between the two squares the stub left a notch 0.15 um long and 0.05 um deep on each side, which both decks read as a spacing error.

## 3. Fix

The stub is drawn 0.5 um wide, as wide as the squares at its ends. The next run passed DRC in both decks, matched in LVS and met its row at every corner.
