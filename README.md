# CROSH

CROSH is a fully differential track-and-hold for the I/Q baseband ADCs of a low-power sub-GHz IoT receiver, in SKY130 at 1.8 V. It holds a 0.4 Vpp differential signal at 1 MS/s. In place of an op-amp flip-around hold, each side samples onto a 2 pF MIM capacitor through a bootstrapped NMOS switch, and an open-loop source-degenerated nfet_01v8_lvt pair buffers the held value into the ADC. The pair's linearity comes from its local gm*R loop, so the buffer needs no feedback amplifier, and the whole cell draws about 52 uW. Both the single channel crosh_th and the pair are drawn as macros with LEF and Verilog views. crosh_iq pairs an I and a Q channel on one bias block and one clock generator for the receiver's two ADCs, and draws about 103 uW. Below 1 MS/s a sleep pin turns the buffer off between the ADC's reads, so that the power follows the sample rate, about 16 uW a channel at 250 kS/s.

## 1. Block diagram

```
 vinp --[crosh_bootsw]--+-- holdp --+                          +-- voutp --
                        |           |     crosh_core           |
                       C_H          +--> M1 ===R_S=== M2 <--+  C_BW   150 fF ADC
                        |                |tail      tail|   |   |
                       vss          14 units+R_T  14 units+R_T +-- voutn --
 vinn --[crosh_bootsw]--+-- holdn -------------------------+
 clk, pd ----[crosh_clkgen]----> trk, hld to both switches
 ibias, pd --[crosh_bias]------> nbias to both tails
 sleep ------[crosh_core]------> foot switches under R_T, tail gates off nbias
```

The pair crosh_iq holds two channels on one clock generator and one bias block, as below.

```
 vinp_i, vinn_i --[2 x crosh_bootsw]--[crosh_core I]--> voutp_i, voutn_i
                        ^ trk, hld           ^ nbias
 clk, pd ---[crosh_clkgen]                  [crosh_bias]--- ibias, pd
                        v trk, hld           v nbias
 vinp_q, vinn_q --[2 x crosh_bootsw]--[crosh_core Q]--> voutp_q, voutn_q
```

The four leaf cells are hand-written SPICE subcircuits in spice/, one block a file. spice/crosh_th.spice and spice/crosh_iq.spice wire them into the single channel and the pair, and hold connectivity only, apart from the pair's clock trunk, which is the kit's metal 2 resistor at its drawn lengths. Every cell is drawn by its own script in layout/ (section 2.3). The two tops are macros that place the leaves' own drawn cells, and every whole-circuit bench and every pair bench simulates the macro as Magic extracts it, flat and for capacitance only.

| Cell | Drawn | Contents |
|---|---|---|
| crosh_clkgen | yes | Input gating, cross-coupled NOR pair with delay chains, drivers of trk and hld. pd forces hold. |
| crosh_bootsw | yes | Bootstrapped nfet_01v8 switch (W 5 um), 13 by 13 um MIM boost capacitor (about 340 fF), devices on the boosted net in an isolated p-well tied to the bottom plate. A release NMOS with a kicked gate pulls the gate net onto the plate at the hold edge, before the plate is cleared, so the opening does not depend on vin. The signed-off netlist is Magic's extraction with the kit's p-well junction added. |
| crosh_core | yes | Hold capacitors (2 pF each, four MIM units a side), nfet_01v8_lvt pair (28/1 um, two halves a side), R_S 50 kohm as eight 1.41 um strips for I/Q gain matching, tails of fourteen nfet_01v8 units over R_T 5 kohm, loads R_L 28.6 kohm, C_BW 1.54 pF. Every resistor is a chain of res_high_po strips at a kit width. For sleep, a foot switch under each R_T, an nfet_01v8_lvt switch that takes the tails' gates off nbias while asleep, and a static-gate sequencer that opens the gate switch before the feet and closes it after them. |
| crosh_bias | yes | Diode unit over R_D = 14 R_T at the 1 uA bench current, pd switch between the diode's gate and nbias with a pull-down on nbias. |
| crosh_th | yes, macro | The single channel: one of each leaf cell but two switches, mirrored above the core's hold array. |
| crosh_iq | yes, macro | The I/Q pair: one clock generator, one bias block, four switches and two cores, Q mirroring I about the axis that holds the clock generator and the bias block (datasheet section 8). |

## 2. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its minimum, typical and maximum over the corners, its source and its run, and the main curves.

