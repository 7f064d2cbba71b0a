# Pair macro: clock trunk capacitance on floating body nets

## 1. Run

The drawn crosh_iq runs trk and hld from the clock generator to each channel's n switch, and on to its p switch, as eight segments of the kit's metal 2 resistor (metal 2 at 0.14 um under the resistor marker). The signed-off netlist is Magic's capacitance-only extraction of the macro with the switches' p-well junctions added. In that netlist each resistor body was a net of its own, named after the lower-left corner of the body (net_8_53_108_37_m2 for the 33.92 um trk segment from trk_ni to trk_pi). Each body net held the body's capacitance to vss, vdd and the neighbouring trunk, and was connected to neither terminal of its resistor. The eight body nets held 49.8 fF in all, and none of it loaded a clock net.

The planted fault iq_q_far_clock, which folds Q's two segments from the junction to its n switch to four times their length, was caught by the iq_top_skew row (at most 10 ps) at ss_hot alone.

## 2. Cause

Magic extracts the marked metal as a sky130_fd_pr__res_generic_m2 device whose terminals are the plain metal 2 at its two ends. The region under the marker stays a node of its own, and a capacitance-only extraction has nothing to join it to, so its capacitors reach the netlist on a net that touches no device. The sign-off extraction then ties each such net to ground through 1e15 ohm.

## 3. Fix

The layout script writes each drawn metal 2 resistor, as its marker box and the nets of its two terminals, to a list beside the GDS. After extraction, each body net is found by the corner in its name, and each of its capacitors is moved half to each terminal of its resistor. A capacitor between two bodies becomes four quarter capacitors between their terminals. A capacitor between a body and a terminal of its own resistor is dropped, because the two are one conductor and, split, it would bridge the resistor. That drops 0.05 fF, and the rest of the netlist's capacitance is unchanged. The step stops on a body net that lies in no listed resistor, on a listed resistor with no body net, or on an unreadable line. The fault's fold nodes are labelled so that the list names the nets of every leg.

The capacitance of the clock nets of the I channel before and after the fix is given below. The Q channel matches it to within 0.3 aF.

| Net | Before (fF) | After (fF) |
|---|---|---|
| trk | 6.92 | 16.67 |
| trk_ni | 4.24 | 10.77 |
| trk_pi | 4.17 | 5.84 |
| hld | 7.93 | 16.66 |
| hld_ni | 4.08 | 9.97 |
| hld_pi | 4.07 | 5.59 |

The pair's own sign-off (`signoff run signoff/crosh_iq.toml`) read the skew bench as follows before and after the fix. The gap is the smaller and the larger non-overlap gap at the far switches.

| Figure | Netlist | tt | ss_hot | ff |
|---|---|---|---|---|
| iq_top_skew (ps) | before | 4.2e-10 | 2.1e-10 | 0 |
| iq_top_skew (ps) | after | 3.6e-5 | 6.7e-5 | 1.9e-5 |
| Gap (ns) | before | 1.391, 1.405 | 2.186, 2.198 | 0.937, 0.954 |
| Gap (ns) | after | 1.479, 1.490 | 2.303, 2.312 | 1.011, 1.024 |
| iq_q_far_clock skew (ps) | before | 5.76 | 10.24 | 3.08 |
| iq_q_far_clock skew (ps) | after | 10.28 | 18.34 | 5.51 |

The fault is now caught at tt and ss_hot. The nominal skew is no longer exactly zero, because Magic gives the mirrored routes capacitances that differ by under 1 aF.
