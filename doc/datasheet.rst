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
has no feedback amplifier. The cell draws 52.2 uW at tt (section 4).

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
     - Bootstrapped nfet_01v8 switch (W 5 um) with a 227 fF boost capacitor.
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

The transistor figures of this section were simulated in ngspice by the
sign-off run of commit 3ae7bbf, which ran ``signoff run signoff/crosh.toml``
and ``signoff run signoff/crosh_core.toml``. The model rows come from the model
bench, which that commit did not yet have, run at tt and ff on commit 5fffaae
(section 4.4). The circuit is the same in both commits. In each run crosh_core is simulated
as extracted from its layout (capacitance only), and crosh_clkgen, crosh_bootsw
and crosh_bias from their schematics. The sign-off tool labels every figure of
signoff/crosh.toml "on the schematic", although its whole-circuit benches hold
the extracted core. The source column names the netlists in the bench's deck.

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
     - 72.6 dB
     - 96.4 dB
     - ff
     - extracted core, other blocks schematic
     - sign-off run of commit 3ae7bbf
   * - SFDR at the typical corner (sfdr_typical)
     - As sfdr, tt only
     - ≥ 48 dB
     - 72.6 dB
     - 72.6 dB
     - 72.6 dB
     - tt
     - extracted core, other blocks schematic
     - sign-off run of commit 3ae7bbf
   * - Settling error (settling)
     - 0.4 V differential step at the start of track, read 400 ns after the
       hold edge against the cycle two later, four corners
     - ≤ 1 mV
     - 0.0072 mV
     - 0.040 mV
     - 0.345 mV
     - ss_hot
     - extracted core, other blocks schematic
     - sign-off run of commit 3ae7bbf
   * - Input-referred noise (noise)
     - Differential, output .noise from 1 kHz to 100 MHz over the DC gain,
       plus 2kT/C (estimate), four corners
     - ≤ 200 uV
     - 124.9 uV
     - 147.8 uV
     - 152.0 uV
     - ss_hot
     - extracted core, bias schematic
     - sign-off run of commit 3ae7bbf
   * - Hold droop (droop)
     - Differential, over 1 us of hold with the input swung to the opposite
       full scale, ff at 85 C only
     - ≤ 0.5 mV
     - 0.00032 mV
     - –
     - 0.00032 mV
     - ff, 85 C
     - extracted core, other blocks schematic
     - sign-off run of commit 3ae7bbf
   * - Offset (offset)
     - Input-referred, untrimmed, sigma of 30 fixed-seed mismatch samples,
       tt only
     - ≤ 4 mV
     - 2.18 mV
     - 2.18 mV
     - 2.18 mV
     - tt
     - extracted core, other blocks schematic
     - sign-off run of commit 3ae7bbf
   * - Power (power)
     - 1 MS/s, full-scale sine near Nyquist, vdd and the ibias pin, tt only
     - ≤ 60 uW
     - 52.2 uW
     - 52.2 uW
     - 52.2 uW
     - tt
     - extracted core, other blocks schematic
     - sign-off run of commit 3ae7bbf
   * - Model against transistors on SFDR (model_agreement)
     - Magnitude of the model's SFDR less the transistor SFDR of the sine
       bench at the same corner, tt only
     - ≤ 3 dB
     - 0.11 dB
     - 0.11 dB
     - 0.11 dB
     - tt
     - model, and transistors with the extracted core
     - model bench run of commit 5fffaae
   * - SFDR stretch goal (sfdr_stretch)
     - As sfdr, four corners
     - ≥ 56 dB
     - 66.5 dB
     - 72.6 dB
     - 96.4 dB
     - ff
     - extracted core, other blocks schematic
     - sign-off run of commit 3ae7bbf
   * - SNDR of the model with noise (sndr_model, stretch)
     - Error model with kT/C and buffer noise, 4096 points, full scale near
       Nyquist, tt only
     - ≥ 52 dB
     - 59.4 dB
     - 59.4 dB
     - 59.4 dB
     - tt
     - model
     - model bench run of commit 5fffaae

