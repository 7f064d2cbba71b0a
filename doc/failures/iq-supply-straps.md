# I/Q pair: core vdd strap moved off metal 5

## 1. Run

With crosh_iq's leaf straps moved from metal 5 to metal 4 (vdd) and metal 3 (vss), `make extracted` failed LVS: "port vdd also has 1 cap_mim_m3_1 top plate, 4 nfet_01v8 source/drain, 4 nfet_01v8_lvt gate", with holdp_i, holdn_i, holdp_q and holdn_q unmatched.

## 2. Cause

Each core's vdd port sits on the core's left edge, at x = 62.4 um, and its strap ran right across the core to the right-hand ring. On metal 5 it passed over the core's hold lines, but on metal 4 it crossed both of the core's metal 4 hold verticals and shorted them to vdd. The switches block the way to the left ring at that height.

## 3. Fix

The core's vdd now leaves on metal 2 to a riser 0.6 um left of the core's outline and runs up (Q: down) to the vdd ring's far side, where a via stack lands on it. The riser passes under the two metal 3 hold lines of its channel. LVS matches, and `make extracted` gives each channel 6.39 and 6.37 fF of hold wiring, p and n within 0.02 fF (6.54 and 6.74 fF, 0.19 fF apart, before, when the metal 5 straps crossed the hold lines).
