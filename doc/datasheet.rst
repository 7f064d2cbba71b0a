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
has no feedback amplifier. The cell draws 52.7 uW at tt (section 4). The
pair crosh_iq holds the receiver's I and Q channels on one bias block and one
clock generator, and draws 103.3 uW (section 8). Below 1 MS/s a sleep pin
turns the buffer off between reads, so the power follows the sample rate
(section 9).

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
    sleep ------[crosh_core]------> foot switches under R_T, tail gates off nbias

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
       R_S 50 kohm (eight 1.41 um strips), tails of fourteen nfet_01v8 units over R_T 5 kohm a side,
       loads R_L 28.6 kohm, C_BW 1.54 pF differential. A foot switch under
       each R_T, an lvt switch between nbias and the tails' gates, and the
       static-gate sequencer of sleep.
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
     - Sampling clock, 1 MHz, 50 % duty. High is track, and the falling edge
       is the hold edge.
   * - pd
     - input
     - Power-down, active high (section 6)
   * - sleep
     - input
     - Sleep, active high: the buffer's tails off between reads, bias and
       clock running (section 9)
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
     - 1 MHz, 200 ps edges, 50 % duty cycle (500 ns of track)
     - Falling edge holds
   * - Load
     - 150 fF per output
     -
   * - Bias current into ibias
     - 1 uA
     - Counted in the power row

Every row is run at 50 % duty. A shorter track phase leaves the buffer less
time to settle from a step before the hold edge.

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

The rows of sections 4.1 and 4.2 were simulated in ngspice by ``make check``
on the tree of commit 8723f8c, which ran ``signoff run`` on signoff/crosh.toml
and on the six drawn cells' own configurations (the sign-off run of commit
8723f8c). In that run every whole-circuit bench simulates crosh_th as a drawn
macro, extracted flat from its layout (capacitance only), and every block
bench simulates its leaf blocks extracted. The switch's extracted netlist,
alone and inside the macro, carries the kit's p-well junction, which Magic
gives as area capacitance alone (section 7). The sign-off tool labels the
figures of signoff/crosh.toml "configured", because every listed cell takes
its extracted netlist. The other bench figures of section 4.3 are from the CI
run of commit 7c0ad67, before the macros were drawn, when the leaf blocks
were extracted and the wires between them were estimates.

The sleep devices (section 9) were added to the core and the macros after
that run. ``signoff run signoff/crosh.toml`` on the tree of commit 6f974c9,
with every bench on the redrawn macros and sleep held low in every earlier
bench, met every row that the run of commit 8723f8c met, and caught every
fault. Its worst figures are given below beside those of the tables that
follow.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - 8723f8c
     - 6f974c9
     - Worst corner
   * - sfdr
     - 66.2 dB
     - 66.1 dB
     - ff
   * - sfdr_typical
     - 72.6 dB
     - 72.3 dB
     - tt
   * - settling
     - 0.34 mV
     - 0.34 mV
     - ss_hot
   * - noise
     - 152.9 uV
     - 152.5 uV
     - ss_hot
   * - droop
     - 0.007 mV
     - 0.007 mV
     - ff, 85 C
   * - offset sigma
     - 1.93 mV
     - 2.35 mV
     - tt
   * - power
     - 52.5 uW
     - 52.3 uW
     - tt
   * - model_agreement
     - 0.07 dB
     - 0.07 dB
     - tt
   * - model_spur_error
     - -85.8 dBc
     - -85.2 dBc
     - ss_cold
   * - switch_gate_lead (unmet)
     - -987 mV
     - -987 mV
     - ff
   * - iq_sfdr
     - 66.2 dB
     - 66.1 dB
     - ff
   * - iq_power
     - 103.1 uW
     - 102.6 uW
     - tt
   * - iq_gain_mismatch
     - 0.176 %
     - 0.188 %
     - tt
   * - iq_crosstalk
     - -114.3 dBc
     - -109.9 dBc
     - tt

The offset sigma and the crosstalk move because the flat extraction numbers
the devices anew with the sleep devices added, so the fixed seeds fall on
other devices. The clock gaps, the switch rows and the ibias margin read the
same to three figures, and both power-down wake rows stay under 0.002 mV.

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
     - 66.2 dB
     - 72.6 dB
     - 99.1 dB
     - ff
     - crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - SFDR at the typical corner (sfdr_typical)
     - As sfdr, tt only
     - ≥ 48 dB
     - 72.6 dB
     - 72.6 dB
     - 72.6 dB
     - tt
     - crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - Settling error (settling)
     - 0.4 V differential step at the start of track, read 400 ns after the
       hold edge against the cycle two later, four corners
     - ≤ 1 mV
     - 0.0096 mV
     - 0.039 mV
     - 0.341 mV
     - ss_hot
     - crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - Input-referred noise (noise)
     - Differential, output .noise from 1 kHz to 100 MHz over the DC gain,
       plus 2kT/C (estimate), four corners
     - ≤ 200 uV
     - 125.6 uV
     - 147.9 uV
     - 152.9 uV
     - ss_hot
     - all four leaf blocks extracted
     - sign-off run of commit 8723f8c
   * - Hold droop (droop)
     - Differential, over 1 us of hold with the input swung to the opposite
       full scale, ff at 85 C only
     - ≤ 0.5 mV
     - 0.0072 mV
     - –
     - 0.0072 mV
     - ff, 85 C
     - crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - Offset (offset)
     - Input-referred, untrimmed, sigma of 30 fixed-seed mismatch samples,
       tt only
     - ≤ 4 mV
     - 1.93 mV
     - 1.93 mV
     - 1.93 mV
     - tt
     - crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - Power (power)
     - 1 MS/s, full-scale sine near Nyquist, vdd and the ibias pin, tt only
     - ≤ 60 uW
     - 52.5 uW
     - 52.5 uW
     - 52.5 uW
     - tt
     - crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - Model against transistors on SFDR (model_agreement)
     - Magnitude of the model's SFDR less the transistor SFDR of the sine
       bench at the same corner, tt only
     - ≤ 3 dB
     - 0.07 dB
     - 0.07 dB
     - 0.07 dB
     - tt
     - model, and transistors of the crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - SFDR stretch goal (sfdr_stretch)
     - As sfdr, four corners
     - ≥ 56 dB
     - 66.2 dB
     - 72.6 dB
     - 99.1 dB
     - ff
     - crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - SNDR of the model with noise (sndr_model, stretch)
     - Error model with kT/C and buffer noise, 4096 points, full scale near
       Nyquist, tt only
     - ≥ 52 dB
     - 59.4 dB
     - 59.4 dB
     - 59.4 dB
     - tt
     - model
     - sign-off run of commit 8723f8c

