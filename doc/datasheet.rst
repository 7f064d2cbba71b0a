==============================
CROSH track-and-hold datasheet
==============================

1. Description
==============

CROSH is a fully differential track-and-hold for the I/Q baseband ADCs of a
low-power sub-GHz receiver, in SKY130 at 1.8 V. It holds a 0.4 Vpp
differential input at 1 MS/s into a 150 fF ADC load on each output. Each side
samples onto a 2 pF MIM hold capacitor through a bootstrapped NMOS switch. An
open-loop source-degenerated nfet_01v8_lvt pair buffers the held value, and
its linearity comes from the local gm*R loop of the pair and R_S, so the cell
has no feedback amplifier. The cell draws 52.7 uW at tt (section 4).

The block diagram is given below.

::

    vinp --[crosh_bootsw]--+-- holdp --+                          +-- voutp --
                           |           |     crosh_core           |
                          C_H          +--> M1 ===R_S=== M2 <--+  C_BW   150 fF ADC
                           |                |tail      tail|   |   |
                          vss          14 units+R_T  14 units+R_T +-- voutn --
    vinn --[crosh_bootsw]--+-- holdn -------------------------+
    clk, pd ----[crosh_clkgen]----> trk, hld to both switches
    ibias, pd --[crosh_bias]------> nbias to both tails

The top cell crosh_th contains four blocks, which are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - crosh_clkgen
     - Input gating, cross-coupled NOR pair with delay chains, drivers of trk
       and hld. pd forces hold.
   * - crosh_bootsw
     - Bootstrapped nfet_01v8 switch (W 5 um) with a 13 by 13 um MIM boost
       capacitor (about 340 fF).
       The devices on the boosted net sit in an isolated p-well tied to the
       bottom plate. A release NMOS with a kicked gate pulls the gate net onto
       the plate at the hold edge.
   * - crosh_core
     - Hold capacitors (2 pF a side), nfet_01v8_lvt pair (28/1 um a side),
       R_S 50 kohm, tails of fourteen nfet_01v8 units over R_T 5 kohm a side,
       loads R_L 28.6 kohm, C_BW 1.54 pF differential.
   * - crosh_bias
     - Diode unit over R_D = 14 R_T at 1 uA, power-down switch between the
       diode's gate and nbias, pull-down on nbias.

2. Pins
=======

The ports of crosh_th are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - Differential input, 0.9 V common mode, 0.4 Vpp differential full scale
   * - voutp, voutn
     - output
     - Held value, gain near 0.88 (section 4.3), common mode near vdd - 0.4 V
       by design, for a 150 fF ADC load each
   * - clk
     - input
     - Sampling clock, 1 MHz. High is track, and the falling edge is the hold
       edge.
   * - pd
     - input
     - Power-down, active high (section 6)
   * - ibias
     - input
     - Bias current, 1 uA into the pin
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - supply
     - Ground

3. Operating conditions
=======================

The specification's operating conditions are given below.

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Condition
     - Value
     - Note
   * - Supply vdd
     - 1.62 V to 1.98 V
     - 1.8 V nominal
   * - Temperature
     - -40 C to 85 C
     -
   * - Input common mode
     - 0.9 V
     -
   * - Input range
     - 0.4 Vpp differential
     - 0.8 V to 1.0 V a side
   * - Source impedance
     - 500 ohm per side
     -
   * - Clock
     - 1 MHz, 200 ps edges
     - Falling edge holds
   * - Load
     - 150 fF per output
     -
   * - Bias current into ibias
     - 1 uA
     - Counted in the power row

The rows of section 4 are held at the four locked corners of the
specification, which are listed below. The core's own sign-off uses tt,
ss_hot and ff.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff
     - ff
     - 1.98 V
     - -40 C
     - low

4. Performance
==============

The transistor figures of this section were simulated in ngspice by
``bash .ci/run`` on a clean clone of commit 81c33e0 with an empty HOME, which
ran ``signoff run`` on signoff/crosh.toml and on the four drawn blocks' own
configurations. In that run every leaf block (crosh_clkgen, crosh_bootsw,
crosh_core and crosh_bias) is simulated as extracted from its layout
(capacitance only). The switch's extracted netlist carries the kit's p-well
junction, which Magic gives as area capacitance alone (section 7). Only the
inter-block wires of the top cell crosh_th stay estimates, because the top is
not drawn. The sign-off tool labels the figures of signoff/crosh.toml
"configured", because every listed cell takes its extracted netlist.

