# crosh_bootsw layout: first DRC and LVS runs

## 1. Run

The first builds of the drawn switch (`make layout`, then `signoff run signoff/crosh_bootsw.toml --only drc,lvs`) failed both checks.

| Check | Finding | Place |
|---|---|---|
| LVS | top merged with bottom, and the boost capacitor lost | met4 feed of the boost capacitor's top plate |
| LVS | release merged with kick, and the kick capacitor lost | met4 feed of the kick capacitor's top plate |
| LVS | bottom merged with vdd and release | gate pads of guard and release against the well's tap stripe |
| DRC (Magic) | capm.11, capm to unrelated metal 3 at least 1.34 um, 6 errors | met3 feed of the boost capacitor's bottom plate |
| DRC (KLayout) | nsdm.1, nsdm spacing at least 0.38 um, 6 errors | between neighbouring NMOS of the p-well row |

## 2. Cause

The kit's MIM generator ties its bottom plate up to a met4 strap along one side. A top plate feed on met4 that enters across that side touches the strap and shorts the two plates. The bottom plate's met3 feed stood within 1.34 um of capm, because it entered under the plate's edge rather than at the strap side. The vias on the bottom gate pads of the p-well row had their met1 pads 0.05 um from the tap stripe, which merged them in extraction. Diffusions 0.6 um apart left their nsdm 0.35 um apart.

## 3. Fix

The top plate feeds of the boost and kick capacitors now come in over the far edge from the strap. The boost capacitor is mirrored so that its strap faces the well, and its bottom plate is fed by a 0.3 um met3 line at the strap side, 1.36 um from capm. The pad vias moved 0.12 um away from the channel, the tap stripe moved 0.3 um lower, and the row's diffusion gap became 0.65 um. The next run passed DRC in both decks and matched in LVS.
