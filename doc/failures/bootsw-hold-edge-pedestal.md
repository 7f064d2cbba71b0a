# crosh_bootsw: pedestal that depends on the input level and the driver

## 1. Run

`signoff sim signoff/crosh.toml pedestal --corner tt` with the first release's switch, in which the gate pull-down (guard and drop, drop gated by hld) ends on the bottom plate. The bench drives both switches from crosh_clkgen at DC levels of 0.7 to 1.1 V through 500 ohm into the core's hold capacitors and reads the held values 400 ns after each hold edge. It printed diff_pedestal_mv = 6.81. The same deck with a 1 ohm source, run once outside sign-off, printed 0.24. Every figure in this note is from the schematic, simulated in ngspice.

## 2. Cause

At the hold edge the gate net could fall only through the drop device, whose gate drive is vdd - vin, and the pass PMOS still tied it to the boost capacitor. The gate therefore fell as fast as the clear device discharged the bottom plate, while the follower and the switch still conducted, and the plate's charge was drawn from the input through the source resistance. The held error followed the input level and the driver's impedance.

## 3. Fix

A release NMOS (W = 4 um) now pulls the gate net onto the bottom plate at the hold edge. Its gate is kicked about 0.8 vdd above the plate through a 27 fF capacitor from a local inverter of trk, so its drive does not depend on vin. The gate net falls below vin + V_T about 0.2 ns after trk, which is inside the non-overlap gap, and the clear device starts on the plate only after hld rises. A minimum PMOS then ties the release gate to the top plate for the rest of the hold phase, and a weak NMOS (L = 2 um) holds it on the plate in track. The hold pull-down stays as it was, apart from its restoring PMOS (see the note on the release's stress and boost loss).

The table below gives the held value less the input at tt (mV), with the first release's switch and with the repaired one, for both source impedances.

| Input (V) | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | diff_pedestal_mv |
|---|---|---|---|---|---|---|
| First release, 500 ohm | +3.45 | +0.60 | -2.56 | -6.18 | -10.21 | 6.81 |
| First release, 1 ohm | -3.66 | -3.79 | -3.92 | -4.03 | -4.13 | 0.24 |
| Repaired, 500 ohm | -1.52 | -1.72 | -1.93 | -2.14 | -2.35 | 0.41 |
| Repaired, 1 ohm | -3.39 | -3.56 | -3.73 | -3.89 | -4.06 | 0.34 |

The driver's share of the differential pedestal fell from 6.6 mV to 0.07 mV. The common-mode pedestal still moves with the driver, by about 1.8 mV, because the gate net's charge is released into the plate while the follower still ties the plate to the input.

## 4. Gate lead, not met

The switch bench reads the gate against vin + V_T at the moment the bottom plate has moved 10 mV from its level at the trk edge, at 1.1 V input. The row switch_gate_lead is not met: the switch bench printed gate_lead_mv of -781 (tt), -677 (ss_hot), -605 (ss_cold) and -818 (ff). Three designs were tried, each in a block deck of one switch driven by crosh_clkgen at tt with 1.1 V through 500 ohm. Each has its own record in doc/failures/gate-lead/. With C_B later raised to 227 fF, the switch bench printed -884 (tt), -765 (ss_hot), -691 (ss_cold) and -934 (ff).

| Attempt | Where the gate net's charge goes | Plate or input movement before the switch opens | Lead (mV) |
|---|---|---|---|
| Release onto the bottom plate (kept) | Bottom plate, then through the follower into the input | Plate rises about 0.3 V | about -540 |
| Release into vin (and into vout), pass gate kicked off first | Input node | Input rises 56 mV, plate 35 mV from the pass gate kick | about -920 |
| Release into a 100 fF sink capacitor in its own well, pass gate kicked off first | Sink | Plate rises 11 mV from the kick, then falls as the top plate leaks through the pass PMOS | about -990 |

The gate net carries about 15 fC between vin + Vb and vin + V_T. A sink at vss or vdd would take it without moving the plate, but the stress row forbids it, because the gate net would then fall more than vdd + 0.1 V below the top plate, which stays at vin + Vb until the plate is cleared. Every sink that keeps the gate within reach of the top plate is the plate, the input or a floating node coupled to them. The held values show that the plate's movement before the switch opens is nearly the same at every input level, so the differential pedestal stays below 0.5 mV at every corner, and the bend of the opening instant over full scale (open_bend_ps) is 1 ps at every corner.

## 5. Well junction model

The kit's sky130_fd_pr__model__parasitic__diode_pw2dn subcircuit stops every transient of the switch with "timestep too small". Its series resistance of 900e-12 ohm is divided by the area, and with the series resistance removed the same diode runs. A single diode of about 7 um2 runs in a plain deck, but ten such instances on the plate still fail. The p-well junction is therefore the model's own depletion capacitance at 1 V reverse bias, built from its corner parameter sw_pw_dnw_cj, and the deep n-well junction uses the kit's ps2dn subcircuit, which runs.