Every row of the specification is met, both stretch goals included. The worst
spur is the third harmonic (bin 61) at every corner. At ss_hot SFDR reads
99.1 dB because the switch's and the buffer's third-order terms nearly cancel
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
     - sign-off run of commit 8723f8c
   * - Larger non-overlap gap (clock_gap_ceiling)
     - Larger of the two gaps, same load
     - ≤ 3 ns
     - 0.948 ns
     - 1.385 ns
     - 2.172 ns
     - ss_hot
     - all four leaf blocks extracted
     - sign-off run of commit 8723f8c
   * - Switch on-resistance (switch_ron)
     - Input 0.8 V to 1.0 V through 500 ohm, ±25 uA probe in track
     - ≤ 300 ohm
     - 113.8 ohm
     - 172.2 ohm
     - 248.3 ohm
     - ss_hot
     - all four leaf blocks extracted
     - sign-off run of commit 8723f8c
   * - Switch stress margin (switch_stress)
     - vdd + 0.1 V less the largest voltage across any terminal pair of any
       switch device, input up to twice full scale (0.7 V to 1.1 V)
     - ≥ 0 mV
     - 11.9 mV
     - 48.1 mV
     - 51.8 mV
     - ss_cold
     - all four leaf blocks extracted
     - sign-off run of commit 8723f8c
   * - Gate lead at the hold edge (switch_gate_lead)
     - Gate below vin + V_T when the bottom plate has moved 10 mV, 1.1 V input
     - ≥ 0 mV
     - -987.1 mV
     - -917.6 mV
     - -716.2 mV
     - ff
     - all four leaf blocks extracted
     - sign-off run of commit 8723f8c
   * - Differential pedestal (switch_pedestal)
     - 1.0 V against 0.8 V through 500 ohm, read 400 ns after the hold edge,
       magnitude
     - ≤ 2 mV
     - 0.530 mV
     - 0.596 mV
     - 0.685 mV
     - ff
     - all four leaf blocks extracted
     - sign-off run of commit 8723f8c
   * - ibias pin margin in power-down (powerdown_ibias)
     - Pin inside vss - 0.1 V and vdd + 0.1 V with pd high and 1 uA into ibias
     - ≥ 0 mV
     - 778.2 mV
     - 785.3 mV
     - 857.8 mV
     - ss_hot
     - crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - Wake-up error (powerdown_wake)
     - Fourth held sample after pd falls against the tenth, +0.1 V
       differential input
     - ≤ 1 mV
     - 8.6e-9 mV
     - 1.9e-5 mV
     - 4.4e-5 mV
     - ff
     - crosh_th macro extracted
     - sign-off run of commit 8723f8c
   * - Core third harmonic (core_hd3)
     - 0.4 Vpp differential at 488.3 kHz on the hold nodes through a balun
       and 500 ohm, 150 fF load
     - ≤ -56 dBc
     - -82.3 dBc
     - -73.0 dBc
     - -67.0 dBc
     - ff
     - extracted core
     - sign-off run of commit 8723f8c
   * - Model SFDR (model_sfdr)
     - The error model's own SFDR, 4096 points, full scale near Nyquist, tt
       only
     - ≥ 48 dB
     - 72.6 dB
     - 72.6 dB
     - 72.6 dB
     - tt
     - model
     - sign-off run of commit 8723f8c
   * - Model spur error (model_spur_error)
     - Largest spur of the model less that of the transistors, both relative
       to the fundamental, four corners
     - ≤ -70 dBc
     - -145.4 dBc
     - -114.4 dBc
     - -85.8 dBc
     - ss_cold
     - model, and transistors of the crosh_th macro extracted
     - sign-off run of commit 8723f8c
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
     - sign-off run of commit 8723f8c
   * - Tail current error (bias_tail_error)
     - The bias block alone, 1 uA into ibias, one core's 28 tail units over
       R_T as load, tt, ss_hot and ff
     - ≤ 10 %
     - 1.44 %
     - 1.62 %
     - 1.98 %
     - ff
     - extracted bias block
     - sign-off run of commit 8723f8c
   * - Drawn clock gap (clkgen_gap)
     - The clock generator alone, clk through 100 ohm, two switch netlists on
       their hold capacitors as load, tt, ss_hot and ff
     - ≥ 0.5 ns
     - 0.908 ns
     - 1.358 ns
     - 2.134 ns
     - ff
     - extracted clock generator, switches schematic
     - sign-off run of commit 8723f8c
   * - Area of the four drawn blocks
     - Sum of each configuration's CELL.area_um2 (section 7)
     - none
     - –
     - 18,070 um2
     - –
     - –
     - layout
     - CI run of commit 7c0ad67

Every project row is met except the gate lead, which is unmet at every corner
and stands as out of reach after three designs. Its records are the three
gate-lead attempts among the design failure notes. The differential pedestal
that the row guards stays under 0.7 mV at every corner. The planted
faults of signoff/crosh.toml (pd_switch_in_ibias, rs_quarter_length and
bias_diode_wide, each with the layout rebuilt from its patch, and the pair's
iq_q_far_clock of section 8) and the layout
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
     - 0.873
     - 0.883
     - 0.906
     - noise
     - all four leaf blocks extracted
   * - Buffer noise, input-referred
     - 114.7 uV
     - 134.6 uV
     - 139.1 uV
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
     - 72.61
     - 99.81
     - 69.33
     - 66.20
     - dB
   * - Model SNDR
     - 59.41
     - 59.34
     - 60.47
     - 59.24
     - dB
   * - Transistor SFDR, sine bench deck
     - 72.54
     - 98.92
     - 70.73
     - 66.22
     - dB
   * - Difference in magnitude
     - 0.07
     - 0.90
     - 1.40
     - 0.02
     - dB
   * - Largest spurs, model less transistors
     - -114.5
     - -119.1
     - -85.9
     - -120.3
     - dBc
   * - Switch third harmonic at full scale
     - -116.5
     - -129.0
     - -109.7
     - -116.3
     - dBc
   * - Buffer third harmonic at full scale
     - -72.62
     - -99.80
     - -69.18
     - -66.18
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
     - 134.6
     - 139.1
     - 114.7
     - 125.4
     - uV

The figures come from the model bench in the CI run of commit 7c0ad67, with
every leaf block extracted. At tt, ss_cold and ff the buffer sets the SFDR, and
the switch's held value is linear to -110 dBc or better. At ss_hot the
third-order terms of the switch and the buffer nearly cancel, and the model
and the transistors read 99.8 and 98.9 dB, whose largest spurs differ by
-119 dBc of the fundamental. The agreement row (model_agreement) is held at tt
alone, as the specification asks.

A slip in the bias moves the model and the transistors together, so the
agreement row alone can't catch it. The planted fault bias_diode_wide draws the
bias diode ten times wider than a tail unit, which cuts the tail current to
about a third. The fault is built with
``make build/extracted/crosh_th_wells.spice``, so the drawn bias block and the
single-channel macro are rebuilt from the patched netlist and extracted. With
it the model bench at tt read a model SFDR of 43.2 dB against 43.3 dB on the
transistors in the faults check of the CI run of commit 7c0ad67, so the
model_sfdr row fails while model_agreement still passes. The faults check of
the sign-off run of commit 8723f8c read 43.24 dB on model_sfdr.

4.5 Crossings and 300-sample offset
-----------------------------------

The shortest bench of each block (clock, switch, pedestal, step, noise and
powerdown) and the pair's sine, skew and power-down benches were run once
outside CI at the sixteen crossings of ss and ff transistors, high and low
passives, 1.62 V and 1.98 V, and -40 C and 85 C, on the tree of commit 8723f8c
with every leaf block and both macros extracted. Every row but the gate lead
was met at every crossing. The tightest figures are given below. The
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
     - 168.3 uV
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
(``make offset300``) on the tree of commit 7c0ad67, with every leaf block
extracted. It gave a mean of -0.001 mV and a sigma of 2.265 mV against the
specification's 4 mV. The record is the CROSH offset record, 300 samples.

5. Curves
=========