Every row of the specification is met, both stretch goals included. The worst spur is the third harmonic (bin 61) at every corner. At
ss_hot SFDR reads 96.4 dB because the switch's and the buffer's third-order
terms nearly cancel there.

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
     - 0.673 ns
     - 0.957 ns
     - 1.511 ns
     - ff
     - schematic (clock generator and switches)
     - sign-off run of commit 3ae7bbf
   * - Larger non-overlap gap (clock_gap_ceiling)
     - Larger of the two gaps, same load
     - ≤ 3 ns
     - 0.679 ns
     - 0.962 ns
     - 1.515 ns
     - ss_hot
     - schematic (clock generator and switches)
     - sign-off run of commit 3ae7bbf
   * - Switch on-resistance (switch_ron)
     - Input 0.8 V to 1.0 V through 500 ohm, ±25 uA probe in track
     - ≤ 300 ohm
     - 119.4 ohm
     - 176.9 ohm
     - 255.7 ohm
     - ss_hot
     - schematic (clock generator and switches)
     - sign-off run of commit 3ae7bbf
   * - Switch stress margin (switch_stress)
     - vdd + 0.1 V less the largest voltage across any terminal pair of any
       switch device, input up to twice full scale (0.7 V to 1.1 V)
     - ≥ 0 mV
     - 13.8 mV
     - 19.3 mV
     - 22.4 mV
     - ss_cold
     - schematic (clock generator and switches)
     - sign-off run of commit 3ae7bbf
   * - Gate lead at the hold edge (switch_gate_lead)
     - Gate below vin + V_T when the bottom plate has moved 10 mV, 1.1 V input
     - ≥ 0 mV
     - -933.6 mV
     - -884.1 mV
     - -691.1 mV
     - ff (unmet)
     - schematic (clock generator and switches)
     - sign-off run of commit 3ae7bbf
   * - Differential pedestal (switch_pedestal)
     - 1.0 V against 0.8 V through 500 ohm, read 400 ns after the hold edge,
       magnitude
     - ≤ 2 mV
     - 0.387 mV
     - 0.424 mV
     - 0.456 mV
     - ff
     - schematic (clock generator and switches)
     - sign-off run of commit 3ae7bbf
   * - ibias pin margin in power-down (powerdown_ibias)
     - Pin inside vss - 0.1 V and vdd + 0.1 V with pd high and 1 uA into ibias
     - ≥ 0 mV
     - 778.2 mV
     - 785.3 mV
     - 857.8 mV
     - ss_hot
     - extracted core, other blocks schematic
     - sign-off run of commit 3ae7bbf
   * - Wake-up error (powerdown_wake)
     - Fourth held sample after pd falls against the tenth, +0.1 V
       differential input
     - ≤ 1 mV
     - 6.5e-8 mV
     - 6.5e-8 mV
     - 1.3e-5 mV
     - ss_hot
     - extracted core, other blocks schematic
     - sign-off run of commit 3ae7bbf
   * - Core third harmonic (core_hd3)
     - 0.4 Vpp differential at 488.3 kHz on the hold nodes through a balun
       and 500 ohm, 150 fF load
     - ≤ -56 dBc
     - -81.8 dBc
     - -73.0 dBc
     - -67.2 dBc
     - ff
     - extracted core, bias schematic
     - sign-off run of commit 3ae7bbf
   * - Model SFDR (model_sfdr)
     - The error model's own SFDR, 4096 points, full scale near Nyquist, tt
       only
     - ≥ 48 dB
     - 72.5 dB
     - 72.5 dB
     - 72.5 dB
     - tt
     - model
     - model bench run of commit 5fffaae
   * - Area (crosh_core.area_um2)
     - Drawn crosh_core
     - none
     - –
     - 12,901 um2
     - –
     - –
     - layout
     - sign-off run of commit 3ae7bbf