4.1 Specification rows
----------------------

The specification's rows are given below, stretch rows included. Min and max
are taken over the corners where the row is held, and typ is the figure at tt.
A dash marks a row that is not held at tt.

.. list-table::
   :header-rows: 1
   :widths: 13 22 8 8 8 8 8 13 12

   * - Parameter
     - Condition
     - Limit
     - Min
     - Typ
     - Max
     - Worst corner
     - Source
     - Run
   * - SFDR (sfdr)
     - 0.4 Vpp differential at 492.2 kHz (63/128 MHz), 128 held samples read
       400 ns after each hold edge, four corners
     - ≥ 48 dB
     - 66.5 dB
     - 72.5 dB
     - 95.5 dB
     - ff
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - SFDR at the typical corner (sfdr_typical)
     - As sfdr, tt only
     - ≥ 48 dB
     - 72.5 dB
     - 72.5 dB
     - 72.5 dB
     - tt
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Settling error (settling)
     - 0.4 V differential step at the start of track, read 400 ns after the
       hold edge against the cycle two later, four corners
     - ≤ 1 mV
     - 0.0061 mV
     - 0.041 mV
     - 0.349 mV
     - ss_hot
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Input-referred noise (noise)
     - Differential, output .noise from 1 kHz to 100 MHz over the DC gain,
       plus 2kT/C (estimate), four corners
     - ≤ 200 uV
     - 124.9 uV
     - 147.8 uV
     - 152.0 uV
     - ss_hot
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Hold droop (droop)
     - Differential, over 1 us of hold with the input swung to the opposite
       full scale, ff at 85 C only
     - ≤ 0.5 mV
     - 0.0070 mV
     - –
     - 0.0070 mV
     - ff, 85 C
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Offset (offset)
     - Input-referred, untrimmed, sigma of 30 fixed-seed mismatch samples,
       tt only
     - ≤ 4 mV
     - 1.75 mV
     - 1.75 mV
     - 1.75 mV
     - tt
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Power (power)
     - 1 MS/s, full-scale sine near Nyquist, vdd and the ibias pin, tt only
     - ≤ 60 uW
     - 52.7 uW
     - 52.7 uW
     - 52.7 uW
     - tt
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Model against transistors on SFDR (model_agreement)
     - Magnitude of the model's SFDR less the transistor SFDR of the sine
       bench at the same corner, tt only
     - ≤ 3 dB
     - 0.07 dB
     - 0.07 dB
     - 0.07 dB
     - tt
     - model, and transistors with all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - SFDR stretch goal (sfdr_stretch)
     - As sfdr, four corners
     - ≥ 56 dB
     - 66.5 dB
     - 72.5 dB
     - 95.5 dB
     - ff
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - SNDR of the model with noise (sndr_model, stretch)
     - Error model with kT/C and buffer noise, 4096 points, full scale near
       Nyquist, tt only
     - ≥ 52 dB
     - 59.4 dB
     - 59.4 dB
     - 59.4 dB
     - tt
     - model
     - CI run of commit 81c33e0

Every row of the specification is met, both stretch goals included. The worst
spur is the third harmonic (bin 61) at every corner. At ss_hot SFDR reads
95.5 dB because the switch's and the buffer's third-order terms nearly cancel
there.

4.2 Project rows
----------------

The project's own rows of signoff/crosh.toml and signoff/crosh_core.toml are
given below, with the area of the drawn core and the model's own SFDR row. The
rows of signoff/crosh.toml are held at the four locked corners and core_hd3 at
tt, ss_hot and ff.

