# ------------------------------------------------------------------------------
# crosh_core.py   Placement and wiring of the drawn core
# ------------------------------------------------------------------------------
import sys
from itertools import pairwise

from drawing import (GAP, STRIPE, VIA, Layout, arguments, centre, generate, group, heads, mos_pins, read_schematic,
                     resistor_line, snap)

CELL = "crosh_core"
PARTS = ("pair", "tail", "shunt", "sink", "load", "hold", "band", "foot", "isolate",
         "delay_n", "delay_p", "nand_n", "nand_p", "nor_n", "nor_p")

# sequencer device groups of one size each
LOGIC = {
    "delay_n": r"xd[12]_n", "delay_p": r"xd[12]_p",
    "nand_n":  r"xf[ab]_n", "nand_p":  r"xf[ab]_p",
    "nor_n":   r"xi[ab]_n", "nor_p":   r"xi[ab]_p",
}

# sequencer columns from the left: gate pair, x, and the nets on the left
# strips of its NMOS and PMOS. The right strips take the other terminal.
COLUMNS = [("xfb", -6.4, "vss", "vdd"), ("xfa", -4.9, "foot_m", "foot"), ("xia", -3.4, "vss", "vdd"),
           ("xib", -1.9, "iso", "iso_m"), ("xd1", 2.4, "vss", "vdd"), ("xd2", 4.7, "vss", "vdd")]

# channel track of each net that leaves its column. Spans on one track must
# not overlap.
TRACK = {"sleep": 0, "iso": 1, "sleep_m": 1, "sleep_d": 2, "foot": 3}

FOOT_FINGERS = 8       # 2.5 um fingers fit between C_BW and the band stripe
SLEEP_X      = -3.4    # sleep pin, under the gate line of xia
TIE_X        = 1.0     # ng left of the axis and nbias right, up to xmi
LOGIC_TIE_X  = 5.5     # sequencer vss down to the stripe between the tail rows
VDD_X        = -37.6   # vdd riser from the load head, outside the load row
VDD_IN_X     = -7.5    # vdd into the sequencer's n-well tap
PITCH        = 0.8     # track pitch
DRAIN        = 0.6     # least offset of a drain line from its gate line


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def device_list(devices):
    """Kit generator calls, one a cell, in the form that crosh_devices.tcl reads, with the tail
    units a side and the part of each sequencer device."""
    pair, tail = group(devices, r"xm[12][ab]", CELL), group(devices, r"xm[34]_\d+", CELL)
    shunt, tails = group(devices, r"xrs_\d+", CELL), group(devices, r"xrt_[pn]", CELL)
    loads, hold = group(devices, r"xrl_[pn]\d+", CELL), group(devices, r"xch_[pn]\d+", CELL)
    bandwidth = group(devices, r"xcbw_[pn]", CELL)
    foot, isolate = group(devices, r"xmf_[pn]", CELL), group(devices, r"xmi", CELL)
    if len(pair["names"]) != 4 or len(hold["names"]) != 8 or len(tail["names"]) % 2:
        sys.exit("crosh_core: the placement needs four pair halves, eight hold units and tails in pairs")
    if len(foot["names"]) != 2:
        sys.exit("crosh_core: the placement needs one foot switch a side")

    lines = [
        f"pair {pair['model']} w {pair['w']} l {pair['l']} nf 1 guard 0",
        f"tail {tail['model']} w {tail['w']} l {tail['l']} nf 1 guard 0",
        resistor_line("shunt", shunt, len(shunt["names"])),
        resistor_line("sink", tails, 1),
        resistor_line("load", loads, len(loads["names"]) + 2),
        f"hold {hold['model']} w {hold['w']} l {hold['l']}",
        f"band {bandwidth['model']} w {bandwidth['w']} l {bandwidth['l']}",
        f"foot {foot['model']} w {foot['w'] / FOOT_FINGERS} l {foot['l']} nf {FOOT_FINGERS} guard 0",
        f"isolate {isolate['model']} w {isolate['w']} l {isolate['l']} nf 1 guard 0 botc 0",
    ]

    # gate contacts on the channel side only
    part_of = {"xmi": "isolate"}
    for part, pattern in LOGIC.items():
        sizes = group(devices, pattern, CELL)
        contact = "botc 0" if part.endswith("_n") else "topc 0"
        lines.append(f"{part} {sizes['model']} w {sizes['w']} l {sizes['l']} nf 1 guard 0 {contact}")
        part_of.update((name, part) for name in sizes["names"])
    return lines, len(tail["names"]) // 2, part_of