Every project row is met except the gate lead, which is unmet at every corner
and stands as out of reach after three designs. Its records are the three
gate-lead attempts among the design failure notes. The differential pedestal
that the row guards stays under 0.5 mV at every corner. Two planted faults of
signoff/crosh.toml (pd_switch_in_ibias, rs_quarter_length) and one of
signoff/crosh_core.toml (pair_drain_crossed) were caught in the same run. The
model fault bias_diode_wide is described in section 4.4.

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
     - extracted core, bias schematic
   * - Buffer noise, input-referred
     - 113.9 uV
     - 134.5 uV
     - 138.2 uV
     - noise
     - extracted core, bias schematic
   * - 2kT/C noise
     - 51.1 uV
     - 61.3 uV
     - 63.4 uV
     - noise
     - extracted core, bias schematic
   * - Supply current, tt only
     - –
     - 28.0 uA
     - –
     - power
     - extracted core, other blocks schematic
   * - Delay from the clk fall to hld
     - 1.50 ns
     - 2.19 ns
     - 3.40 ns
     - clock
     - schematic (clock generator and switches)
   * - Bend of the switch opening instant over full scale
     - 0 ps
     - 1 ps
     - 2 ps
     - switch
     - schematic (clock generator and switches)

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
keeps the settling residue of the previous sample, and takes SFDR, THD and
SNDR of a 4096-point coherent record at 492 kHz. The same bench runs the sine
bench's deck at that corner. Its figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ff
     - Unit
   * - Model SFDR
     - 72.46
     - 66.38
     - dB
   * - Model THD
     - -72.14
     - -66.30
     - dB
   * - Model SNDR
     - 59.42
     - 59.26
     - dB
   * - Transistor SFDR, sine bench deck
     - 72.57
     - 66.47
     - dB
   * - Difference in magnitude
     - 0.11
     - 0.09
     - dB
   * - Switch gain, held against input
     - 0.9981
     - 0.9979
     -
   * - Switch third harmonic at full scale
     - -119.2
     - -119.4
     - dBc
   * - Buffer gain
     - 0.8834
     - 0.8673
     -
   * - Buffer third harmonic at full scale
     - -72.66
     - -66.44
     - dBc
   * - Common-mode pedestal
     - -1.47
     - -0.65
     - mV
   * - Output time constant
     - 98.0
     - 72.9
     - ns
   * - Hold-node capacitance
     - 2.204
     - 1.965
     - pF
   * - 2kT/C noise
     - 61.3
     - 57.2
     - uV
   * - Buffer noise, input-referred
     - 134.5
     - 126.3
     - uV

The figures come from ``signoff sim signoff/crosh.toml model`` at tt and at ff
on commit 5fffaae, with crosh_core extracted and the other blocks from their
schematics. At both corners the buffer sets the SFDR, and the switch's held
value is linear to better than -119 dBc.

A slip in the bias moves the model and the transistors together, so the
agreement row alone can't catch it. The planted fault bias_diode_wide draws the
bias diode ten times wider than a tail unit, which cuts the tail current to
about a third. With it the model bench at tt read a model SFDR of 43.2 dB
against 43.3 dB on the transistors (0.12 dB apart), so the model_sfdr row
fails while model_agreement still passes. That run was made with the patch
applied to a copy of commit 5ab5810.

4.5 Crossings and 300-sample offset
-----------------------------------

The shortest bench of each block (clock, switch, pedestal, step, noise and
powerdown) was run once outside CI at the sixteen crossings of ss and ff
transistors, high and low passives, 1.62 V and 1.98 V, and -40 C and 85 C, on
the tree of commit a6159b7 with the core extracted from its layout. Every row
but the gate lead was met at every crossing. The tightest figures are given
below. The full record is the CROSH crossings record.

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
     - 0.35 mV
     - ff_high_1v62_hot and ff_high_1v98_hot
   * - Switch on-resistance
     - ≤ 300 ohm
     - 275 ohm
     - ff_low_1v62_hot
   * - Switch stress margin
     - ≥ 0 mV
     - 3.37 mV
     - ss_high_1v98_hot
   * - Differential pedestal
     - ≤ 2 mV
     - 0.54 mV
     - ff_low_1v62_cold
   * - Gate lead (unmet)
     - ≥ 0 mV
     - -1068 mV
     - ff_high_1v98_cold

The offset bench was run outside CI with 300 fixed-seed mismatch samples at tt
(``make offset300``) on the tree of commit a6159b7, with the core extracted
from its layout. It gave a mean of -0.340 mV and a sigma of 2.142 mV against
the specification's 4 mV. The record is the CROSH offset record, 300 samples.

5. Curves
=========

.. figure:: sine_spectrum_tt.png

   Held output spectrum at tt, 128 points at 1 MS/s (doc/sine_spectrum_tt.png).
   Extracted core, other blocks schematic. Drawn by ``make plots`` from the
   held record at tt of the sign-off run of commit 3ae7bbf.

.. figure:: step_response_tt.png

   Differential output through the first 0.4 V step of the step bench at tt,
   with the hold edge and the read marked (doc/step_response_tt.png).
   Extracted core, other blocks schematic, from ``signoff sim`` of the step
   bench at tt on commit ca89140, whose figures equal those of the sign-off
   run of commit 3ae7bbf.

.. figure:: noise_density_tt.png

   Input-referred buffer noise density at tt (doc/noise_density_tt.png), the
   output density of .noise over the DC gain. Extracted core, bias schematic,
   from ``signoff sim`` of the noise bench at tt on commit ca89140, whose
   figures equal those of the sign-off run of commit 3ae7bbf.