.. list-table::
   :header-rows: 1
   :widths: 13 22 8 8 8 8 8 13 12

   * - Parameter
     - Condition
     - Limit
     - Min
     - Typ
     - Max
     - Worst corner
     - Source
     - Run
   * - Non-overlap gap (clock_gap)
     - Smaller of the hold-edge and track-edge gaps, both switches on their
       hold capacitors as load
     - ≥ 0.5 ns
     - 0.938 ns
     - 1.385 ns
     - 2.169 ns
     - ff
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Larger non-overlap gap (clock_gap_ceiling)
     - Larger of the two gaps, same load
     - ≤ 3 ns
     - 0.948 ns
     - 1.385 ns
     - 2.172 ns
     - ss_hot
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Switch on-resistance (switch_ron)
     - Input 0.8 V to 1.0 V through 500 ohm, ±25 uA probe in track
     - ≤ 300 ohm
     - 113.8 ohm
     - 172.2 ohm
     - 248.3 ohm
     - ss_hot
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Switch stress margin (switch_stress)
     - vdd + 0.1 V less the largest voltage across any terminal pair of any
       switch device, input up to twice full scale (0.7 V to 1.1 V)
     - ≥ 0 mV
     - 11.9 mV
     - 48.1 mV
     - 51.8 mV
     - ss_cold
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Gate lead at the hold edge (switch_gate_lead)
     - Gate below vin + V_T when the bottom plate has moved 10 mV, 1.1 V input
     - ≥ 0 mV
     - -987.1 mV
     - -917.6 mV
     - -716.2 mV
     - ff (unmet)
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Differential pedestal (switch_pedestal)
     - 1.0 V against 0.8 V through 500 ohm, read 400 ns after the hold edge,
       magnitude
     - ≤ 2 mV
     - 0.530 mV
     - 0.596 mV
     - 0.685 mV
     - ff
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - ibias pin margin in power-down (powerdown_ibias)
     - Pin inside vss - 0.1 V and vdd + 0.1 V with pd high and 1 uA into ibias
     - ≥ 0 mV
     - 778.2 mV
     - 785.3 mV
     - 857.8 mV
     - ss_hot
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Wake-up error (powerdown_wake)
     - Fourth held sample after pd falls against the tenth, +0.1 V
       differential input
     - ≤ 1 mV
     - 3.4e-8 mV
     - 1.9e-5 mV
     - 2.8e-5 mV
     - ss_cold
     - all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Core third harmonic (core_hd3)
     - 0.4 Vpp differential at 488.3 kHz on the hold nodes through a balun
       and 500 ohm, 150 fF load
     - ≤ -56 dBc
     - -81.8 dBc
     - -73.0 dBc
     - -67.2 dBc
     - ff
     - extracted core
     - CI run of commit 81c33e0
   * - Model SFDR (model_sfdr)
     - The error model's own SFDR, 4096 points, full scale near Nyquist, tt
       only
     - ≥ 48 dB
     - 72.6 dB
     - 72.6 dB
     - 72.6 dB
     - tt
     - model
     - CI run of commit 81c33e0
   * - Model spur error (model_spur_error)
     - Largest spur of the model less that of the transistors, both relative
       to the fundamental, four corners
     - ≤ -70 dBc
     - -120.6 dBc
     - -114.5 dBc
     - -85.9 dBc
     - ss_cold
     - model, and transistors with all four leaf blocks extracted
     - CI run of commit 81c33e0
   * - Drawn switch on-resistance (bootsw_ron)
     - The switch alone, trk and hld from bench sources with 200 ps edges
       through 100 ohm, input 0.8 V to 1.0 V through 500 ohm, four hold
       capacitor units as load, tt, ss_hot and ff
     - ≤ 300 ohm
     - 112.6 ohm
     - 171.3 ohm
     - 245.5 ohm
     - ss_hot
     - extracted switch (Magic alone)
     - CI run of commit 81c33e0
   * - Tail current error (bias_tail_error)
     - The bias block alone, 1 uA into ibias, one core's 28 tail units over
       R_T as load, tt, ss_hot and ff
     - ≤ 10 %
     - 1.44 %
     - 1.62 %
     - 1.98 %
     - ff
     - extracted bias block
     - CI run of commit 81c33e0
   * - Drawn clock gap (clkgen_gap)
     - The clock generator alone, clk through 100 ohm, two switch netlists on
       their hold capacitors as load, tt, ss_hot and ff
     - ≥ 0.5 ns
     - 0.908 ns
     - 1.358 ns
     - 2.134 ns
     - ff
     - extracted clock generator, switches schematic
     - CI run of commit 81c33e0
   * - Area of the four drawn blocks
     - Sum of each configuration's CELL.area_um2 (section 7)
     - none
     - –
     - 18,070 um2
     - –
     - –
     - layout
     - CI run of commit 81c33e0