# ------------------------------------------------------------------------------
# Sleep
# ------------------------------------------------------------------------------

def feet(core, sinks, stripe_band):
    """Foot switches beside the vss end of each R_T, mirrored about the axis. Returns the height of the
    metal 2 line that carries foot to their gates."""
    top_pad = max(box[3] for box in core.shapes("foot", 0, 0)("met1"))
    foot_x = sinks[1][0] + core.size("sink")[0] / 2 + 0.5 + core.size("foot")[0] / 2
    foot_y = stripe_band - 0.3 - top_pad
    reach = 0
    for sign, (head_x, _, _) in zip((-1, 1), sinks):
        strips, pads = mos_pins(core.place("foot", sign * foot_x, foot_y, mirror=sign < 0))
        strips.sort(key=lambda box: abs(centre(box)[0]))
        drains, sources = strips[0::2], strips[1::2]
        top = [pad for pad in pads if pad[1] > foot_y]
        bottom = [pad for pad in pads if pad[3] < foot_y]

        # drains: the inner one straight onto the R_T head, all of them on a
        # metal 2 bar that lands on the head through ten cuts
        inner = drains[0]
        core.rect("met1", head_x, foot_y - 1.0, inner[2] if sign > 0 else inner[0], foot_y + 0.7)
        outer_x = centre(drains[-1])[0]
        core.wire(2, head_x - sign * 1.0, foot_y - 0.65, outer_x, foot_y - 0.65, width=0.78)
        for y in (foot_y - 0.85, foot_y - 0.53):
            for x in [centre(box)[0] for box in drains] + [head_x + step for step in (-1.0, -0.5, 0, 0.5, 1.0)]:
                core.via(x, y, 1, 2)

        # sources straight up to the band stripe
        for box in sources:
            x = centre(box)[0]
            core.via(x, foot_y + 0.45, 1, 2)
            core.via(x, foot_y + 0.77, 1, 2)
            core.wire(2, x, foot_y + 0.45, x, stripe_band + STRIPE / 2, width=VIA[1][2])
            core.via(x, stripe_band + STRIPE / 2, 1, 2)

        # gate contacts alternate top and bottom, joined past the outer drain
        join_x = outer_x + sign * 0.5
        for row in (top, bottom):
            xs = [x for pad in row for x in (pad[0], pad[2])] + [join_x - 0.16, join_x + 0.16]
            core.rect("met1", min(xs), row[0][1], max(xs), row[0][3])
        core.rect("met1", join_x - 0.16, bottom[0][1], join_x + 0.16, top[0][3])
        line_y = bottom[0][3] - 0.185
        for pad in bottom:
            core.via(centre(pad)[0], line_y, 1, 2)
            reach = max(reach, abs(centre(pad)[0]))
    core.wire(2, -reach, line_y, reach, line_y)
    return line_y


