# CROSH

CROSH is a fully differential track-and-hold for the I/Q baseband ADCs of a low-power sub-GHz IoT receiver, in SKY130 at 1.8 V. It holds a 0.4 Vpp differential signal at 1 MS/s. In place of an op-amp flip-around hold, each side samples onto a 2 pF MIM capacitor through a bootstrapped NMOS switch, and an open-loop source-degenerated nfet_01v8_lvt pair buffers the held value into the ADC. The pair's linearity comes from its local gm*R loop, so the buffer needs no feedback amplifier, and the whole cell draws about 38 uW.

## 1. Block diagram

```
 vinp --[crosh_bootsw]--+-- holdp --+                          +-- voutp --
                        |           |     crosh_core           |
                       C_H          +--> M1 ===R_S=== M2 <--+  C_BW   150 fF ADC
                        |                |tail      tail|   |   |
                       vss          10 units+R_T  10 units+R_T +-- voutn --
 vinn --[crosh_bootsw]--+-- holdn -------------------------+
 clk, pd ----[crosh_clkgen]----> trk, hld to both switches
 ibias, pd --[crosh_bias]------> nbias to both tails
```

The four leaf cells are hand-written SPICE subcircuits in spice/, one block a file, and spice/crosh_th.spice wires them together with the estimated wire loads between blocks.

| Cell | Contents |
|---|---|
| crosh_clkgen | Input gating, cross-coupled NOR pair with delay chains, drivers. pd forces hold. |
| crosh_bootsw | Bootstrapped nfet_01v8 switch (W 5 um), 150 fF boost capacitor, devices on the boosted net in an isolated p-well tied to the bottom plate. A release NMOS with a kicked gate pulls the gate net onto the plate at the hold edge, before the plate is cleared. |
| crosh_core | Hold capacitors (2 pF each), nfet_01v8_lvt pair (20/1 um), R_S 70 kohm, tails of ten nfet_01v8 units over R_T 7 kohm, loads R_L 40 kohm, C_BW 1.1 pF. |
| crosh_bias | Diode unit over R_D = 10 R_T at the 1 uA bench current, pd switch between the diode's gate and nbias with a pull-down on nbias. |

## 2. Results

The table below gives the figures of the run `signoff run signoff/crosh.toml` (the sign-off step of `make check`) on this tree. Every figure is from the schematic with estimated wire loads, simulated in ngspice at the locked corners. The worst corner is named.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| SFDR, 0.4 Vpp differential near Nyquist | at least 48 dB | 66.4 dB | ff | met on the schematic |
| SFDR at the typical corner | at least 48 dB | 72.7 dB | tt | met on the schematic |
| Settling error 400 ns after the hold edge | at most 1 mV | 0.33 mV | ss_hot | met on the schematic |
| Input-referred noise, .noise plus 2kT/C (estimate) | at most 200 uV | 178.9 uV | ss_hot | met on the schematic |
| Hold droop over 1 us, ff at 85 C | at most 0.5 mV | 0.030 mV | ff, 85 C | met on the schematic |
| Offset sigma, 30 fixed-seed samples | at most 4 mV | 2.45 mV | tt | met on the schematic |
| Power at 1 MS/s | at most 60 uW | 38.3 uW | tt | met on the schematic |
| Model against transistors on SFDR | at most 3 dB | none | | open, the model is not built |
| SFDR stretch goal | at least 56 dB | 66.4 dB | ff | met on the schematic (stretch) |
| Non-overlap gap, both switches as load | at least 0.5 ns | 0.95 ns | ff | met on the schematic |
| Larger non-overlap gap | at most 3 ns | 2.23 ns | ss_hot | met on the schematic |
| Switch on-resistance, full-scale range | at most 300 ohm | 243 ohm | ss_hot | met on the schematic |
| Switch terminal-pair margin below vdd + 0.1 V | at least 0 mV | 30.4 mV | ss_cold | met on the schematic |
| ibias pin margin in power-down | at least 0 mV | 778 mV | ss_hot | met on the schematic |
| Fourth held sample after pd falls | at most 1 mV | 0.0077 mV | tt | met on the schematic |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The sine bench runs at reltol 1e-6 and takes about 3 minutes a corner. The output spectrum of the same run at tt is shown below (doc/sine_spectrum_tt.png, drawn by `make plots` through crosh/plots.py from the held record).

![Held output spectrum at tt](doc/sine_spectrum_tt.png)

## 3. Setup

The project needs ngspice, the SKY130 kit under $PDK_ROOT (sky130A, with libs.tech/combined), Python 3.11 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. Two commands cover normal use.

| Command | What it does |
|---|---|
| `make sim` | Runs the sine bench at tt and prints SFDR. |
| `make check` | Runs the tests, the sizing and budget scripts, and `signoff run` on each configuration in signoff/, then prints the run time of each bench. It fails on SIGNOFF FAIL or ERROR. |

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason, which is the state of this release.

Other targets are `make tables` (regenerates the gm/ID and switch tables in crosh/sizing/tables), `make sizing` (prints the operating points that the tables predict) and `make budget` (prints the error budget at tt and ss_hot).

## 4. Ports

The top cell crosh_th has the following ports.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | 0.9 V common mode, 0.4 Vpp differential full scale, driven through 500 ohm per side |
| voutp, voutn | output | Held value, gain near 0.88, common mode near vdd - 0.4 V, 150 fF ADC load each |
| clk | input | 1 MHz. High is track, and the falling edge is the hold edge. |
| pd | input | High powers down: switches open, tails off, outputs pulled to vdd |
| ibias | input | 1 uA into the pin from the bench. The pin stays at the diode's voltage in power-down. |
| vdd, vss | supply | 1.62 V to 1.98 V |

## 5. Layout of the repository

| Path | Contents |
|---|---|
| spice/ | The four leaf cells and the top cell crosh_th |
| benches/ | Whole-circuit benches (sine, step, noise, droop, offset, power) and block benches (clock, switch, pedestal, powerdown) |
| crosh/ | FFT (spectrum.py), error budget (budget.py), corner runner (kit.py), sizing scripts and tables (sizing/) |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| tests/ | Tests of the FFT and the budget, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | Design review, notes on design failures, plots |

## 6. Open items

signoff/pending lists what is not built yet: the error model and its agreement row, the core layout with DRC, LVS and extracted re-simulation, the extracted whole-circuit rows, the layout fault, the model fault and the datasheet. The corner crossings outside CI and the 300-sample offset run have not been made.