Every project row is met except the gate lead, which is unmet at every corner
and stands as out of reach after three designs. Its records are the three
gate-lead attempts among the design failure notes. The differential pedestal
that the row guards stays under 0.7 mV at every corner. The three planted
faults of signoff/crosh.toml (pd_switch_in_ibias, rs_quarter_length and
bias_diode_wide, each with the layout rebuilt from its patch) and the layout
faults pair_drain_crossed (signoff/crosh_core.toml) and
bootsw_deep_well_missing (signoff/crosh_bootsw.toml) were caught in the same
run. The drawn blocks' own rows are held at tt, ss_hot and ff.

4.3 Other bench figures
-----------------------

The benches print further figures that carry no limit. A selection is given
below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 20 20

   * - Figure
     - Min
     - Typ
     - Max
     - Bench
     - Source
   * - Differential DC gain
     - 0.867
     - 0.883
     - 0.912
     - noise
     - all four leaf blocks extracted
   * - Buffer noise, input-referred
     - 113.9 uV
     - 134.5 uV
     - 138.2 uV
     - noise
     - all four leaf blocks extracted
   * - 2kT/C noise
     - 51.1 uV
     - 61.3 uV
     - 63.4 uV
     - noise
     - all four leaf blocks extracted
   * - Supply current, tt only
     - –
     - 28.3 uA
     - –
     - power
     - all four leaf blocks extracted
   * - Delay from the clk fall to hld
     - 2.17 ns
     - 3.15 ns
     - 4.87 ns
     - clock
     - all four leaf blocks extracted
   * - Bend of the switch opening instant over full scale
     - 0 ps
     - 2 ps
     - 3 ps
     - switch
     - all four leaf blocks extracted

4.4 Error model
---------------

The error model (crosh/model.py) is one bench of signoff/crosh.toml. At the
run's corner it simulates four block runs through the same models and netlist
as the other benches: the switch's held value for eleven DC levels across
twice full scale, read 400 ns after a hold edge of crosh_clkgen's phases
through 500 ohm; the buffer's DC transfer with the hold nodes driven by a
balun; the buffer's .noise density to 100 MHz with the hold-node capacitance;
and the output time constant from a 10 mV step on the hold nodes. Each transfer
is fitted to a polynomial (fifth order for the switch, ninth for the buffer)
with its signs, so that third-order terms of the two blocks add or cancel as
they do on the transistors. The model composes the two, adds 2kT/C at the hold
nodes and the buffer's sampled noise at the output from a seeded generator,
keeps the settling residue of the previous sample, and takes SFDR and THD of
the 4096-point coherent record at 492 kHz without noise, and SNDR of the same
record with noise. A noisy record would hold SFDR under its own noise floor,
near 80 dB, while the transistor benches are noiseless. The same bench runs
the sine bench's deck at that corner and prints both the difference of the two
SFDR figures and the difference of the two largest spurs, each relative to its
fundamental (model_spur_error). It runs at every locked corner. Its figures are
given below.

.. list-table::
   :header-rows: 1
   :widths: 36 13 13 13 13 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff
     - Unit
   * - Model SFDR
     - 72.60
     - 100.04
     - 69.70
     - 66.45
     - dB
   * - Model SNDR
     - 59.41
     - 59.39
     - 60.56
     - 59.25
     - dB
   * - Transistor SFDR, sine bench deck
     - 72.53
     - 95.53
     - 71.15
     - 66.46
     - dB
   * - Difference in magnitude
     - 0.07
     - 4.51
     - 1.45
     - 0.02
     - dB
   * - Largest spurs, model less transistors
     - -114.5
     - -103.4
     - -85.9
     - -120.6
     - dBc
   * - Switch third harmonic at full scale
     - -116.4
     - -129.2
     - -109.7
     - -116.2
     - dBc
   * - Buffer third harmonic at full scale
     - -72.61
     - -135.3
     - -69.54
     - -66.42
     - dBc
   * - Output time constant
     - 98.0
     - 127.4
     - 120.1
     - 72.9
     - ns
   * - Hold-node capacitance
     - 2.204
     - 2.460
     - 2.461
     - 1.965
     - pF
   * - 2kT/C noise
     - 61.3
     - 63.4
     - 51.1
     - 57.2
     - uV
   * - Buffer noise, input-referred
     - 134.5
     - 138.2
     - 113.9
     - 126.3
     - uV