def sequencer(core, devices, part_of, bottom, gate_y, pin_y, stripe_rows, foot_line):
    """Sleep logic and the gate isolation switch, in one row pair under R_S. Returns the top of its
    n-well and the point where vdd enters its tap."""
    logic = core.cluster("sequencer")
    n_height = max(core.size(part)[1] for part in part_of.values() if not part.endswith("_p"))
    p_height = max(core.size(part)[1] for part in part_of.values() if part.endswith("_p"))

    # rows from the bottom: vss stripe, NMOS, channel, PMOS, vdd tap
    stripe_y = snap(bottom + 0.2)
    n_top = stripe_y + STRIPE + GAP + n_height
    tracks = [n_top + 0.5 + index * PITCH for index in range(max(TRACK.values()) + 1)]
    p_bottom = tracks[-1] + 0.5
    well_tap = snap(p_bottom + p_height + GAP)
    well_top = well_tap + STRIPE + 0.4
    left = COLUMNS[0][1] - 1.2
    right = COLUMNS[-1][1] + 1.3

    def place(name, x, nmos):
        (_, low), (_, high) = core.cells[part_of[name]].bounding_box()
        return mos_pins(core.place_in(logic, part_of[name], x, n_top - high if nmos else p_bottom - low))

    # devices, with each strip given its net from the column table
    taps, strips = {}, {}
    for stage, x, *lefts in COLUMNS:
        names = (f"{stage}_n", f"{stage}_p")
        gates = {devices[name]["nets"][1] for name in names}
        if len(gates) != 1:
            sys.exit(f"{CELL}: column {stage} mixes gate nets")
        gate = gates.pop()
        for name, nmos, left_net in zip(names, (True, False), lefts):
            drain, _, source = devices[name]["nets"][:3]
            if left_net not in (drain, source):
                sys.exit(f"{CELL}: {name} has no terminal {left_net}")
            boxes, pads = place(name, x, nmos)
            strips[(stage, nmos)] = list(zip(boxes, (left_net, source if left_net == drain else drain)))
            pad_y = centre(pads[0])[1] + (0.05 if nmos else -0.05)
            core.via(x, pad_y, 1, 2)
            taps.setdefault(gate, []).append((x, pad_y))

    # supplies and strips shared by neighbours on metal 1, others out on metal 2
    for nmos, rail, rail_y in ((True, "vss", stripe_y + STRIPE / 2), (False, "vdd", well_tap + STRIPE / 2)):
        row = [(x, strips[(stage, nmos)]) for stage, x, *_ in COLUMNS]
        joined = set()
        for index, ((_, first), (_, second)) in enumerate(pairwise(row)):
            (box, net), (other, other_net) = first[1], second[0]
            if net != other_net or net == rail:
                continue
            y = (max(box[1], other[1]) + min(box[3], other[3])) / 2
            core.rect("met1", box[0], y - 0.15, other[2], y + 0.15)
            joined.update({(index, 1), (index + 1, 0)})
            if net in TRACK:
                middle = (centre(box)[0] + centre(other)[0]) / 2
                core.via(middle, y, 1, 2)
                taps.setdefault(net, []).append((middle, y))
        for index, (x, pair) in enumerate(row):
            for side, (box, net) in enumerate(pair):
                if net == rail:
                    core.rect("met1", box[0], min(box[1], rail_y), box[2], max(box[3], rail_y))
                elif (index, side) in joined:
                    continue
                elif side == 0:
                    sys.exit(f"{CELL}: column at {x} has {net} alone on its left strip")
                else:
                    strip_x, y = centre(box)
                    drain_x = x + max(DRAIN, strip_x - x)
                    core.via(strip_x, y, 1, 2)
                    core.wire(2, strip_x, y, drain_x, y, width=VIA[1][2])
                    taps.setdefault(net, []).append((drain_x, y))

    # isolation switch on the axis: ng and nbias in from below on metal 3
    boxes, pads = mos_pins(core.place_in(logic, "isolate", 0, n_top - core.cells["isolate"].bounding_box()[1][1]))
    switch_y = centre(boxes[0])[1]
    for box, x in zip(boxes, (-TIE_X, TIE_X)):
        core.rect("met1", x, switch_y - 0.15, box[2] if x > 0 else box[0], switch_y + 0.15)
        core.via(x, switch_y, 1, 3)
    core.wire(3, -TIE_X, gate_y, -TIE_X, switch_y)
    core.wire(3, TIE_X, pin_y, TIE_X, switch_y)
    pad_y = centre(pads[0])[1] + 0.05
    core.via(0, pad_y, 1, 2)
    taps.setdefault(devices["xmi"]["nets"][1], []).append((0, pad_y))

    # tracks, with sleep up from its pin and foot up to the feet's gate line
    spans = {}
    for net, points in taps.items():
        if net not in TRACK:
            sys.exit(f"{CELL}: net {net} has no track")
        y = tracks[TRACK[net]]
        for x, start in points:
            core.wire(2, x, start, x, y, width=0.2)
            core.via(x, y, 2, 3)
        xs = [x for x, _ in points] + [SLEEP_X] * (net == "sleep") + [0] * (net == "foot")
        spans.setdefault(TRACK[net], []).append((min(xs), max(xs)))
        core.wire(3, min(xs), y, max(xs), y, width=0.3)
    for level in spans.values():
        level.sort()
        if any(a[1] + 1.0 > b[0] for a, b in zip(level, level[1:])):
            sys.exit(f"{CELL}: sequencer tracks overlap")
    core.wire(3, SLEEP_X, pin_y, SLEEP_X, tracks[TRACK["sleep"]])
    core.via(0, tracks[TRACK["foot"]], 2, 3)
    core.wire(2, 0, tracks[TRACK["foot"]], 0, foot_line)

    # vss stripe tied down to the stripe between the tail rows, n-well and vdd tap
    core.stripe(left, stripe_y, right, stripe_y + STRIPE)
    for y in (stripe_rows + STRIPE / 2, stripe_y + STRIPE / 2):
        core.via(LOGIC_TIE_X, y, 1, 3)
    core.wire(3, LOGIC_TIE_X, stripe_rows + STRIPE / 2, LOGIC_TIE_X, stripe_y + STRIPE / 2)
    core.rect("nwell", VDD_IN_X - 0.4, p_bottom, right + 0.2, well_top)
    core.stripe(VDD_IN_X - 0.2, well_tap, right, well_tap + STRIPE, implant="nsdm")
    return well_top, (VDD_IN_X, well_tap + STRIPE / 2)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def build(core, units, devices, part_of):
    tail_w, tail_h = core.size("tail")
    pair_w, pair_h = core.size("pair")
    sink_w, sink_h = core.size("sink")
    shunt_w, shunt_h = core.size("shunt")
    load_w, load_h = core.size("load")
    hold_w, hold_h = core.size("hold")
    band_w, band_h = core.size("band")

    # rows from the bottom, each stripe given by its lower edge
    row_y = [STRIPE + GAP + tail_h / 2]
    stripe_rows = row_y[0] + tail_h / 2 + GAP
    row_y.append(stripe_rows + STRIPE + GAP + tail_h / 2)
    band_bottom = row_y[1] + tail_h / 2 + 1.5
    band_top = band_bottom + max(sink_h, shunt_h, band_h + 3.0)
    stripe_band = band_top + GAP
    pair_y = stripe_band + STRIPE + GAP + pair_h / 2
    stripe_pair = pair_y + pair_h / 2 + 2.4
    load_y = stripe_pair + STRIPE + GAP + load_h / 2
    stripe_load = load_y + load_h / 2 + GAP
    # the gap between the hold rows carries one metal 5 line a side
    hold_y = [stripe_load + STRIPE + 2.5 + hold_h / 2]
    hold_y.append(hold_y[0] + hold_h + 5.0)
    top = hold_y[1] + hold_h / 2 + 3.0

    # R_S on the axis, then the source lines, then R_T, tops aligned. The source
    # lines run next to R_S because further out they would cross the C_BW plates.
    source_x = shunt_w / 2 + 1.0
    sink_x = source_x + 1.0 + sink_w / 2
    shunt = heads(core.place("shunt", 0, band_top - shunt_h / 2))
    if len(shunt) % 2:
        sys.exit("crosh_core: R_S needs an even number of strips")
    for index in range(len(shunt) - 1):
        a, b = shunt[index], shunt[index + 1]
        y = a[2] if index % 2 else a[1]
        core.rect("met1", a[0], y - 0.25, b[0], y + 0.25)
    for x, _, y in (shunt[0], shunt[-1]):
        core.via(x, y, 1, 3)
    sinks = [heads(core.place("sink", sign * sink_x, band_top - sink_h / 2))[0] for sign in (-1, 1)]
    for x, low, high in sinks:
        core.via(x, low, 1, 3)

    # tails in two rows, sides interleaved ABBA, a dummy at each end
    tail_pitch = snap(tail_w + 0.4)
    tail_half = (units + 1) / 2 * tail_pitch
    level = dict(sp=0.7, sn=0.25, tp=-0.25, tn=-0.7)
    buses = {}
    for row, y in enumerate(row_y):
        gates = []
        for index in range(units + 2):
            x = (index - (units + 1) / 2) * tail_pitch
            strips, pads = mos_pins(core.place("tail", x, y))
            if index in (0, units + 1):
                core.rect("met1", strips[0][0], stripe_rows if row else 0, strips[1][2], pads[1][3])
                continue
            side = "pn"[(index - 1) % 4 in (1, 2)]
            if row:
                side = "pn"[side == "p"]
            drain, source = (strips[0], strips[1]) if x < 0 else (strips[1], strips[0])
            half = (drain[3] - drain[1]) / 2
            for net, box in ((f"s{side}", drain), (f"t{side}", source)):
                buses[(row, net)] = centre(box)[1] + level[net] * half
                core.via(centre(box)[0], buses[(row, net)], 1, 2)
            gates.append(pads[0])
        core.rect("met1", gates[0][0], gates[0][1], gates[-1][2], gates[-1][3])
        core.via(-TIE_X, centre(gates[0])[1], 1, 3)
        for net, x in (("sp", -source_x), ("sn", source_x), ("tp", -sink_x), ("tn", sink_x)):
            core.wire(2, -tail_half, buses[(row, net)], tail_half, buses[(row, net)])
            core.via(x, buses[(row, net)], 2, 3)
        if not row:
            gate_y = centre(gates[0])[1]
    pin_y = row_y[0] - tail_h / 2
    core.label("nbias", 3, 0, pin_y)
    core.wire(3, 0, pin_y, TIE_X, pin_y)
    for (x, low, _), net in zip(sinks, ("tp", "tn")):
        core.wire(3, x, low, x, buses[(0, net)])

    # foot switches beside the upper heads of R_T, sequencer under R_S
    foot_line = feet(core, sinks, stripe_band)
    logic_bottom = row_y[1] + tail_h / 2 + GAP
    logic_top, supply = sequencer(core, devices, part_of, logic_bottom, gate_y, pin_y, stripe_rows, foot_line)
    if logic_top > band_top - shunt_h - GAP:
        sys.exit("crosh_core: the sequencer reaches R_S")
    core.label("sleep", 3, SLEEP_X, pin_y)

    # loads interleaved p, n, p, n in one row, dummy strips at the ends
    load = heads(core.place("load", 0, load_y))
    strings = {side: load[1 + offset:-1:2] for offset, side in enumerate("pn")}
    for side, strips in strings.items():
        shift = -0.5 if side == "p" else 0.5
        for index in range(len(strips) - 1):
            end = 2 if index % 2 == 0 else 1
            a, b = strips[index], strips[index + 1]
            core.wire(2, a[0], a[end] + shift, b[0], b[end] + shift)
            core.via(a[0], a[end] + shift, 1, 2)
            core.via(b[0], b[end] + shift, 1, 2)
    if len(strings["p"]) % 2:
        sys.exit("crosh_core: each load needs an even number of strips")
    core.rect("met1", load[1][0], load[1][1] - 0.5, load[2][0], load[1][1] + 0.5)
    core.label("vdd", 1, (load[1][0] + load[2][0]) / 2, load[1][1])

    # vdd down the left margin and across R_T to the sequencer's well tap. It
    # crosses the sp line instead of running beside it, which would add 0.9 fF
    # to sp alone.
    vdd_x, vdd_y = (load[1][0] + load[2][0]) / 2, load[1][1]
    core.via(vdd_x, vdd_y, 1, 2)
    for (x0, y0), (x1, y1) in pairwise([(vdd_x, vdd_y), (VDD_X, vdd_y), (VDD_X, supply[1]), supply]):
        core.wire(2, x0, y0, x1, y1, width=0.4)
    core.via(*supply, 1, 2)
    for x, low, high in (load[0], load[-1]):
        core.rect("met1", x - 1.0, stripe_pair + STRIPE / 2, x + 1.0, low)
        core.rect("met1", x - 1.0, high, x + 1.0, stripe_load + STRIPE / 2)
    out_p, out_n = strings["p"][-1], strings["n"][-1]
    for x, low, _ in (out_p, out_n):
        core.via(x, low, 1, 3)

    # C_BW halves mirrored about the axis, under the output lines. Magic keeps
    # unrelated metal 3 1.34 um from capm, so the stubs rise on metal 4 first.
    band_y = band_top - 3.0 - band_h / 2
    stub_y = band_top - 1.0
    strap = min(core.shapes("band", 0, 0)("met4"), key=lambda b: b[2] - b[0])
    band_x = out_n[0] - centre(strap)[0]
    for sign in (-1, 1):
        plate, strap = sorted(core.place("band", sign * band_x, band_y, mirror=sign < 0)("met4"),
                              key=lambda b: b[2] - b[0], reverse=True)
        for x, box in ((sign * out_p[0], plate), (sign * out_n[0], strap)):
            if not box[0] < x < box[2]:
                sys.exit("crosh_core: an output line misses its C_BW terminal")
            core.via(x, stub_y, 3, 4)
            core.wire(4, x, stub_y, x, box[3] - 0.5, width=0.48)

    # pair ABBA between dummies, drains up, sources down
    pair_pitch = snap(pair_w + 0.4)
    taps, bus_y = {}, {}
    for index, kind in enumerate("DABBAD"):
        x = (index - 2.5) * pair_pitch
        strips, pads = mos_pins(core.place("pair", x, pair_y))
        if kind == "D":
            core.rect("met1", strips[0][0], stripe_band + STRIPE / 2, strips[1][2], pads[1][3])
            continue
        half_height = (strips[0][3] - strips[0][1]) / 2
        drain, source = (strips[0], strips[1]) if x < 0 else (strips[1], strips[0])
        nets = ("voutn", 0.79, "sp", -0.64) if kind == "A" else ("voutp", 0.64, "sn", -0.79)
        for box, net, share in ((drain, nets[0], nets[1]), (source, nets[2], nets[3])):
            taps.setdefault(net, []).append(centre(box)[0])
            bus_y[net] = pair_y + share * half_height
            core.via(centre(box)[0], bus_y[net], 1, 2)

        # holdp meets the gates of M1 on their pads, holdn runs 1.3 um higher
        gate_x, gate_y = centre(pads[1])
        net = "holdp" if kind == "A" else "holdn"
        taps.setdefault(net, []).append(gate_x)
        bus_y[net] = gate_y if kind == "A" else gate_y + 1.3
        core.rect("met1", gate_x - 0.16, pads[1][1], gate_x + 0.16, bus_y[net] + 0.16)
        core.via(gate_x, bus_y[net], 1, 2)

    # hold array, A B B A over B A A B, right half mirrored. Each plate reaches
    # its line in a margin or in the middle gap, so no hold line crosses a plate
    # of the other side.
    hold_pitch = snap(hold_w + 2.0)
    plates = []
    straps = []
    for row, y in enumerate(hold_y):
        for column in range(4):
            side = "pn"[(column in (1, 2)) == (row == 1)]
            plate, strap = sorted(core.place("hold", (column - 1.5) * hold_pitch, y, mirror=column > 1)("met4"),
                                  key=lambda b: b[2] - b[0], reverse=True)
            plates.append((row, side, plate))
            straps.append(strap)
    left_plate = min((box for _, _, box in plates if box[0] > straps[0][2]), key=lambda b: b[0])
    hold_x = -(straps[0][2] + left_plate[0]) / 2

    # one metal 3 sheet under every bottom plate, tied down to the stripe below
    core.rect("met3", -2 * hold_pitch, stripe_load, 2 * hold_pitch, top - 1.0)
    steps = int(hold_pitch)
    for index in range(steps + 1):
        core.via(-2 * hold_pitch + 0.5 + index * (4 * hold_pitch - 1.0) / steps, stripe_load + STRIPE / 2, 1, 3)

    # plates out to their lines, lines in to the verticals in the side channels
    reach = {(1, "p"): hold_y[1] + hold_h / 2 + 0.9, (1, "n"): hold_y[1] - hold_h / 2 - 0.9,
             (0, "p"): hold_y[0] + hold_h / 2 + 0.9, (0, "n"): hold_y[0] - hold_h / 2 - 0.9}
    for row, side, plate in plates:
        x, line_y = centre(plate)[0], reach[(row, side)]
        if line_y > plate[3]:
            core.rect("met4", x - 1.5, plate[3] - 0.5, x + 1.5, line_y + 0.6)
        else:
            core.rect("met4", x - 1.5, line_y - 0.6, x + 1.5, plate[1] + 0.5)
        for step in (-0.8, 0.8):
            core.via(x + step, line_y, 4, 5)
    for side, sign, y in (("p", -1, bus_y["holdp"]), ("n", 1, bus_y["holdn"])):
        x = sign * hold_x
        core.via(x, y, 2, 4)
        core.wire(4, x, y, x, reach[(1, "p")])
        for row in range(2):
            xs = [centre(box)[0] for r, s, box in plates if (r, s) == (row, side)]
            core.wire(5, min(xs + [x]), reach[(row, side)], max(xs + [x]), reach[(row, side)])
            core.via(x, reach[(row, side)], 4, 5)
        core.label(f"hold{side}", 4, x, (y + stripe_load) / 2)

    # pair buses and the vertical lines that meet them
    spans = dict(voutn=(-out_p[0], out_n[0]), voutp=(-out_n[0], out_p[0]),
                 sp=(-source_x, max(taps["sp"])), sn=(min(taps["sn"]), source_x),
                 holdp=(-hold_x, max(taps["holdp"])), holdn=(min(taps["holdn"]), hold_x))
    for net, (x0, x1) in spans.items():
        core.wire(2, x0, bus_y[net], x1, bus_y[net])
    for net, x, low, high in (("sp", -source_x, buses[(0, "sp")], None), ("sn", source_x, buses[(0, "sn")], None),
                              ("sp", shunt[0][0], shunt[0][2], None), ("sn", shunt[-1][0], shunt[-1][2], None),
                              ("voutn", -out_p[0], stub_y, None), ("voutp", -out_n[0], stub_y, None),
                              ("voutp", out_p[0], stub_y, out_p[1]), ("voutn", out_n[0], stub_y, out_n[1])):
        core.via(x, bus_y[net], 2, 3)
        core.wire(3, x, low, x, high if high else bus_y[net])
    core.label("voutp", 3, out_p[0], stripe_pair - 0.6)
    core.label("voutn", 3, out_n[0], stripe_pair - 0.6)

    # substrate ties: ring and stripes between the rows
    half = max(tail_half + tail_w / 2, load_w / 2, 2 * hold_pitch, band_x + band_w / 2) + 1.5
    for y in (0, stripe_rows, stripe_band, stripe_pair, stripe_load, top):
        core.stripe(-half - STRIPE, y, half + STRIPE, y + STRIPE)
    for x in (-half - STRIPE, half):
        core.stripe(x, 0, x + STRIPE, top + STRIPE)
    core.label("vss", 1, 0, STRIPE / 2)


def main(argv=None):
    options = arguments(CELL, argv)
    devices = read_schematic(options.schematic)
    lines, units, part_of = device_list(devices)
    generate(lines, options.build)
    core = Layout(CELL, options.build, PARTS)
    build(core, units, devices, part_of)
    core.write(options.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