.. figure:: sine_spectrum_tt.png

   Held output spectrum at tt, 128 points at 1 MS/s (doc/sine_spectrum_tt.png).
   crosh_th macro extracted. Drawn by crosh/plots.py from the held record at
   tt of the sign-off run of commit 8723f8c.

.. figure:: step_response_tt.png

   Differential output through the first 0.4 V step of the step bench at tt,
   with the hold edge and the read marked (doc/step_response_tt.png). crosh_th
   macro extracted, from the same run.

.. figure:: noise_density_tt.png

   Input-referred buffer noise density at tt (doc/noise_density_tt.png), the
   output density of .noise over the DC gain. The noise bench simulates the
   core and the bias block, both extracted, from the same run.

.. figure:: model_sfdr_level.png

   SFDR and SNDR of the error model against input level at 492 kHz, at tt and
   ff (doc/model_sfdr_level.png). SFDR is read without noise, so it rises by
   twice the fall in level, as a third harmonic does. Drawn by ``python3 -m
   crosh.model curves`` from the model.json files of the tt and ff model runs
   of the CI run of commit 7c0ad67, before the macros were drawn (``make
   curves`` makes the same plots from fresh runs).

.. figure:: model_sfdr_frequency.png

   SFDR and SNDR of the error model against input frequency at full scale, at
   tt and ff (doc/model_sfdr_frequency.png). The model's transfers are static,
   so only the settling residue depends on frequency, and both curves are flat
   within 0.1 dB. Drawn as the level curves.

.. figure:: crosh_core_layout.png

   Drawn crosh_core with each device outlined in the colour of its group
   (doc/crosh_core_layout.png). The plots of the other three blocks are in
   section 7. Every layout plot is drawn by ``make plots`` through
   layout/plot_layout.py from the layouts that the sign-off run of commit
   8723f8c checked.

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
after its hold edge. Its figures are given below, with the whole circuit (all
four leaf blocks extracted) in the CI run of commit 7c0ad67.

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
     - 1.72 mV
     - 1.90 mV
     - 0.13 mV
   * - Error of the second held sample
     - 7.0e-5 mV
     - 1.4e-3 mV
     - 3.3e-3 mV
     - 9.4e-6 mV
   * - Error of the fourth held sample (limit ≤ 1 mV)
     - 1.1e-5 mV
     - 5.0e-5 mV
     - 2.5e-5 mV
     - 5.7e-5 mV

The supply current excludes the 1 uA into ibias. The first sample after
wake-up is off by up to 1.90 mV, more than the 1 mV that the row allows for the
fourth, and the second is within 3.3 uV.

7. Area and layout
==================

Every leaf block is drawn by its own script in layout/, which reads every size
from the block's netlist in spice/ and places devices from the kit's own
generators, run in Magic. The placement, matching and wiring are in each
script, and the layer table, via stacks, schematic reader and generator call
are shared in layout/drawing.py. Each block has a substrate tie ring and its
ports labelled on metal, and each is signed off alone by its own configuration
at tt, ss_hot and ff. The two macros that place them are described in
section 7.1. The blocks' areas in the CI run of commit 7c0ad67 are given
below.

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
     - 574.4 fF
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
with a dummy at each end, and R_S on the axis between the sources, with the
source lines beside it and R_T beyond them. The
twenty R_L strips are interleaved between dummy strips, and the eight C_H units
are placed A B B A over B A A B. C_BW is split into two crossed halves so that
both outputs carry the same bottom-plate parasitic. The sleep devices were
added in the same outline with every port in place. Each foot switch, eight
fingers of 2.5 um, sits beside the upper head of its R_T in the 3.8 um between
C_BW and the band's tie stripe, the two mirrored about the axis, with its
sources straight up on that stripe. The sequencer and the isolation switch
sit in one NMOS row and one PMOS row between the two R_T strips under R_S,
and vdd reaches their n-well tap on metal 2 from the head of R_L. sleep enters
on metal 3 at the bottom edge, 3.4 um left of nbias.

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

7.1 Macros
----------

crosh_th and crosh_iq are drawn as macros by layout/crosh_th.py and
layout/crosh_iq.py. Each script places the leaves' own drawn cells by
reference, draws every net between them as a few explicit segments, and joins
the leaves' supplies into two rings on metal 4 at the macro's edge, vss outside
vdd, each 3 um wide. The clock generator is fed from the rings by its own
straps. Every signal port is a pin on the macro's outline, and every side of
each ring is a pin of its supply. Magic extracts each macro
flat, for capacitance only, and the netlist that every bench simulates adds the
kit's p-well junction at each switch's bottom plate (layout/junctions.py). In
crosh_iq the clock trunk is the kit's metal 2 resistor, and the capacitance
that Magic leaves on each resistor body is moved onto the resistor's two ends
(layout/bodies.py), so the trunk's resistance and capacitance both reach the
I/Q skew. The outlines and areas are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 18 28

   * - Macro
     - Outline
     - Area
     - Sum of its leaves
     - Verdict of its configuration
   * - crosh_th
     - 102.9 by 295.3 um
     - 30,393 um2
     - 19,238 um2
     - SIGNOFF PASS
   * - crosh_iq
     - 141.7 by 396.4 um
     - 56,155 um2
     - 34,474 um2
     - SIGNOFF PASS

In crosh_th the core sits at the bottom of the channel, the two switches are
mirrored about its axis above the hold array, and the clock generator sits
over the switches. trk and hld come down the axis and reach both switches by
the same route. Each hold line leaves its switch on the outer side and runs
under the switch row to the top of the core's hold vertical, about 51 um a
side. The bias block sits under the core at its nbias pin. crosh_iq follows
the floorplan of section 8.1.