The table below gives the figures of `signoff run signoff/crosh.toml` on the tree of commit 6f974c9, with the sleep devices drawn and sleep held low in every bench but the sleep benches. Every transistor figure is from ngspice at the four locked corners. The whole-circuit rows simulate the drawn crosh_th macro as Magic extracts it, flat and for capacitance only, with the kit's p-well junction added at both switches, and the block rows simulate their leaf blocks extracted the same way. The worst corner is named.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| SFDR, 0.4 Vpp differential near Nyquist | at least 48 dB | 66.1 dB | ff | met |
| SFDR at the typical corner | at least 48 dB | 72.3 dB | tt | met |
| Settling error 400 ns after the hold edge | at most 1 mV | 0.34 mV | ss_hot | met |
| Input-referred noise, .noise plus 2kT/C (estimate) | at most 200 uV | 152.5 uV | ss_hot | met |
| Hold droop over 1 us, ff at 85 C | at most 0.5 mV | 0.007 mV | ff, 85 C | met |
| Offset sigma, 30 fixed-seed samples | at most 4 mV | 2.35 mV | tt | met |
| Power at 1 MS/s | at most 60 uW | 52.3 uW | tt | met |
| Model against transistors on SFDR | at most 3 dB | 0.07 dB (model 72.38, transistors 72.30 dB) | tt | met |
| SFDR stretch goal | at least 56 dB | 66.1 dB | ff | met (stretch) |
| SNDR of the error model with noise | at least 52 dB | 59.4 dB | tt | met (stretch) |
| SFDR of the error model | at least 48 dB | 72.4 dB | tt | met |
| Largest spur, model less transistors | at most -70 dBc | -85.2 dBc | ss_cold | met |
| Non-overlap gap, both switches as load | at least 0.5 ns | 0.94 ns | ff | met |
| Larger non-overlap gap | at most 3 ns | 2.17 ns | ss_hot | met |
| Switch on-resistance, full-scale range | at most 300 ohm | 248 ohm | ss_hot | met |
| Switch terminal-pair margin below vdd + 0.1 V | at least 0 mV | 11.9 mV | ss_cold | met |
| Differential pedestal at full scale, 500 ohm source | at most 2 mV | 0.69 mV | ff | met |
| Gate below vin + V_T before the plate moves 10 mV | at least 0 mV | -987 mV | ff | unmet, out of reach after three designs (best -716 mV at ss_cold in this run) |
| ibias pin margin in power-down | at least 0 mV | 778 mV | ss_hot | met |
| Fourth held sample after pd falls | at most 1 mV | 0.00012 mV | ff | met |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. SFDR at ss_hot reads 95.7 dB, because the switch's and the buffer's third-order terms nearly cancel there. The sine bench runs at reltol 1e-6. The offset sigma reads 2.35 mV against 1.93 mV before the sleep devices were added, because the flat extraction numbers the devices anew, so the fixed seeds fall on other devices. The run took 1,153 s while the 128-point sleep sine ran beside it on the same 8 cores. The output spectrum at tt is shown below (doc/sine_spectrum_tt.png, drawn by crosh/plots.py from the held record of the all-macro run of commit 8723f8c, before the sleep devices).

![Held output spectrum at tt](doc/sine_spectrum_tt.png)

### 2.1 Error model

crosh/model.py is the model bench of signoff/crosh.toml. At the run's corner it simulates the switch's held value at DC levels across twice full scale, the buffer's DC transfer with a balun on the hold nodes, the buffer's .noise density and hold capacitance, and the output time constant, through the same models and netlist as every other bench. It fits each transfer to a polynomial, composes the switch and the buffer with their signs, and reads SFDR and THD of a noiseless 4096-point record with crosh/spectrum.py. SNDR is read from the same record with 2kT/C and buffer noise added from a seeded generator. It then runs the sine bench's deck at the same corner and prints the difference of the two SFDR figures and of the two largest spurs. The model bench runs at every locked corner in CI. The model takes crosh_th from the sign-off netlist, so its transistor sine runs on the extracted macro. In the run above the model read 72.38, 100.00, 69.55 and 66.09 dB at tt, ss_hot, ss_cold and ff, against 72.30, 95.68, 71.12 and 66.11 dB on the transistors. The largest spurs differ by -113.7, -103.8, -85.2 and -120.0 dBc of the fundamental. The buffer sets the SFDR at tt, ss_cold and ff, and the switch's held value is linear to -110 dBc or better. The model's SFDR is held to its own row at tt, because a circuit slip moves the model and the transistors together. The planted fault bias_diode_wide (a bias diode ten times too wide, with the bias block and the single-channel macro rebuilt from the patch) drops it to 43.2 dB in the same run. `make curves` draws SFDR and SNDR against level and frequency at tt and ff from the model (doc/model_sfdr_level.png, doc/model_sfdr_frequency.png). The plots in doc/ were drawn by `python3 -m crosh.model curves` from the model.json files of the tt and ff model runs of the CI run of commit 7c0ad67, before the macros were drawn.

