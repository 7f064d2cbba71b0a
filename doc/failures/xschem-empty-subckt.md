# xschem: the symbol's subcircuit netlisted as an empty definition

## 1. Run

The first crosh_th.sym held only `type=subcircuit` and its format line. xschem netlisted crosh_th_tb.sch with exit 0, but after the testbench it wrote `.subckt crosh_th vinp vinn voutp voutn clk pd sleep ibias vdd vss` and `.ends` with nothing between. With that netlist placed before the `.include` of spice/crosh_th.spice in the ngspice deck, ngspice printed "Warning: redefinition of .subckt crosh_th, ignored", kept the empty one, warned of a singular matrix at voutp, and read a held output of 0.0 V. Placed after the include, the empty one was ignored and the deck read 88.0 mV, so the fault depends on the order of the integrator's deck.

## 2. Cause

For a symbol of type subcircuit, xschem descends into the schematic of the same name (xschem/crosh_th.sch) to write the subcircuit's definition. There is no such schematic: the macro is defined by its SPICE netlist, so xschem wrote the ports alone.

## 3. Fix

Both symbols carry `spice_sym_def`, a comment naming the netlist that defines the cell (`* crosh_th is defined in spice/crosh_th.spice`). xschem writes that line in place of a definition and no longer descends. tests/test_xschem.py fails a netlist that defines crosh_th itself.