The nets that carry the matching were drawn to the budget below. Each figure
is the capacitance that the macro's wiring adds to the net, taken from the
extracted netlist that is signed off less what the leaves hold on the same
nets by themselves (layout/wiring.py, run by ``make extracted``, on the tree of
commit 38d4449, with crosh_iq's supply straps off metal 5).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Budget
     - crosh_th
     - crosh_iq, I and Q alike
   * - Wiring of holdp, holdn
     - under 10 fF each
     - 3.51, 4.34 fF
     - 6.39, 6.37 fF
   * - p less n wiring of a channel
     - within 1 fF
     - 0.83 fF
     - 0.02 fF
   * - Coupling of a hold node from trk, hld or clk
     - under 0.05 fF each
     - 0 fF
     - 0 fF
   * - Coupling of a hold node from an output, added by the macro
     - under 0.05 fF each
     - 0 fF
     - 0 fF
   * - Wiring of nbias
     - –
     - 1.74 fF
     - 11.39 fF
   * - Coupling of nbias from a clock or an output
     - none
     - 0 fF
     - 0 fF
   * - Clock trunk to each channel's far switch, trk and hld
     - I and Q within 2 %
     - –
     - 135.19 and 134.59 um each, 0 % apart

Magic gives no coupling capacitor between a hold node and any clock net in
either macro. The core itself couples each hold node to the outputs (2.28 fF
from voutn to holdp and 1.63 fF from voutp to holdn), which the macros leave
unchanged.

7.2 Macro pins
--------------

The pins of crosh_th are given below. Each position is the pin's centre along
its edge, from the macro's lower-left corner. Signal pins are 1 um wide and
reach 8 um into the macro, under the rings.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 18 30

   * - Pin
     - Direction
     - Layer
     - Edge
     - Position
     - Note
   * - vinp
     - input
     - met3
     - left
     - 273.32 um
     - analog
   * - vinn
     - input
     - met3
     - right
     - 273.32 um
     - analog
   * - voutp
     - output
     - met3
     - left
     - 147.91 um
     - analog
   * - voutn
     - output
     - met3
     - right
     - 147.91 um
     - analog
   * - clk
     - input
     - met3
     - top
     - 90.03 um
     - clock
   * - pd
     - input
     - met3
     - right
     - 74.88 um
     - signal
   * - sleep
     - input
     - met3
     - right
     - 76.68 um
     - signal
   * - ibias
     - input
     - met3
     - left
     - 74.88 um
     - analog, 1 uA into the pin
   * - vdd
     - supply
     - met4
     - every edge
     - ring 4 to 7 um in
     - every side of the vdd ring, 3 um wide
   * - vss
     - supply
     - met4
     - every edge
     - ring 0 to 3 um in
     - every side of the vss ring, 3 um wide

The pins of crosh_iq are given below, in the same form. Signal pins reach
7.5 um into the macro.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 18 30

   * - Pin
     - Direction
     - Layer
     - Edge
     - Position
     - Note
   * - vinp_i
     - input
     - met3
     - left
     - 334.89 um
     - analog
   * - vinn_i
     - input
     - met3
     - left
     - 300.37 um
     - analog
   * - vinp_q
     - input
     - met3
     - left
     - 61.53 um
     - analog
   * - vinn_q
     - input
     - met3
     - left
     - 96.05 um
     - analog
   * - voutp_i
     - output
     - met3
     - right
     - 312.23 um
     - analog
   * - voutn_i
     - output
     - met3
     - right
     - 314.82 um
     - analog
   * - voutp_q
     - output
     - met3
     - right
     - 84.20 um
     - analog
   * - voutn_q
     - output
     - met3
     - right
     - 81.60 um
     - analog
   * - clk
     - input
     - met3
     - left
     - 203.24 um
     - clock
   * - pd
     - input
     - met3
     - right
     - 228.12 um
     - signal
   * - sleep
     - input
     - met3
     - right
     - 198.21 um
     - signal, on the axis, both channels
   * - ibias
     - input
     - met3
     - right
     - 225.12 um
     - analog, 1 uA into the pin
   * - vdd
     - supply
     - met4
     - every edge
     - ring 4 to 7 um in
     - every side of the vdd ring, 3 um wide
   * - vss
     - supply
     - met4
     - every edge
     - ring 0 to 3 um in
     - every side of the vss ring, 3 um wide

7.3 Views
---------

An integrator places a macro from the views below. The GDS and the LEF are
built from the sources by make and are not committed.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - View
     - Files
     - Made by
   * - GDS
     - build/gds/crosh_th.gds, crosh_iq.gds, with the leaves' cells inside
     - ``make layout``, the macro's script in layout/
   * - LEF abstract
     - build/lef/crosh_th.lef, crosh_iq.lef
     - ``make views``, Magic through layout/views.tcl
   * - Verilog stub
     - verilog/crosh_th.v, crosh_iq.v
     - written by hand
   * - xschem symbol
     - xschem/crosh_th.sym, crosh_iq.sym
     - written by hand
   * - SPICE
     - spice/crosh_th.spice, crosh_iq.spice and the four leaves
     - written by hand

The LEF is CLASS BLOCK, with the pins of section 7.2 in the schematic's port
order with their direction and use. Every side of both metal 4 rings is a pin
(section 7.4). Metal 1 to metal 3 are obstructed over each layer's extent,
metal 4 over the inside of the inner ring, and metal 5 over the hold
keep-outs alone. Each macro's configuration names its LEF, which the
sign-off's lef check reads for its size, its pins on their own nets' metal and
every shape under a pin or an obstruction. The Verilog stubs hold the ports in
the same order, with vdd and vss under USE_POWER_PINS, and no behaviour.

The xschem symbols list the pins in the subcircuit's port order, inputs on
the left, outputs on the right, vdd on top and vss below. Their format line is
``@name @pinlist @symname``, so an instance netlists as a call of the
subcircuit by name. Each symbol carries a spice_sym_def comment in place of a
definition, because xschem would otherwise write an empty .subckt of the same
name (the xschem empty-subcircuit failure note). The deck must therefore
include the macro's netlist and its four leaves from spice/, and the kit's
models with ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt``.
xschem finds its own devices and the symbols through XSCHEM_LIBRARY_PATH,
which must hold xschem's devices library and the xschem/ folder.
xschem/crosh_th_tb.sch places crosh_th with a +0.1 V differential input at
0.9 V common mode, 1 uA into ibias, the 1 MHz clock through 100 ohm and
150 fF on each output. tests/test_xschem.py netlists it with xschem in batch
mode, compares the instance's nets with the .subckt port list name by name,
and runs the netlist in ngspice at tt with crosh_th and its leaves from their
schematics. On the tree of commit d9de188 the held output read 88.0 mV 400 ns
after the first hold edge (gain 0.880, held within 0.05 of 0.88), and copies
of the symbol with vinp and vinn swapped, or with pd and sleep swapped, fail
the port check.

.. figure:: crosh_th_layout.png

   Drawn crosh_th with each leaf outlined and the metal 5 keep-outs hatched
   (doc/crosh_th_layout.png).

.. figure:: crosh_iq_layout.png

   Drawn crosh_iq with each leaf outlined and the metal 5 keep-outs hatched
   (doc/crosh_iq_layout.png).

7.4 Integration
---------------

Either macro is placed as a hard block by the kit's stock OpenROAD flow for
sky130hd. The platform's power grid (pdn.tcl) draws metal 4 straps upright at
a 27.14 um pitch and metal 5 straps across at a 27.2 um pitch, and joins each
placed block through a macro grid that drops via4 from the metal 5 straps onto
the block's metal 4 supply pins. Every side of each macro's two metal 4 rings
is a pin (section 7.2), so every metal 5 strap that crosses the macro lands on
the vss and vdd rings at both edges.

pdn.tcl joins supply pins to its VDD and VSS nets by name only (^VDD$, VPWR,
VGND and the like), and no pattern matches vdd or vss. The integrator must
therefore add the two global connections below before sourcing it, or the
macro joins no net and pdngen finds nothing to connect.

::

   add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^vdd$} -power
   add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^vss$} -ground

Metal 5 is drawn inside a macro only over the hold capacitors, where the core
carries its hold lines. The abstract obstructs metal 5 only over keep-outs
that cover each core's hold capacitors and metal 5 hold lines, each core's
metal 4 hold verticals down to the pair's gates, and the macro's own hold
routes from each switch to its core, each 1.6 um wider than what it covers
(hatched in the layout plots). A chip strap is cut at a keep-out, so no supply
strap crosses a hold line or a top plate, and the straps still cross the rest
of the macro. The keep-outs cover 5,079 um2 of crosh_th and 10,261 um2 of
crosh_iq. Metal 1 to metal 3 are obstructed over each layer's extent, and
metal 4 over the whole inside of the inner ring. Signal pins are on metal 3 at
the outline.

