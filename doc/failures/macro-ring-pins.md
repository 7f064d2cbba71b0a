# Macros: ring pins cut short by their own vias

## 1. Run

With every side of both supply rings drawn as a pin (`make views` on crosh_th), Magic's LEF gave the left and right sides whole, but the top side of the vdd ring ended at x = 19.65 um and the top and bottom sides of the vss ring at 25.65 um and 12.78 um. The rest of each side was written as obstruction, so a grid strap could land on only part of it.

## 2. Cause

Under `lef write -hide` Magic takes each pin as the largest rectangle of the pin's layer around its label. The risers from the clock generator and the bias block land on those sides through via stacks, and a via is another tile type on the metal 4 plane, so the rectangle ends at the first via. Moving the labels off the vias' row changed nothing.

## 3. Fix

layout/views.tcl erases the vias under each ring side and paints the side over as metal 4, in its own copy of the cell only, before it writes the LEF. The abstract keeps no vias, and the metal under each via is metal 4 anyway, so the pin is the side that is drawn. The layout scripts give the ring sides beside the GDS (NAME.abstract). Every side of both macros is then a whole pin, and `make integrate` lands via4 cuts on both rings.