### 2.2 Crossings and mismatch

Each block's shortest bench and the pair's sine, skew and power-down benches were run once outside CI at the sixteen crossings of ss and ff transistors, high and low passives, 1.62 V and 1.98 V, and -40 C and 85 C (`make crossings`, on the tree of commit 8723f8c, every leaf block and both macros extracted). Every row but the gate lead was met at every crossing. The switch's on-resistance is at most 262 ohm, the noise row at most 168.3 uV and the pair's SFDR at least 65.4 dB. The figures are recorded in doc/crossings.md. `make switch-record` runs the switch and pedestal benches at the locked corners and the crossings, and its schematic and extracted runs are compared in the switch's substrate-stress failure note. The offset bench with 300 fixed-seed samples at tt (`make offset300`) gave a mean of -0.001 mV and a sigma of 2.27 mV on the tree of commit 7c0ad67, with every leaf block extracted and the wires between them estimated, recorded in doc/offset300.md. It was not rerun on the drawn macro.

### 2.3 Drawn blocks

Every leaf block is drawn by its own script in layout/, which reads every size from the block's netlist in spice/ and places devices from the kit's own generators (layout/crosh_devices.tcl, run in Magic by `make layout`). The two macros are drawn by layout/crosh_th.py and layout/crosh_iq.py, which place the leaves' own cells by reference, draw each net between them as a few explicit segments, ring the macro with vss and vdd on metal 4 and put every port as a pin on the outline. The layer table, the via stacks, the schematic reader, the generator call and the macro placement are shared in layout/drawing.py. No router or placer is used. Each block and macro is signed off alone by its own configuration of kind analog at tt, ss_hot and ff. The figures of those runs in the all-macro run of commit 8723f8c are given below, except crosh_core's, which is from its own configuration's run on commit 5e812b6 with the sleep devices drawn, and crosh_iq's skew, from its run on commit e137a11 with the sleep route drawn. crosh_th's pedestal read the same on commit 644df96 with its sleep route.

| Block | Configuration | Area | Outline | Own row, limit | Figure (tt, ss_hot, ff) | Verdict |
|---|---|---|---|---|---|---|
| crosh_core | signoff/crosh_core.toml | 12,901 um2 | 82.5 by 156.3 um | core_hd3, at most -56 dBc | -72.8, -81.7, -66.9 dBc | SIGNOFF PASS |
| crosh_bootsw | signoff/crosh_bootsw.toml | 1,168 um2 | 35.9 by 32.5 um | bootsw_ron, at most 300 ohm | 171, 245, 113 ohm | SIGNOFF PASS |
| crosh_bias | signoff/crosh_bias.toml | 3,613 um2 | 56.6 by 63.8 um | bias_tail_error, at most 10 % | 1.6, 1.4, 2.0 % | SIGNOFF PASS |
| crosh_clkgen | signoff/crosh_clkgen.toml | 387 um2 | 34.4 by 11.3 um | clkgen_gap, at least 0.5 ns | 1.36, 2.13, 0.91 ns | SIGNOFF PASS |
| Sum of the four | | 18,070 um2 | | | | |
| crosh_th | signoff/crosh_th.toml | 30,393 um2 | 102.9 by 295.3 um | th_pedestal, at most 2 mV | 0.60, 0.54, 0.69 mV | SIGNOFF PASS |
| crosh_iq | signoff/crosh_iq.toml | 56,155 um2 | 141.7 by 396.4 um | iq_top_skew, at most 10 ps | 3.7e-5, 6.7e-5, 1.9e-5 ps | SIGNOFF PASS (8723f8c); the run on e137a11 failed only its fault, whose build needed crosh_th's sleep pin, drawn later |