``make integrate`` runs layout/integrate.tcl in OpenROAD on each macro in
turn, at R0 and mirrored about the y axis (MY). The script reads the
platform's technology and cell LEF and the macro's LEF, places the macro in
the middle of a die 60 um larger on every side (rounded up to 10 um) with a
die pin for each signal, adds the two connections above, sources the
platform's pdn.tcl unmodified, and runs pdngen and check_power_grid on VDD and
VSS. It then counts the macro's supply pins on their nets and the via4 cuts
that land on each pin's metal 4, routes every signal pin to its die pin with
the stock global and detailed router, and exits 1 on a failed step or on any
figure out of place. A copy of the script without the two connections prints
0 of 2 supply pins joined and fails (tests/test_integrate.py). The figures of
``make integrate`` on the tree of commit 38d4449, read from the LEF abstracts
of the drawn macros, are given below, and are the same at R0 and MY.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - crosh_th
     - crosh_iq
   * - Die
     - 230 by 420 um
     - 270 by 520 um
   * - Supply pins joined
     - 2 of 2
     - 2 of 2
   * - Power-grid errors (pdngen and check_power_grid)
     - 0
     - 0
   * - via4 cuts on vdd and on vss
     - 20 and 22
     - 28 and 28
   * - Signal nets routed
     - 8 of 8
     - 12 of 12
   * - Detailed router violations
     - 0
     - 0

The rings and straps were redrawn for this placement. In the clean-clone CI
run of commit 2a43d2f, crosh_th's and crosh_iq's own configurations ended
SIGNOFF PASS (DRC, LVS, the lef check and their rows), and
signoff/crosh.toml met 32 of its 33 rows, every one but the gate lead, and
caught all five of its faults. Run alone on the same tree, ``make integrate``
took 4.6 s and the xschem and integration tests 9.7 s, against 1,185 s for
the whole of make check in that run.

8. I/Q pair
===========

crosh_iq holds the I and the Q channel of the receiver's two baseband ADCs.
It contains one crosh_clkgen, one crosh_bias, four crosh_bootsw and two
crosh_core. The one clock generator drives all four switches, so both channels
sample at the same instant, and the one bias block sets the 56 tail units of
both cores from a single 1 uA bench current. Both channels share pd and
sleep. crosh_th
stays the single channel, and every row of section 4 is held on it.

8.1 Floorplan
-------------

The pair is drawn by layout/crosh_iq.py as the floorplan below, in um from the
macro's left edge and its axis. The Q channel is the I channel mirrored about
the axis. The clock generator and the bias block sit on the axis, each core's
nbias pin faces them, and each channel's two switches stack beside its core,
the n switch nearer the axis. The outline is 141.7 by 396.4 um.

::

           x  0  12      48  51                   134  141.7
   y +198.2  +----------------------------------------------+
     +169.8  |   +--------+   +---------------------+       |
             |   | sw_p I |   |                     |       |
     +137.3  |   +--------+   |    crosh_core I     |---> voutp_i, voutn_i
     +135.3  |   +--------+   |                     |       |
             |   | sw_n I |   |                     |       |
     +102.8  |   +--------+   |                     |       |
      +33.9  |                +------ nbias --------+       |
             |   +--------+     +-----------------+         |
          0  |   | clkgen |     |    crosh_bias   | <-- ibias, pd, sleep
             |   +--------+     +-----------------+         |
      -33.9  |                +------ nbias --------+       |
     -102.8  |   +--------+   |                     |       |
             |   | sw_n Q |   |                     |       |
     -135.3  |   +--------+   |    crosh_core Q     |---> voutp_q, voutn_q
     -137.3  |   +--------+   |                     |       |
             |   | sw_p Q |   |                     |       |
     -169.8  |   +--------+   +---------------------+       |
     -198.2  +----------------------------------------------+
             ^ trk at x = 8.6, hld at x = 9.8

trk and hld leave the clock generator on its left, meet a junction of plain
metal 2 across the axis (y from -6.5 to +6.5), and run up and down a trunk
beside the switches. Each trunk segment is the kit's metal 2 resistor at
0.14 um, sky130_fd_pr__res_generic_m2 in the netlist, at the drawn length
below. The layout script stops if a drawn length differs from the netlist's.
Each switch's tap leaves the trunk on metal 2 (hld) or over the hld trunk on
metal 3 (trk). The capacitance that Magic leaves on each resistor body is
moved onto the two ends of its resistor in the netlist that is signed off
(section 7.1).

sleep enters on metal 3 along the axis from the right edge, and a metal 4 line
at x = 89.0 crosses the bias block (which has no metal 4) to both cores' sleep
pins, 1.5 um clear of the nbias shield. It couples to no hold, clock or output
net.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Segment
     - trk
     - hld
     - Capacitance after the move
   * - Junction to the n switch, each channel
     - 101.27 um
     - 100.67 um
     - trk_ni 10.8 fF, hld_ni 10.0 fF
   * - n switch to p switch, each channel
     - 33.92 um
     - 33.92 um
     - trk_pi 5.8 fF, hld_pi 5.6 fF

The hold lines run on metal 3 from each switch's output, past a jog beside
the switch, across the core's load band to the core's hold verticals, with no
shield under them (the pair's hold-line failure note). One nbias line on
metal 4 runs from core to core over the bias block, between two vss lines.
Both rings are on metal 4, and every side of each is a pin. Each leaf's vdd
strap runs on metal 4 onto the inner vdd ring, and its vss strap on metal 3
under that ring and up onto the outer vss ring. Each core's vdd leaves on
metal 2 to a riser 0.6 um left of the core and lands on the vdd ring's far
side, because on metal 4 it would cross the core's hold lines (the pair's
supply-strap failure note).

8.2 Pins
--------

The ports of crosh_iq are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Pin
     - Direction
     - Function
   * - vinp_i, vinn_i, vinp_q, vinn_q
     - input
     - As vinp and vinn of crosh_th, one pair a channel
   * - voutp_i, voutn_i, voutp_q, voutn_q
     - output
     - As voutp and voutn of crosh_th, 150 fF ADC load each
   * - clk, pd, sleep, ibias
     - input
     - As crosh_th, one of each for the pair
   * - vdd, vss
     - supply
     - As crosh_th

8.3 Pair rows
-------------

