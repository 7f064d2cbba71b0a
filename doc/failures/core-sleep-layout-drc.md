# Core layout: metal 1 spacing at the foot switches

## 1. Run

The first build of the core with its sleep devices (`make build/gds/crosh_core.gds`, then `signoff run signoff/crosh_core.toml --only drc,lvs,pex`) matched in LVS and failed DRC with the following.

| Rule | Deck | Count | Place |
|---|---|---|---|
| m1.2, metal 1 spacing at least 0.14 um | KLayout | 54 | both foot switches |
| met1.2, metal 1 spacing at least 0.14 um | Magic | 304 | both foot switches |

## 2. Cause

Each source and drain strip of a foot switch is 0.23 um wide and takes two via1 cuts. The cuts stood 0.4 um apart, so their 0.32 um metal 1 pads left a notch of 0.08 um between them on every strip.

A second run with the cuts moved still had 18 markers in KLayout and 92 in Magic, from two smaller slips. The via that takes foot onto the bottom gate contacts was centred on the contact, and its 0.32 um pad, taller than the 0.23 um contact, came within 0.115 um of the strip ends. The bar that joins the top and bottom gate contacts stood 0.13 um from the pad of the outer drain's via.

## 3. Fix

The two cuts on a strip are now 0.32 um apart, so their pads abut. The gate via sits 0.05 um lower, which leaves 0.165 um to the strips, and the joining bar stands 0.5 um from the outer drain's centre. The next run passed DRC in both decks and LVS, and the full run signed off.