Every block has zero DRC errors in the kit's KLayout deck and in Magic's rules and matches its schematic in LVS. The planted layout faults are caught by LVS after the clean match in the same run: pair_drain_crossed in the core and bootsw_deep_well_missing in the switch (the deep n-well left out, so the p-well merges with the substrate and the bodies of the seven NMOS on the boosted net land on vss). Each macro also passes the sign-off's lef check on its LEF abstract. The leaves of crosh_th sum to 19,238 um2 and those of crosh_iq to 34,476 um2. The macros' wiring was drawn to a budget on the nets that carry the matching, and `make extracted` prints it from the extracted netlist (datasheet section 7.1): each hold node gets 3.5 to 6.4 fF of wiring, p and n within 0.83 fF, with no coupling from a clock or an output, and the I and Q clock routes are the same length. No planted layout slip of a macro other than iq_q_far_clock is caught by a simulated row (datasheet section 10). The area is each configuration's CELL.area_um2. The drawn blocks and macros are shown below, each device or leaf outlined in the colour of its group (drawn by `make plots` through layout/plot_layout.py).

![Drawn core](doc/crosh_core_layout.png)

![Drawn switch](doc/crosh_bootsw_layout.png)

![Drawn bias block](doc/crosh_bias_layout.png)

![Drawn clock generator](doc/crosh_clkgen_layout.png)

![Drawn single-channel macro](doc/crosh_th_layout.png)

![Drawn I/Q pair macro](doc/crosh_iq_layout.png)

### 2.4 I/Q pair

The pair's rows in signoff/crosh.toml are given below, from the same sign-off run, on the drawn crosh_iq macro extracted flat. Its clock trunk is the kit's metal 2 resistor at the drawn lengths, with the clock generator and the bias block between the two channels (datasheet section 8.1), and the capacitance that Magic leaves on each resistor body is moved onto its ends (layout/bodies.py). The gain mismatch and the crosstalk come from 30 fixed-seed mismatch samples at tt, and the other rows from the four locked corners.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| SFDR of the worse channel, both in quadrature near Nyquist | at least 48 dB | 66.1 dB | ff | met |
| I/Q hold-edge skew at the switch taps, magnitude | at most 10 ps | 0.00007 ps | ss_hot | met |
| Non-overlap gap at the far switches | at least 0.5 ns | 1.01 ns | ff | met |
| Larger non-overlap gap at the far switches | at most 3 ns | 2.31 ns | ss_cold | met |
| Power of the pair at 1 MS/s | at most 120 uW | 102.6 uW | tt | met |
| Fourth held sample after pd falls, nbias on both cores | at most 1 mV | 0.0018 mV | ss_cold | met |
| I/Q gain mismatch, sigma of 30 samples | at most 0.3 % | 0.188 % | tt | met |
| Idle Q channel at the tone of a full-scale I channel, every sample | at most -70 dBc | -109.9 dBc | tt | met |

The pair's image rejection, IRR = 10 log[(1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)], is computed by crosh/iq.py. At three sigma of the gain mismatch and the largest skew of the skew row it is 51.0 dB, and the gain mismatch sets it. The planted layout fault iq_q_far_clock (the Q channel's trunk segments folded to four times their length, with the netlist to match) moves the skew to 10.3, 18.1, 12.0 and 5.5 ps at tt, ss_hot, ss_cold and ff, and is caught at three corners. The single channel's power row stays on crosh_th, because the pair draws about twice the power that the specification holds for one channel.

### 2.5 Sleep

sleep high turns each core's tails off between the ADC's reads, with the bias block and the clock generator running, so that the power follows the sample rate. A foot switch under each R_T opens, and an nfet_01v8_lvt switch takes the 28 tail gates off nbias before the feet open and puts them back after they close, so the gates keep their charge while asleep and the wake takes none from nbias (design review TR-1). A static-gate sequencer in the core orders the two. sleep must fall at least T_wake = 600 ns before the hold edge and may rise 400 ns after it, once the ADC has read (datasheet section 9). sleep must be low from power-up and while pd is high, and must stay low until the bias has settled (the wake benches give it six awake cycles) before it first rises. If sleep is high through power-up or while pd is high, the tail gates keep no bias, and the first sample after the next wake can miss the wake rows' 1 mV. The sleep rows of signoff/crosh.toml, from the same sign-off run on the drawn macros, are given below.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| Held output after a 3 us sleep and a 600 ns wake, against the buffer always awake | at most 1 mV | 0.077 mV | ss_hot | met |
| Sample after one whose sleep edge fell in hold before the read | at most 1 mV | 0.065 mV | ss_hot | met |
| As the first row on the pair, worse channel | at most 1 mV | 0.079 mV | ss_hot | met |
| SFDR of a 32-point coherent sine at 250 kS/s, asleep between reads | at least 48 dB | 72.35 dB | tt | met |
| Supply power at 250 kS/s, asleep between reads | at most 25 uW | 15.86 uW | tt | met |
| Supply and bias pin current asleep, clock at 250 kHz | at most 3 uA | 1.168 uA | tt | met |
| Power model at 250 kS/s against the sleep power bench | at most 5 % | 1.25 % | tt | met |