The pair's rows of signoff/crosh.toml are given below. Every figure is from
ngspice on the drawn crosh_iq macro, extracted flat, in the sign-off run of
commit 8723f8c (section 4). Min and max are taken over the corners where the
row is held, and typ is the figure at tt.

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
   * - SFDR of the worse channel (iq_sfdr)
     - Both channels 0.4 Vpp differential at 492.2 kHz (63/128 MHz), I 90
       degrees ahead of Q, 128 held samples a channel, four corners
     - ≥ 48 dB
     - 66.2 dB
     - 72.6 dB
     - 99.4 dB
     - ff
     - crosh_iq macro extracted
     - sign-off run of commit 8723f8c
   * - I/Q hold-edge skew (iq_skew)
     - Mean of the p and n switch taps of Q less that of I, trk falling
       through vdd/2, magnitude, four corners
     - ≤ 10 ps
     - 1.9e-5 ps
     - 3.6e-5 ps
     - 6.7e-5 ps
     - ss_hot
     - crosh_iq macro extracted
     - sign-off run of commit 8723f8c
   * - Non-overlap gap at the far switches (iq_clock_gap)
     - Smaller gap at the p switch of each channel, four switches and the
       routes as load
     - ≥ 0.5 ns
     - 1.011 ns
     - 1.479 ns
     - 2.303 ns
     - ff
     - crosh_iq macro extracted
     - sign-off run of commit 8723f8c
   * - Larger gap at the far switches (iq_clock_gap_ceiling)
     - Larger gap, same load
     - ≤ 3 ns
     - 1.024 ns
     - 1.490 ns
     - 2.313 ns
     - ss_cold
     - crosh_iq macro extracted
     - sign-off run of commit 8723f8c
   * - Power of the pair (iq_power)
     - 1 MS/s, both channels at full scale near Nyquist, vdd and the ibias
       pin, tt only
     - ≤ 120 uW
     - 103.1 uW
     - 103.1 uW
     - 103.1 uW
     - tt
     - crosh_iq macro extracted
     - sign-off run of commit 8723f8c
   * - Wake-up error of the pair (iq_wake)
     - Fourth held sample after pd falls against the tenth, worse channel,
       nbias on both cores' 56 tail units, four corners
     - ≤ 1 mV
     - 1.3e-5 mV
     - 4.0e-5 mV
     - 1.4e-3 mV
     - ss_cold
     - crosh_iq macro extracted
     - sign-off run of commit 8723f8c
   * - I/Q gain mismatch (iq_gain_mismatch)
     - Q gain over I gain less one, each from held DC levels of +0.1 V and
       -0.1 V differential, sigma of 30 fixed-seed mismatch samples, tt only
     - ≤ 0.3 %
     - 0.176 %
     - 0.176 %
     - 0.176 %
     - tt
     - crosh_iq macro extracted
     - sign-off run of commit 8723f8c
   * - Crosstalk (iq_crosstalk)
     - Idle Q channel (inputs at 0.9 V) at the tone of a full-scale I channel
       at 437.5 kHz (7/16 MHz), 16 held samples, every one of 30 mismatch
       samples, tt only
     - ≤ -70 dBc
     - -150.8 dBc
     - –
     - -114.3 dBc
     - tt
     - crosh_iq macro extracted
     - sign-off run of commit 8723f8c

Every row of the pair is met. The two channels read SFDR within 0.07 dB of
each other at every corner, and within 1.2 dB of crosh_th's sine bench
(section 4.1). The pair's sine bench runs at reltol 1e-5 rather than 1e-6,
because the pair takes twice the devices. At tt it read 72.615 dB at 1e-5
against 72.618 dB at 1e-6, in 235 s against 340 s, in the CI run of commit
7c0ad67. On the flat macro it took 209 s at tt when run alone
(``signoff sim signoff/crosh.toml iq_sine --corner tt`` on the first drawn
pair, commit e75069d, before its trunk capacitance was moved). The skew reads a few 1e-5 ps, because the drawn routes of the two
channels mirror each other and Magic gives them capacitances that differ by
under 1 aF.

The planted layout fault iq_q_far_clock folds each of the Q channel's trunk
segments from the junction to its n switch into five legs, four times as long
(405.07 um of trk and 402.67 um of hld), with the netlist's lengths to match,
so LVS still passes. In the faults check of the run above it moved the skew to
10.28, 18.34, 11.80 and 5.51 ps at tt, ss_hot, ss_cold and ff, so the iq_skew
row fails at three corners of four and the pair's own row iq_top_skew at tt
and ss_hot.

8.4 Mismatch and image rejection
--------------------------------

Without mismatch the two channels differ only in their clock routes, so the
gain mismatch and the crosstalk are taken from the mismatch bench iq_match at
tt, where signoff draws 30 fixed-seed samples of the tails, the pair, the
switches and the resistors of both channels. Each sample also measures its own
I-to-Q skew, and its image level follows from its own gain ratio g and its own
phase error phi (2 pi f times the skew at the pair's 492.2 kHz tone) through
the image rejection ratio

IRR = 10 log10[(1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)],

which crosh/iq.py computes (g = 1 with phi = 0 is refused, because the image
is then zero). The spread over the 30 samples in the CI run of commit
7c0ad67, before the pair was drawn, is given below. On the drawn macro the
sign-off run of commit 8723f8c read a gain mismatch sigma of 0.176 % and a
worst crosstalk of -114.3 dBc, and the run of commit 6f974c9, with the sleep
devices, 0.188 % and -109.9 dBc.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Least
     - Greatest
     - Mean
     - Sigma
   * - Gain of I
     - 0.8783
     - 0.8823
     - 0.8803
     - 0.0012
   * - Gain mismatch
     - -0.379 %
     - +0.569 %
     - +0.061 %
     - 0.169 %
   * - Crosstalk
     - -142.2 dBc
     - -117.1 dBc
     - -128.3 dBc
     - 5.8 dB
   * - Hold-edge skew, Q less I
     - -15.4 ps
     - +11.6 ps
     - +0.5 ps
     - 5.9 ps
   * - Image level
     - -104.9 dBc
     - -50.9 dBc
     - -68.5 dBc
     - 12.1 dB

At three sigma of the gain mismatch (g = 1.00508) and the largest skew of the
skew row (0.315 ps at ss_hot), the IRR was 51.9 dB in that run, so the image
sits near -52 dBc. On the drawn macro (g = 1.00527, skew 6.7e-5 ps) it is
51.6 dB, and 51.0 dB in the run of commit 6f974c9 with the sleep devices
(g = 1.00565). The gain mismatch sets it: with g = 1 the same skew alone gives
126 dB, and three sigma of the mismatch run's skew (17.7 ps) gives 91 dB. The
gain follows the R_S and R_L strip matching, which is why R_S is eight
1.41 um strips (292 um2), whose own mismatch is about 0.12 % a channel.

Under mismatch the skew passes 10 ps in some samples, because the switches'
own device mismatch moves each hold edge. The skew row holds the nominal
run, where only the routes differ. The image of that skew is near -91 dBc at
three sigma, well under the gain mismatch's.

8.5 Power and wake-up
---------------------

The figures of this section are from the CI run of commit 7c0ad67, before the
pair was drawn. On the drawn macro the sign-off run of commit 8723f8c read
103.1 uW at tt and a fourth-sample error of at most 1.4e-3 mV (ss_cold).
The pair draws 56.38 uA from vdd and 1 uA into ibias at tt, 103.3 uW in all.
Both channels wake together when pd falls. With nbias on 56 tail units the
first held sample is off by 21 to 36 mV and the second by at most 0.46 mV, so
the pair is within 1 mV from the second held sample on, at every corner. Its
figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff
   * - ibias margin with pd high
     - 785.3 mV
     - 778.2 mV
     - 857.8 mV
     - 801.7 mV
   * - Supply current with pd high
     - 0.021 uA
     - 0.015 uA
     - 0.0025 uA
     - 0.042 uA
   * - Error of the first held sample, worse channel
     - 22.5 mV
     - 24.3 mV
     - 36.0 mV
     - 21.4 mV
   * - Error of the second held sample, worse channel
     - 0.14 mV
     - 0.33 mV
     - 0.46 mV
     - 0.050 mV
   * - Error of the fourth held sample (limit ≤ 1 mV)
     - 8.7e-6 mV
     - 1.4e-4 mV
     - 1.4e-3 mV
     - 2.0e-5 mV
   * - Held samples until within 1 mV
     - 2
     - 2
     - 2
     - 2

8.6 Against two single channels
-------------------------------

Pairing saves the second bias block and clock generator. What it saves and
costs against two crosh_th, each figure from the CI run of commit 7c0ad67, is
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - crosh_iq
     - Two crosh_th
   * - Power at tt
     - 103.3 uW
     - 105.3 uW
   * - Bench currents into ibias
     - 1 uA
     - 2 uA
   * - Leaf cell area
     - 34,476 um2
     - 36,140 um2
   * - Macro area
     - 56,155 um2
     - 60,786 um2
   * - Sampling instants
     - One clock, 0.32 ps apart at most (nominal)
     - Two clock generators, set by their own mismatch and the clock's routing
   * - Non-overlap gap, least and greatest
     - 1.044 and 2.393 ns
     - 0.938 and 2.172 ns
   * - First held sample after wake-up
     - 21 to 36 mV
     - 0.13 to 1.90 mV
   * - Coupling between channels
     - nbias, vdd, vss and the clock, -117 dBc at worst
     - vdd and vss only

The pair saves 2.0 uW at tt: the second bias diode's 1 uA (1.8 uW) and part
of the second clock generator's 0.55 uW, because the one clock generator now
drives four switches and longer routes. The cost is a slower wake-up, because
the one diode charges twice the tail gates, and longer clock routes, which
widen the non-overlap gaps at the far switches by up to 0.22 ns. The leaf
cell area is the sum of the cells' own areas (two cores, four switches, one
bias block and one clock generator). The macro areas are the drawn
outlines of section 7.1, two crosh_th taking 30,393 um2 each. The other
figures of this table are from the CI run of commit 7c0ad67, before the
macros were drawn.

