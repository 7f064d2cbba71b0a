# Gate lead, attempt 2: release into the input, pass gate kicked off first

## 1. Design

The pass PMOS is turned off first by kicking its gate up to the top plate, and the release NMOS then pulls the gate net into vin (and, in a variant, into vout) instead of the bottom plate.

## 2. Run

A block deck of one crosh_bootsw driven by crosh_clkgen at tt, with 1.1 V through 500 ohm into the core's hold capacitor units. The deck was not kept. Every figure in this note is from the schematic, simulated in ngspice.

## 3. Result

The gate net's charge raised the input node by 56 mV through the 500 ohm source, and the pass gate's kick moved the bottom plate by 35 mV, both before the gate passed vin + V_T. The lead read about -920 mV at tt.