The figures come from the model bench in the CI run of commit 81c33e0, with
every leaf block extracted. At tt, ss_cold and ff the buffer sets the SFDR, and
the switch's held value is linear to -110 dBc or better. At ss_hot the
third-order terms of the switch and the buffer nearly cancel, and the model
and the transistors read 100.0 and 95.5 dB, whose largest spurs differ by
-103 dBc of the fundamental. The agreement row (model_agreement) is held at tt
alone, as the specification asks.

A slip in the bias moves the model and the transistors together, so the
agreement row alone can't catch it. The planted fault bias_diode_wide draws the
bias diode ten times wider than a tail unit, which cuts the tail current to
about a third. The fault is built with ``make layout``, so the drawn bias
block is rebuilt from the patched netlist and extracted. With it the model
bench at tt read a model SFDR of 43.2 dB against 43.3 dB on the transistors,
so the model_sfdr row fails while model_agreement still passes. That run is
the faults check of the CI run of commit 81c33e0.

4.5 Crossings and 300-sample offset
-----------------------------------

The shortest bench of each block (clock, switch, pedestal, step, noise and
powerdown) was run once outside CI at the sixteen crossings of ss and ff
transistors, high and low passives, 1.62 V and 1.98 V, and -40 C and 85 C, on
the tree of commit 81c33e0 with every leaf block extracted. Every row but the
gate lead was met at every crossing. The tightest figures are given below. The
full record is the CROSH crossings record.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Limit
     - Worst figure
     - Crossing
   * - Input-referred noise (estimate)
     - ≤ 200 uV
     - 169.2 uV
     - ff_low_1v62_hot
   * - Settling error
     - ≤ 1 mV
     - 0.36 mV
     - ff_high_1v62_hot
   * - Non-overlap gap
     - ≥ 0.5 ns
     - 0.94 ns
     - ff_high_1v98_cold
   * - Larger non-overlap gap
     - ≤ 3 ns
     - 2.17 ns
     - ss_low_1v62_hot
   * - Switch on-resistance
     - ≤ 300 ohm
     - 262 ohm
     - ss_low_1v62_hot
   * - Switch stress margin
     - ≥ 0 mV
     - 11.9 mV
     - ss_high_1v62_cold
   * - Differential pedestal
     - ≤ 2 mV
     - 0.83 mV
     - ff_low_1v62_cold
   * - Gate lead (unmet)
     - ≥ 0 mV
     - -1092 mV
     - ff_high_1v98_cold

The offset bench was run outside CI with 300 fixed-seed mismatch samples at tt
(``make offset300``) on the tree of commit a6159b7, with the core extracted
from its layout and the other blocks from their schematics. It was not rerun
with every block extracted. It gave a mean of -0.340 mV and a sigma of 2.142 mV against
the specification's 4 mV. The record is the CROSH offset record, 300 samples.

5. Curves
=========

.. figure:: sine_spectrum_tt.png

   Held output spectrum at tt, 128 points at 1 MS/s (doc/sine_spectrum_tt.png).
   All four leaf blocks extracted. Drawn by crosh/plots.py from the held
   record at tt of the CI run of commit 81c33e0.

.. figure:: step_response_tt.png

   Differential output through the first 0.4 V step of the step bench at tt,
   with the hold edge and the read marked (doc/step_response_tt.png). All four
   leaf blocks extracted, from the same run.

.. figure:: noise_density_tt.png

   Input-referred buffer noise density at tt (doc/noise_density_tt.png), the
   output density of .noise over the DC gain. All four leaf blocks extracted,
   from the same run.

.. figure:: model_sfdr_level.png

   SFDR and SNDR of the error model against input level at 492 kHz, at tt and
   ff (doc/model_sfdr_level.png). SFDR is read without noise, so it rises by
   twice the fall in level, as a third harmonic does. Drawn by ``python3 -m
   crosh.model curves`` from the model.json files of the tt and ff model runs
   of the same run (``make curves`` makes the same plots from fresh runs).