9. Sleep
========

Below 1 MS/s the ADC reads the held value for only a short window in each
sample period, so the buffer's tails need not run between reads. sleep high
opens a foot switch under each R_T, and the tails and the pair carry no
current while the bias block and the clock generator stay up. Both outputs
then rise to vdd through R_L. When sleep falls, the output common mode returns
in a few ns and the differential output settles toward the held value with the
buffer's own time constant (R_L times 2 C_BW plus the load, about 90 ns at tt
and 127 ns at ss_hot). The hold edge and the read 400 ns later then proceed as
at 1 MS/s. Power follows the duty cycle of the awake window. crosh_iq has one
sleep pin for both channels.

9.1 Circuit
-----------

A plain foot switch would hand the tails' gate charge back to nbias at each
sleep and take it again at each wake, about 0.2 pC a core. nbias is refilled
only by the 1 uA reference, so the held output of the pair would still be
millivolts off at the read. Each core therefore takes its 28 tail gates (net
ng) off nbias while asleep. The devices added to crosh_core are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Device
     - Size
     - Purpose
   * - xmf_p, xmf_n
     - nfet_01v8, W 20 um, L 0.15 um
     - Foot switch under each R_T. R_on is near 32 ohm at ss_cold, under 1 %
       of R_T, so the tail headroom and the mirror ratio move by under 1 %.
   * - xmi
     - nfet_01v8_lvt, W 1 um, L 0.15 um
     - Gate isolation between nbias and ng, 28 kohm at ss_cold with nbias at
       0.8 V
   * - xd1, xd2
     - inverters, L 1 um
     - sleep_d, a delayed copy of sleep
   * - xfa, xfb
     - NAND, W 1 um
     - foot = not (sleep and sleep_d), to the two foot switches
   * - xia, xib
     - NOR
     - iso = not (sleep or sleep_d), to xmi

foot opens late and closes early, and iso opens early and closes late, so ng
is always isolated before the feet open and reconnected after they close. ng
keeps its charge while asleep and returns to its own voltage when the sources
come down, so the wake takes no charge from nbias. Every gate is static, and
the sequencer draws current only at the sleep edges.

9.2 Timing
----------

The timing that the ADC must keep is given below. T_wake was chosen on the
pair at its worst corner. On the schematics at ss_hot the pair's wake error
was 1.40 mV at 200 ns, 0.61 mV at 300 ns and 0.049 mV at 600 ns (the bench
below with T_wake changed, run once each), so T_wake is 600 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - T_wake, sleep falling to the hold edge
     - at least 600 ns
     - sleep falls in track
   * - Hold edge to sleep rising
     - at least 400 ns
     - after the ADC's read; the benches use 500 ns
   * - Awake window at 250 kS/s
     - 1.1 us of 4 us
     - T_wake + 400 ns + 100 ns for the read
   * - sleep from power-up, while pd is high and until the bias has settled
     - low
     - the wake benches give six awake cycles before sleep first rises

ng is taken off nbias while sleep is high. If sleep is high through power-up
or while pd is high, ng keeps the voltage near 0 V that it had then, so the
tail gates keep no bias. At the next wake they take their charge from nbias,
which only the 1 uA reference refills, and the first sample after the wake
can miss the wake rows' 1 mV (design review QR-1).

A sleep edge in hold before the read spoils that sample, because the outputs
move toward vdd at once (149 to 166 mV off in the sleep wake bench, whose
sleep rises 100 ns after a hold edge). The next track phase re-acquires, so
the next sample is clean, as the row sleep_misplaced_next shows. sleep falling
in hold, at least T_wake ahead of the next hold edge, is normal use. pd keeps
its meaning and its rows (section 6), which are run with sleep low.

9.3 Rows
--------

Each sleep wake bench simulates the top twice in one deck, one copy always
awake, with 0.4 V differential at the input and the clock at 1 MS/s. After six
awake cycles sleep rises in hold, and 3 us later it falls T_wake before a hold
edge. The row compares the two copies 400 ns after that edge. The sleep sine,
power and current benches run the clock at 250 kHz with sleep high from
500 ns after each hold edge to T_wake before the next one (the current bench
keeps it high). The figures are from ``signoff run signoff/crosh.toml`` on the
tree of commit 6f974c9, every bench on the drawn macros extracted. The typical
value is the one at tt.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 12 12 14

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Worst corner
   * - sleep_wake_error, crosh_th
     - ≤ 1 mV
     - 0.0004 mV
     - 0.0081 mV
     - 0.077 mV
     - ss_hot
   * - sleep_misplaced_next, crosh_th
     - ≤ 1 mV
     - 0.0004 mV
     - 0.0074 mV
     - 0.065 mV
     - ss_hot
   * - iq_sleep_wake_error, worse channel
     - ≤ 1 mV
     - 0.0007 mV
     - 0.0086 mV
     - 0.079 mV
     - ss_hot
   * - sleep_sfdr, 32 points at 250 kS/s
     - ≥ 48 dB
     - –
     - 72.35 dB
     - –
     - tt only
   * - sleep_power at 250 kS/s
     - ≤ 25 uW
     - –
     - 15.86 uW
     - –
     - tt only
   * - sleep_current, clock at 250 kHz
     - ≤ 3 uA
     - –
     - 1.168 uA
     - –
     - tt only
   * - sleep_model_error at 250 kS/s
     - ≤ 5 %
     - –
     - 1.25 %
     - –
     - tt only

The wake figures at each corner are given below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff
   * - crosh_th, wake error
     - 0.0081 mV
     - 0.077 mV
     - 0.048 mV
     - 0.0004 mV
   * - crosh_th, sample after a misplaced edge
     - 0.0074 mV
     - 0.065 mV
     - 0.042 mV
     - 0.0004 mV
   * - crosh_th, sample with the misplaced edge
     - 159.6 mV
     - 149.0 mV
     - 156.2 mV
     - 166.2 mV
   * - crosh_iq, wake error, I and Q
     - 0.0086, 0.0086 mV
     - 0.079, 0.079 mV
     - 0.046, 0.046 mV
     - 0.0006, 0.0007 mV

