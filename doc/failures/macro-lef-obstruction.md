# Macros: metal 4 obstruction after the rings became pins

## 1. Run

Once the rings were pins, the metal 4 obstruction of crosh_th's LEF shrank to y = -10.4 to 201.8 um, the extent of the metal 4 inside the rings, and left the band between the core's bias block and the vdd ring open to a chip router. The first rewrite of the obstruction in layout/views.tcl then put the interior box into the first port of pin vdd instead of the obstruction.

## 2. Cause

Magic obstructs each layer over the extent of its paint and cuts the pins out. While the rings were plain metal they set that extent, and once they were pins only the inner shapes did. The rewrite matched the first `LAYER met4` block of the file, and the pins' blocks come before the obstruction's with the same indentation.

## 3. Fix

The metal 4 obstruction is the whole inside of the inner ring, given in NAME.abstract, and the metal 5 obstruction is the keep-out boxes. views.tcl replaces only blocks found after the file's `OBS` line, and fails when a layer's block is missing. The layout script stops if any drawn metal 4 or metal 5 shape lies outside the ring sides and those boxes, so the sign-off's lef check (every shape under a pin or an obstruction) keeps holding.