.. figure:: model_sfdr_frequency.png

   SFDR and SNDR of the error model against input frequency at full scale, at
   tt and ff (doc/model_sfdr_frequency.png). The model's transfers are static,
   so only the settling residue depends on frequency, and both curves are flat
   within 0.1 dB. Drawn as the level curves.

.. figure:: crosh_core_layout.png

   Drawn crosh_core with each device outlined in the colour of its group
   (doc/crosh_core_layout.png). The plots of the other three blocks are in
   section 7. Every layout plot is drawn by ``make plots`` through
   layout/plot_layout.py from the layouts that the CI run of commit 81c33e0
   checked.

6. Power-down and wake-up
=========================

pd high powers the cell down. In crosh_clkgen it gates the clock, so hld
stays high and trk low, and both switches stay open. In crosh_bias it opens
the switch between the diode's gate and nbias and pulls nbias to vss, so the
tails carry no current and both outputs are pulled to vdd through R_L. The
power-down switch sits outside the ibias path, so the diode keeps carrying the
bench current and holds the ibias pin at its own voltage. When pd falls, the
tails return to their bias and the clock restarts with the next track phase.

The power-down bench holds pd high for 3 us with the clock running, 1 uA into
ibias and a +0.1 V differential input, and lowers pd 50 ns before a track
phase. The first sample after pd falls is held 550 ns later and read 400 ns
after its hold edge. Its figures are
given below, with the whole circuit (all four leaf blocks extracted) in the CI
run of commit 81c33e0.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff
   * - ibias pin peak with pd high
     - 0.685 V
     - 0.678 V
     - 0.758 V
     - 0.702 V
   * - ibias margin (limit ≥ 0 mV)
     - 785.3 mV
     - 778.2 mV
     - 857.8 mV
     - 801.7 mV
   * - Supply current with pd high
     - 0.020 uA
     - 0.014 uA
     - 0.0026 uA
     - 0.042 uA
   * - Error of the first held sample
     - 0.64 mV
     - 1.74 mV
     - 1.92 mV
     - 0.12 mV
   * - Error of the second held sample
     - 7.7e-5 mV
     - 1.4e-3 mV
     - 3.4e-3 mV
     - 5.4e-5 mV
   * - Error of the fourth held sample (limit ≤ 1 mV)
     - 1.9e-5 mV
     - 6.1e-6 mV
     - 2.8e-5 mV
     - 3.4e-8 mV

The supply current excludes the 1 uA into ibias. The first sample after
wake-up is off by up to 1.92 mV, more than the 1 mV that the row allows for the
fourth, and the second is within 3.4 uV.

7. Area and layout
==================

Every leaf block is drawn by its own script in layout/, which reads every size
from the block's netlist in spice/ and places devices from the kit's own
generators, run in Magic. The placement, matching and wiring are in each
script, and the layer table, via stacks, schematic reader and generator call
are shared in layout/drawing.py. Each block has a substrate tie ring and its
ports labelled on metal, and each is signed off alone by its own configuration
at tt, ss_hot and ff. The top cell crosh_th is not drawn. The blocks' areas in
the CI run of commit 81c33e0 are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Block
     - Outline
     - Area
     - Wiring capacitance
     - Verdict of its configuration
   * - crosh_core
     - 82.5 by 156.3 um
     - 12,901 um2
     - 569.7 fF
     - SIGNOFF PASS
   * - crosh_bootsw
     - 35.9 by 32.5 um
     - 1,168 um2
     - 109.9 fF
     - SIGNOFF PASS
   * - crosh_bias
     - 56.6 by 63.8 um
     - 3,613 um2
     - 40.1 fF
     - SIGNOFF PASS
   * - crosh_clkgen
     - 34.4 by 11.3 um
     - 387 um2
     - 51.8 fF
     - SIGNOFF PASS
   * - Sum
     - –
     - 18,070 um2
     - –
     - –

Each block has no violation in the kit's KLayout deck or in Magic's rules and
matches its schematic in netgen. Antenna and density rules were not run. The
areas are each configuration's CELL.area_um2 and the wiring capacitance its
CELL.wiring_fF.