The sleep current is 1 uA into ibias and 0.168 uA from vdd, which the power
model takes as the clock generator's and the switches' switching at 250 kHz. With sleep lengthened to 15 us,
the sleep of a 62.5 kS/s sample period, crosh_th's wake error read 0.078 mV
at ss_hot (a copy of the bench run once on the tree of commit 12f3bb2), so ng
does not leak measurably over a sleep that long.

The 128-point sleep sine at 250 kS/s simulates 524 us and runs outside CI
(``make sleep-sine128``, crossings/sleep_sine128.toml). On the tree of commit
6f974c9 it read an SFDR of 72.35 dB at tt, with the third harmonic largest,
and took 555 s. The planted fault iso_gate_on_vdd ties xmi's gate to vdd in
the schematic and the layout, so the tail gates stay on nbias through the
sleep. It is caught by iq_sleep_wake_error at 1.24, 2.80 and 2.31 mV at tt,
ss_hot and ss_cold, with 0.49 mV at ff, in the same run.

9.4 Power against sample rate
-----------------------------

crosh/power.py gives the supply power at a sample rate f as

  P(f) = vdd (I_ref + I_sb f / f_sb + I_buf min(1, (T_wake + 500 ns) f)),

where I_ref is the 1 uA into ibias, I_sb the supply current asleep from the
sleep current bench with the clock at f_sb = 250 kHz, and I_buf the supply
current of the power bench at 1 MS/s less the clock's share I_sb (1 MHz /
f_sb). The clock's share is taken to scale with the rate, and the buffer's
current with the awake window. The same terms for the pair come from the pair
power bench and a pair sleep current deck (benches/iq_sleep_current.spice,
run by the model only). The model's bench (sleep_model) runs these decks and
the sleep power bench at tt and prints the model's error at 250 kS/s, which
the row sleep_model_error holds within 5 %. Its inputs and results in the
run of commit 6f974c9 are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Input
     - crosh_th
     - crosh_iq
   * - Supply current awake at 1 MS/s
     - 28.06 uA
     - 56.02 uA
   * - Supply current asleep, clock at 250 kHz
     - 0.168 uA
     - 0.312 uA
   * - Current into ibias
     - 1 uA
     - 1 uA

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Sample rate
     - Duty
     - crosh_th
     - crosh_iq
     - crosh_iq always awake
   * - 1 MS/s
     - 1
     - 52.31 uW
     - 102.63 uW
     - 102.63 uW
   * - 500 kS/s
     - 0.55
     - 29.52 uW
     - 57.15 uW
     - 101.51 uW
   * - 250 kS/s
     - 0.275
     - 15.66 uW
     - 29.47 uW
     - 100.95 uW
   * - 125 kS/s
     - 0.1375
     - 8.73 uW
     - 15.64 uW
     - 100.67 uW
   * - 62.5 kS/s
     - 0.069
     - 5.26 uW
     - 8.72 uW
     - 100.53 uW

The sleep power bench read 15.86 uW at 250 kS/s against the model's
15.66 uW. The model leaves out the charge drawn at each sleep, when the
outputs and the tails' sources rise (about 0.5 pC a channel each period).
The power at rates other than 250 kS/s and 1 MS/s is the model's alone.

.. figure:: power_sample_rate.png

   Supply power against sample rate at tt, one channel and the pair, with
   sleep between reads and always awake (doc/power_sample_rate.png, drawn by
   ``python3 -m crosh.power curve`` from the model bench's power.json of the
   run of commit 6f974c9).

10. What was not verified
=========================

The following was not verified, for the reasons given.

* The circuit has no feedback amplifier and no self-biased block, so no
  stability or start-up row applies.
* The noise figure is an estimate from .noise at a fixed operating point plus
  2kT/C of the extracted hold capacitance, because ngspice has no periodic
  noise analysis and its devices are silent in transient.
* Every block and macro is extracted for capacitance only, so wire
  resistance is not simulated, except on the pair's clock trunk, which is
  drawn as the kit's metal 2 resistor.
* No planted layout slip in a macro other than iq_q_far_clock is caught by a
  simulated row. The slips tried on crosh_th moved th_pedestal to at most
  1.24 mV against 2 mV: the hold drop not mirrored, inside its switch 0.6 um
  from the boost capacitor (1.14, 1.03 and 1.27 mV at tt, ss_hot and ff), and
  holdp taken across its switch on metal 5 (1.24 mV at tt, by
  ``signoff sim signoff/crosh_th.toml th_pedestal --corner tt`` on a patched
  copy of the tree of commit 4691f90). One fF of coupling from hld
  moves th_pedestal by about 0.81 mV, and in either macro no hold line comes
  near a clock line. Neither slip is kept as a fault, because neither is
  caught.
* The switch's p-well junction is the kit's typical depletion capacitance at
  1 V reverse bias at every corner, because an extracted netlist holds numbers
  only and the kit's pw2dn subcircuit stops every transient of the switch.
  The deep n-well's junction to the substrate is Magic's area capacitance.
* The gate-lead row is unmet at every corner and crossing, after three
  designs.
* The error model's transfers are static. The switch's tracking during the
  track phase (its on-resistance against the source) and any charge injection
  that depends on the input's slope are not in the model. At ss_hot the
  model and the transistors read 99.8 and 98.9 dB, because the
  third-order terms cancel there.
* The model draws the buffer's sampled noise white, from the integral of its
  .noise density, so the flicker share (2.1 % of the noise power at tt in the
  noise bench) is not correlated from sample to sample.
* Mismatch is simulated only by the offset bench and the pair's iq_match
  bench, at tt. The drawn blocks' own sign-offs simulate no mismatch.
* The switch's on-resistance and pedestal were not rerun on the pair, where
  each switch's trk and hld come through up to 144 um of metal 2 (about
  150 ohm with high resistors). The pair's gap rows repeat the clock
  generator's rows at the far switches.
* The pair's skew row holds the nominal run. Under mismatch the skew reached
  15.4 ps in one of 30 samples (section 8.4).
* The crossings were run outside CI on the tree of commit 8723f8c, and the
  300-sample offset run on the tree of commit 7c0ad67, before the macros were
  drawn. The sine, droop, offset and power benches were not run at the
  crossings.
* The offset row reads 1.93 mV on the drawn macro against 2.33 mV before it,
  because the flat extraction numbers the devices anew, so the fixed seeds
  fall on other devices.
* Antenna and density rules were not run on the drawn blocks.
* ``make integrate`` places each macro alone in its own die with no standard
  cells and no other block, and checks that the stock grid reaches both
  rings. The grid's IR drop, a chip strap's coupling to the macro and the
  macro under a chip's own routing were not simulated or extracted.
* The xschem testbench was run at tt only, and crosh_iq's symbol was
  netlisted but not simulated.
* The sleep benches were not run at the crossings, and the sleep sine, power
  and current benches run at tt only. The power at sample rates other than
  1 MS/s and 250 kS/s is the model's alone.
* pd and sleep high together were simulated once, at tt, by a copy of the
  power-down bench with sleep held high (tree of commit 7339046): the supply
  current with pd high read 0.020 uA and the ibias margin 785.3 mV, as with
  sleep low. sleep high at power-up or while pd is high spoils the first
  sample after the next wake (section 9.2), and no row holds that case.
* The sleep benches sleep for 3 us (2.9 us in the 250 kS/s benches). A 15 us
  sleep was run once at ss_hot on crosh_th (section 9.3), and not on the
  pair.
* The clock generator's own row loads it with the switch's schematic, not its
  extraction, because its configuration lists that block alone. The
  whole-circuit clock bench loads it with the extracted switches.
