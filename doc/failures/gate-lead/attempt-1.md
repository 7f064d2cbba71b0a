# Gate lead, attempt 1: release onto the bottom plate

## 1. Design

A release NMOS (W = 4 um) pulls the gate net onto the bottom plate at the hold edge. Its gate is kicked about 0.8 vdd above the plate through a 27 fF capacitor from a local inverter of trk, so its drive does not depend on vin. This is the design that was kept.

## 2. Run

A block deck of one crosh_bootsw driven by crosh_clkgen at tt, with 1.1 V through 500 ohm into the core's hold capacitor units, then the switch bench at the four corners (`signoff sim signoff/crosh.toml switch --corner C`). Every figure in this note is from the schematic, simulated in ngspice.

## 3. Result

The gate net's charge lands on the bottom plate, which rises about 0.3 V before the gate passes vin + V_T, and the follower passes part of it to the input. The block deck read a lead of about -540 mV at tt. With C_B of 150 fF the switch bench printed gate_lead_mv of -781 (tt), -677 (ss_hot), -605 (ss_cold) and -818 (ff), and with C_B of 227 fF -884, -765, -691 and -934.