In crosh_core matching is by common centroid. The pair halves are placed
A B B A between dummies, the 28 tail units in two rows interleaved by side
with a dummy at each end, and R_S and R_T on the axis between the sources. The
twenty R_L strips are interleaved between dummy strips, and the eight C_H units
are placed A B B A over B A A B. C_BW is split into two crossed halves so that
both outputs carry the same bottom-plate parasitic.

crosh_bootsw has three wells. A deep n-well on vdd holds the isolated p-well of
the seven NMOS on the boosted net, whose p-taps are tied to the bottom plate.
The n-well of the charge, pass and latch PMOS is tied to the top plate, and
lift, rest and the kick inverter's PMOS sit in a vdd n-well. The boost MIM has
its metal 3 plate on the bottom plate and its upper plate on the top plate.
The gate net runs on li1 and metal 1, and the hold node leaves on the side
away from trk and hld. The drawn p-well is 115.3 um2 with a 44.8 um
perimeter. Magic gives its junction as area capacitance alone (about 14 fF),
so the netlist that is signed off is Magic's extraction with the kit's typical
pw2dn junction at the drawn area and perimeter added in place of it (44.6 fF
in all, 30.7 fF added, by layout/junctions.py). The kit's junction moved the
switch's R_on and stress margin by more than a tenth of their margins, which
the switch's substrate-stress failure note records.

crosh_bias places the diode unit, the power-down switch, the pull-down and the
pd inverter in one row above R_D, whose fourteen strips are laid in series
between a dummy strip at each end. crosh_clkgen places its NMOS on the
substrate and its PMOS in one vdd n-well, one column a gate input, with trk
and hld fed back from the driven outputs.

The planted layout faults are caught by LVS after the clean match in the same
run: pair_drain_crossed (a drain via of M1 dropped on the other output bus) in
the core, and bootsw_deep_well_missing (the deep n-well left out, so the
p-well merges with the substrate and the seven NMOS bodies land on vss) in the
switch.

.. figure:: crosh_bootsw_layout.png

   Drawn crosh_bootsw with each device outlined in the colour of its group
   (doc/crosh_bootsw_layout.png).

.. figure:: crosh_bias_layout.png

   Drawn crosh_bias (doc/crosh_bias_layout.png).

.. figure:: crosh_clkgen_layout.png

   Drawn crosh_clkgen (doc/crosh_clkgen_layout.png).

8. What was not verified
========================

The following was not verified, for the reasons given.

* The circuit has no feedback amplifier and no self-biased block, so no
  stability or start-up row applies.
* The noise figure is an estimate from .noise at a fixed operating point plus
  2kT/C of the extracted hold capacitance, because ngspice has no periodic
  noise analysis and its devices are silent in transient.
* The top cell crosh_th is not drawn, so the wires between the blocks are
  estimates (0.15 fF/um of metal 2).
* Every block is extracted for capacitance only, so wire resistance is not
  simulated.
* The switch's p-well junction is the kit's typical depletion capacitance at
  1 V reverse bias at every corner, because an extracted netlist holds numbers
  only and the kit's pw2dn subcircuit stops every transient of the switch.
  The deep n-well's junction to the substrate is Magic's area capacitance.
* The gate-lead row is unmet at every corner and crossing, after three
  designs.
* The error model's transfers are static. The switch's tracking during the
  track phase (its on-resistance against the source) and any charge injection
  that depends on the input's slope are not in the model. At ss_hot the
  model and the transistors read 100.0 and 95.5 dB, because the
  third-order terms cancel there.
* The model draws the buffer's sampled noise white, from the integral of its
  .noise density, so the flicker share (2.1 % of the noise power at tt in the
  noise bench) is not correlated from sample to sample.
* Mismatch is simulated only by the offset bench, at tt. The drawn blocks'
  own sign-offs simulate no mismatch.
* The crossings were run outside CI on the tree of commit 81c33e0, and the
  300-sample offset run on the tree of commit a6159b7, before the switch, the
  bias block and the clock generator were drawn. The sine, droop, offset and
  power benches were not run at the crossings.
* Antenna and density rules were not run on the drawn blocks.
* The clock generator's own row loads it with the switch's schematic, not its
  extraction, because its configuration lists that block alone. The
  whole-circuit clock bench loads it with the extracted switches.