The power model (crosh/power.py) takes the awake current from the power bench, the standby current from the sleep current bench and the awake window from T_wake, and gives 52.3, 29.5, 15.7, 8.7 and 5.3 uW for one channel at 1 MS/s, 500, 250, 125 and 62.5 kS/s, and 102.6, 57.1, 29.5, 15.6 and 8.7 uW for the pair (doc/power_sample_rate.png). The 128-point sleep sine (`make sleep-sine128`, 524 us simulated, 555 s) read 72.35 dB at tt on the tree of commit 6f974c9 (design review TR-4). The planted fault iso_gate_on_vdd, the isolation switch's gate tied to vdd in the schematic and the layout, is caught by the pair's wake row at 1.24, 2.80 and 2.31 mV at tt, ss_hot and ss_cold.

![Power against sample rate](doc/power_sample_rate.png)

## 3. Setup

The project needs ngspice, the SKY130 kit under $PDK_ROOT (sky130A, with libs.tech/combined), Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk, Magic for the kit's device generators, netgen and KLayout for the layout checks, xschem for the symbols' test, OpenROAD with the stock flow's sky130hd platform under $FLOW_HOME for `make integrate`, the `patch` command for the tests' planted copies, and the sign-off command `signoff`. Two commands cover normal use.

| Command | What it does |
|---|---|
| `make sim` | Runs the sine bench and the pair's sine bench at tt and prints SFDR. |
| `make check` | Builds the six layouts, the extracted netlists and the LEF views, runs the tests and `make integrate`, the sizing and budget scripts, and `signoff run` on each configuration in signoff/, then prints the run time of each bench. It fails on SIGNOFF FAIL or ERROR. |

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason, which is the state of this release.

Other targets are `make curves` (the model's curves of section 2.1, from model bench runs at tt and ff), `make plots` (the spectrum, step response and noise density at tt from the last `signoff run`, and the layout plots), `make crossings`, `make switch-record` and `make offset300` (the records of section 2.2, outside CI), `make sleep-sine128` (the 128-point sleep sine of section 2.5, outside CI), `make power-curve` (the power model's bench at tt and doc/power_sample_rate.png), `make layout` (writes the six GDS files under build/gds/, which needs Magic and gdstk), `make extracted` (Magic's extraction of every block and macro, the signed-off netlists of the switch and the macros with the kit's p-well junction added, and each macro's wiring figures in build/extracted/crosh_th.wiring and crosh_iq.wiring), `make views` (the macros' LEF abstracts, section 4.1), `make integrate` (both macros placed, powered and routed by the stock flow, section 4.1), `make tables` (regenerates the gm/ID and switch tables in crosh/sizing/tables), `make sizing` (prints the operating points that the tables predict) and `make budget` (prints the error budget at tt and ss_hot).

## 4. Ports

The top cell crosh_th has the following ports.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | input | 0.9 V common mode, 0.4 Vpp differential full scale, driven through 500 ohm per side |
| voutp, voutn | output | Held value, gain near 0.88, common mode near vdd - 0.4 V, 150 fF ADC load each |
| clk | input | 1 MHz, 50 % duty. High is track, and the falling edge is the hold edge. |
| pd | input | High powers down: switches open, tails off, outputs pulled to vdd |
| sleep | input | High turns the buffer's tails off between reads, with the bias and the clock running, so that power follows the sample rate (section 2.5). It must fall at least T_wake = 600 ns before the hold edge and may rise 400 ns after it, once the ADC has read. |
| ibias | input | 1 uA into the pin from the bench. The pin stays at the diode's voltage in power-down. |
| vdd, vss | supply | 1.62 V to 1.98 V |

The pair crosh_iq has one input and one output pair a channel (vinp_i, vinn_i, vinp_q, vinn_q, voutp_i, voutn_i, voutp_q, voutn_q), each as on crosh_th, and one clk, pd, sleep, ibias, vdd and vss for both channels.

### 4.1 Views

