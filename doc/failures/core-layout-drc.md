# Core layout: first DRC run

## 1. Run

The first full build of the drawn core (`make layout`, then `signoff run signoff/crosh_core.toml --only drc,lvs`) failed DRC with the following.

| Rule | Deck | Count | Place |
|---|---|---|---|
| capm.2b_a, bottom plate to other metal 3 at least 1.2 um | KLayout | 2 | above both C_BW halves |
| capm.11, capm to unrelated metal 3 at least 1.34 um | Magic | 12 | above both C_BW halves |
| via2.1a_b, via2 at most 0.2 um long | KLayout | 4 | R_T heads |

LVS failed too, because the schematic still held its estimated wire loads, which are ideal capacitors.

## 2. Cause

The output lines reach C_BW on metal 3 and turn down to metal 4 just above each half. Those via pads stood about 1 um from the capm edge, which is inside both the kit deck's 1.2 um and Magic's 1.34 um. Note that these rules are far wider than the 0.5 um spacing of capm to metal 3 that the wiring summary gives.

The via helper rounded each edge of a cut to the 5 nm grid on its own. A via centred off the grid, as the R_T heads are, came out 0.205 um long.

## 3. Fix

Each C_BW half now sits 3 um below the top of its band, so the via pads stand 1.75 um from the bottom plate and 1.95 um from capm. The helper snaps a cut's centre to the grid before it adds the half sizes, all of which are whole grid steps. The wire loads were removed from spice/crosh_core.spice, because the extracted netlist now carries the wiring. The next run passed DRC in both decks and matched in LVS.