.. figure:: model_sfdr_level.png

   SFDR and SNDR of the error model against input level at 492 kHz, at tt and
   ff (doc/model_sfdr_level.png). Below the peak near -4 dBFS (tt) and -6 dBFS
   (ff) the largest spur is a bin of the noise floor, so SFDR falls with the
   level there. Drawn by
   ``make curves`` from the model bench runs of section 4.4.

.. figure:: model_sfdr_frequency.png

   SFDR and SNDR of the error model against input frequency at full scale, at
   tt and ff (doc/model_sfdr_frequency.png). The model's transfers are static,
   so only the settling residue depends on frequency. The spread of about 1 dB
   comes from the noise that falls in the third harmonic's bin. Drawn by
   ``make curves`` from the model bench runs of section 4.4.

.. figure:: crosh_core_layout.png

   Drawn crosh_core with its device groups (doc/crosh_core_layout.png),
   plotted by ``make plots`` from the layout that the sign-off run of commit
   3ae7bbf checked.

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
given below, with the whole circuit (extracted core, other blocks schematic)
in the sign-off run of commit 3ae7bbf.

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
     - 0.022 uA
     - 0.012 uA
     - 0.0024 uA
     - 0.049 uA
   * - Error of the first held sample
     - 0.63 mV
     - 1.72 mV
     - 1.91 mV
     - 0.12 mV
   * - Error of the second held sample
     - 7.2e-5 mV
     - 1.3e-3 mV
     - 3.3e-3 mV
     - 8.8e-6 mV
   * - Error of the fourth held sample (limit ≤ 1 mV)
     - 6.5e-8 mV
     - 1.3e-5 mV
     - 3.7e-6 mV
     - 7.7e-6 mV

The supply current excludes the 1 uA into ibias. The first sample after
wake-up is off by up to 1.91 mV, more than the 1 mV that the row allows for the
fourth, and the second is within 3.3 uV.

7. Area and layout
==================

Only crosh_core is drawn. layout/crosh_core.py reads every size from
spice/crosh_core.spice and places devices from the kit's own generators. The
outline is 82.5 um by 156.3 um, and the area is 12,901 um2.

Matching is by common centroid. The pair halves are placed A B B A between
dummies, the 28 tail units in two rows interleaved by side with a dummy at
each end, and R_S and R_T on the axis between the sources. The twenty R_L
strips are interleaved between dummy strips, and the eight C_H units are
placed A B B A over B A A B. C_BW is split into two crossed halves so that
both outputs carry the same bottom-plate parasitic.

The checks of the drawn core in the sign-off run of commit 3ae7bbf are given
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC, kit KLayout deck and Magic rules
     - No violation. Antenna rules and density rules were not run.
   * - LVS, Magic extraction and netgen
     - 68 devices and 7 ports match
   * - Extraction
     - 569.7 fF of wiring capacitance, no wire resistance
   * - Planted fault pair_drain_crossed
     - Caught by LVS

8. What was not verified
========================

The following was not verified, for the reasons given.

* The circuit has no feedback amplifier and no self-biased block, so no
  stability or start-up row applies.
* The noise figure is an estimate from .noise at a fixed operating point plus
  2kT/C of the extracted hold capacitance, because ngspice has no periodic
  noise analysis and its devices are silent in transient.
* Only crosh_core is drawn. The switches, the clock generator and the bias
  are simulated from their schematics, with estimated wire loads between
  blocks (0.15 fF/um of metal 2) and 2 fF on internal nets.
* The core is extracted for capacitance only, so wire resistance is not
  simulated.
* The p-well junction of the switch is a fixed depletion capacitance at 1 V
  reverse bias, because the kit's pw2dn subcircuit stops every transient of
  the switch.
* The gate-lead row is unmet at every corner and crossing, after three
  designs.
* The error model's transfers are static. The switch's tracking during the
  track phase (its on-resistance against the source) and any charge injection
  that depends on the input's slope are not in the model. The model was run
  at tt and ff, where it agreed with the transistors within 0.11 dB, and not
  at ss_hot or ss_cold. At ss_hot the transistors read 96.4 dB because the
  third-order terms cancel there.
* The model draws the buffer's sampled noise white, from the integral of its
  .noise density, so the flicker share (2.1 % of the noise power at tt in the
  noise bench) is not correlated from sample to sample.
* Mismatch is simulated only by the offset bench, at tt. The core's own
  sign-off simulates no mismatch.
* The crossings and the 300-sample offset run were made outside CI on the
  tree of commit a6159b7. The sine, droop, offset and power benches were not
  run at the crossings.
* Antenna and density rules were not run on the drawn core.