An integrator places either macro from the views in the table below. The GDS and the LEF are built from the sources by make into build/ and are not committed.

| View | File | Made by |
|---|---|---|
| GDS | build/gds/crosh_th.gds, build/gds/crosh_iq.gds | `make layout`, the macro's script in layout/ |
| LEF abstract | build/lef/crosh_th.lef, build/lef/crosh_iq.lef | `make views`, Magic through layout/views.tcl |
| Verilog stub | verilog/crosh_th.v, verilog/crosh_iq.v | written by hand |
| xschem symbol | xschem/crosh_th.sym, xschem/crosh_iq.sym | written by hand |
| SPICE | spice/crosh_th.spice, spice/crosh_iq.spice and the four leaves | written by hand |

The LEF is CLASS BLOCK. Each signal pin is on metal 3 at the outline. Each side of the two metal 4 rings is a pin, the outer ring vss and the inner ring vdd, so that any metal 5 strap of a chip's grid that crosses the macro lands on both. Metal 1 to metal 3 are obstructed over the whole macro and metal 4 inside the inner ring. Metal 5 is obstructed only over the hold lines, which are the macro's only metal 5 shapes, and the hold array below them. Pins are listed in the schematic's port order with their direction and use. The Verilog stubs hold the same ports in the same order, with vdd and vss under USE_POWER_PINS, and no behaviour. The xschem symbols carry the pins in the same order and call the subcircuit by name, and xschem/crosh_th_tb.sch is a testbench schematic around crosh_th. The pins' edges and positions are tabled in datasheet section 7.2.

`make integrate` places each macro with the stock OpenROAD flow's sky130hd platform in a die of its own, at R0 and mirrored (MY), joins vdd and vss to the platform's VDD and VSS with two global connections, builds the platform's power grid with its own pdn.tcl unmodified and routes the signal pins to die-edge pins with the stock global and detailed router. It fails unless both supply pins join the grid with via4 cuts on each, the grid check and the router report no error, and every signal net is routed. Its figures are given in datasheet section 7.4.

## 5. Layout of the repository

| Path | Contents |
|---|---|
| spice/ | The four leaf cells, the single channel crosh_th and the pair crosh_iq |
| layout/ | One layout script a block or macro, their shared module (drawing.py), the device generator script, the extraction steps (junctions.py for the p-well junction, bodies.py for the pair's trunk capacitance), the wiring report (wiring.py), the LEF writer (views.tcl), the stock-flow placement script (integrate.tcl) and the layout plot |
| verilog/ | The macros' Verilog stubs |
| xschem/ | The macros' xschem symbols and crosh_th's testbench schematic |
| benches/ | Whole-circuit benches (sine, step, noise, droop, offset, power), block benches (clock, switch, pedestal, powerdown), the pair's benches (iq_sine, iq_skew, iq_match, iq_power, iq_powerdown), the sleep benches (sleep_wake, iq_sleep_wake, sleep_sine, sleep_power, sleep_current, and iq_sleep_current and sleep_sine128, which the power model and the 128-point target run) and the drawn blocks' own benches (core, bootsw_ron, bias_tail, clkgen_gap) |
| crosh/ | FFT (spectrum.py), error budget (budget.py), error model (model.py), power model against sample rate (power.py), the pair's image rejection and mismatch figures (iq.py), plots (plots.py), corner runner (kit.py), sizing scripts and tables (sizing/) |
| signoff/ | The configuration of the whole circuit, one of each drawn block and macro, the copy of the locked limits and the pending list |
| crossings/ | The configurations of the crossings, of the switch record and of the 128-point sleep sine, run outside CI, and the record's table printer |
| tests/ | Tests of the FFT, the budget, the model, the power model, the image rejection, the plot readers, the extraction steps, the wiring report, the xschem symbols and testbench, and the stock-flow placement script, test inputs and planted test copies in tests/cases, planted faults in tests/faults |
| doc/ | Datasheet, design review, crossings and offset records, notes on design failures, plots |

## 6. Open items

signoff/pending lists what is still open. Only the switch's gate-lead row stands there, which three designs missed and which stays printed as unmet with its best figure and its three records. The differential pedestal that the gate-lead row guards is met with more than 55 % margin at every corner and crossing.

Outside the specification, the macros carry one planted layout fault caught by a simulated row, iq_q_far_clock. No second slip in a macro was found that a simulated row catches, because no hold line runs near a clock line in either floorplan (datasheet section 10).
