# ------------------------------------------------------------------------------
# crosh_core.py   Placement and wiring of the drawn core
# ------------------------------------------------------------------------------
import sys

from drawing import (GAP, STRIPE, Layout, arguments, centre, generate, group, heads, mos_pins, read_schematic,
                     resistor_line, snap)

CELL = "crosh_core"
PARTS = ("pair", "tail", "shunt", "sink", "load", "hold", "band")


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def device_list(devices):
    """Kit generator calls, one a cell, in the form that crosh_devices.tcl reads."""
    pair, tail = group(devices, r"xm[12][ab]", CELL), group(devices, r"xm[34]_\d+", CELL)
    shunt, tails = group(devices, r"xrs_\d+", CELL), group(devices, r"xrt_[pn]", CELL)
    loads, hold = group(devices, r"xrl_[pn]\d+", CELL), group(devices, r"xch_[pn]\d+", CELL)
    bandwidth = group(devices, r"xcbw_[pn]", CELL)
    if len(pair["names"]) != 4 or len(hold["names"]) != 8 or len(tail["names"]) % 2:
        sys.exit("crosh_core: the placement needs four pair halves, eight hold units and tails in pairs")

    return [
        f"pair {pair['model']} w {pair['w']} l {pair['l']} nf 1 guard 0",
        f"tail {tail['model']} w {tail['w']} l {tail['l']} nf 1 guard 0",
        resistor_line("shunt", shunt, len(shunt["names"])),
        resistor_line("sink", tails, 1),
        resistor_line("load", loads, len(loads["names"]) + 2),
        f"hold {hold['model']} w {hold['w']} l {hold['l']}",
        f"band {bandwidth['model']} w {bandwidth['w']} l {bandwidth['l']}",
    ], len(tail["names"]) // 2


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def build(core, units):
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
        core.rect("met1", x - 1.0, high, x + 1.0, stripe_band + STRIPE / 2)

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
        core.via(0, centre(gates[0])[1], 1, 3)
        for net, x in (("sp", -source_x), ("sn", source_x), ("tp", -sink_x), ("tn", sink_x)):
            core.wire(2, -tail_half, buses[(row, net)], tail_half, buses[(row, net)])
            core.via(x, buses[(row, net)], 2, 3)
        bias_y = centre(gates[0])[1] if row else row_y[0] - tail_h / 2
    core.wire(3, 0, row_y[0] - tail_h / 2, 0, bias_y)
    core.label("nbias", 3, 0, row_y[0] - tail_h / 2)
    for (x, low, _), net in zip(sinks, ("tp", "tn")):
        core.wire(3, x, low, x, buses[(0, net)])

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
    lines, units = device_list(read_schematic(options.schematic))
    generate(lines, options.build)
    core = Layout(CELL, options.build, PARTS)
    build(core, units)
    core.write(options.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
