# xschem: a non-zero exit on a netlist that is right

## 1. Run

The pair's test places one crosh_iq with a label on each pin and nothing else. xschem wrote the right instance line, `xpair vinp_i ... vdd vss crosh_iq`, yet exited 10, and the test's netlist step, which fails on any non-zero exit, failed. Its log (`-l`) read "Error: undriven node: sleep", "Error: undriven node: pd", "Warning: open net: vdd", and so on for each pin.

## 2. Cause

In batch mode xschem runs its electrical rule check after the netlist and gives its result as the exit code: an input pin whose net has no source is an error, a net with one connection is open. The labels alone drive nothing. With no rc file loaded (`-i`), and so no library path, xschem by contrast exits 0 on a netlist in which every device is missing.

## 3. Fix

The exit code is read only where the schematic is complete: crosh_th_tb.sch drives every input, and its netlist step fails on a non-zero exit and prints the log's Error and Warning lines. The pair's test reads the netlist without the exit code. Every test reads the netlist's text and fails it on a missing symbol, on no or two instances, on a parameter on the instance, on a definition of the cell and on any pin that is not the port of the same place in the .subckt.
