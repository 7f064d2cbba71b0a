# Gate lead, attempt 3: release into a sink capacitor in its own well

## 1. Design

The pass PMOS is turned off first by kicking its gate up to the top plate, and the release NMOS then pulls the gate net into a 100 fF sink capacitor in an isolated well of its own, held at the plate's level in track.

## 2. Run

A block deck of one crosh_bootsw driven by crosh_clkgen at tt, with 1.1 V through 500 ohm into the core's hold capacitor units. The deck was not kept. Every figure in this note is from the schematic, simulated in ngspice.

## 3. Result

The pass gate's kick alone moved the bottom plate by 11 mV, and the plate then fell as the top plate leaked through the pass PMOS, so the plate had moved 10 mV before the gate passed vin + V_T. The lead read about -990 mV at tt.
