# ------------------------------------------------------------------------------
# crosh_clkgen.py   Placement and wiring of the clock generator
# ------------------------------------------------------------------------------
import sys

from drawing import GAP, STRIPE, VIA, Layout, arguments, centre, generate, group, mos_pins, read_schematic, snap

CELL = "crosh_clkgen"

# device groups of one size each
GROUPS = {
    "logic_n":  r"x(in|inb)_n|x(gate|tnor|hnor)_n[ab]|x[th]d3_n",
    "logic_p":  r"x(in|inb)_p|x(gate|tnor|hnor)_p[ab]|x[th]d3_p",
    "delay_n":  r"x[th]d[12]_n",
    "delay_p":  r"x[th]d[12]_p",
    "driver_n": r"x(trk|hld)_n",
    "driver_p": r"x(trk|hld)_p",
}
PARTS = tuple(GROUPS)

# one column a gate input, NMOS below and PMOS above on the same gate net. Each
# series PMOS pair sits supply side first, so its middle node joins neighbours.
COLUMNS = ["in", "gate_b", "gate_a", "inb", "tnor_b", "tnor_a", "td1", "td2", "td3", "trk",
           "hnor_b", "hnor_a", "hd1", "hd2", "hd3", "hld"]

# track of each net that leaves its neighbours, as (level, metal) in the
# channel between the rows. Spans that do not overlap share a track, and the
# ports leave on metal 3 over the ring.
TRACK = {
    "clk":   (0, 3), "clk_gated_b": (0, 3), "trk": (0, 3), "clk_gated": (0, 1),
    "pd":    (1, 3), "hld":         (1, 3), "clk_b": (1, 1),
}
INPUTS, OUTPUTS = ("clk", "pd"), ("trk", "hld")

PITCH = 0.8     # track pitch
DRAIN = 0.6     # least offset of a column's drain line from its gate line
LINE  = 0.2     # metal 2 line width
SPACE = 0.4     # device outline to the next column


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def device_list(devices):
    """Kit generator calls, gate contacts on the channel side only."""
    lines, part_of = [], {}
    for part, pattern in GROUPS.items():
        sizes = group(devices, pattern, CELL)
        contact = "botc 0" if part.endswith("_n") else "topc 0"
        lines.append(f"{part} {sizes['model']} w {sizes['w']} l {sizes['l']} nf 1 guard 0 {contact}")
        part_of.update((name, part) for name in sizes["names"])
    if len(part_of) != len(devices):
        sys.exit(f"{CELL}: devices outside the groups: {sorted(set(devices) - set(part_of))}")
    return lines, part_of


def column_devices(devices, stage):
    """NMOS and PMOS instance names of one column."""
    if stage.endswith(("_a", "_b")):
        base, side = stage[:-2], stage[-1]
        return f"x{base}_n{side}", f"x{base}_p{side}"
    return f"x{stage}_n", f"x{stage}_p"


# ------------------------------------------------------------------------------
# Clock generator
# ------------------------------------------------------------------------------

def build(clkgen, devices, part_of):
    height = {part: clkgen.size(part)[1] for part in PARTS}
    n_height = max(height[part] for part in PARTS if part.endswith("_n"))
    p_height = max(height[part] for part in PARTS if part.endswith("_p"))

    # rows from the bottom: vss stripe, NMOS, channel, PMOS, vdd tap. The rows
    # are aligned on the channel side, so the shorter devices sit close to it.
    n_top = STRIPE + GAP + n_height
    tracks = [n_top + 0.5 + index * PITCH for index in range(max(level for level, _ in TRACK.values()) + 1)]
    p_bottom = tracks[-1] + 0.5
    tap_y = p_bottom + p_height + GAP
    well_top = tap_y + STRIPE + 0.4
    top = well_top + 1.0

    # columns left to right, each as wide as its wider device and drain line
    columns, x = [], 1.6
    for stage in COLUMNS:
        names = column_devices(devices, stage)
        for name in names:
            if name not in devices:
                sys.exit(f"{CELL}: no device {name} in the schematic")
        widths = [clkgen.size(part_of[name])[0] for name in names]
        strips = [mos_pins(clkgen.shapes(part_of[name], 0, 0))[0][1] for name in names]
        drain = max(DRAIN, max(centre(box)[0] for box in strips))
        left, right = max(widths) / 2, max(max(widths) / 2, drain + 0.185)
        x += left
        columns.append(dict(stage=stage, names=names, x=snap(x), drain=snap(x + drain)))
        x += right + SPACE
    width = x - SPACE + 1.6

    # devices: source left, drain right
    pins = {}
    for column in columns:
        for name, nmos in zip(column["names"], (True, False)):
            drain, gate, source = devices[name]["nets"][:3]
            half = clkgen.size(part_of[name])[1] / 2
            y = n_top - half if nmos else p_bottom + half
            strips, pads = mos_pins(clkgen.place(part_of[name], column["x"], y))
            pad = pads[0]
            outward = 0.05 if nmos else -0.05
            gate_y = centre(pad)[1] + outward
            clkgen.via(centre(pad)[0], gate_y, 1, 2)
            pins[name] = dict(gate=gate, drain=drain, source=source, gate_y=gate_y,
                              left=strips[0], right=strips[-1])
        n_name, p_name = column["names"]
        if pins[n_name]["gate"] != pins[p_name]["gate"]:
            sys.exit(f"{CELL}: column {column['stage']} mixes gate nets")
        column["gate"] = pins[n_name]["gate"]

    # supplies and series middles, on metal 1 in the rows
    for index, column in enumerate(columns):
        for name, rail in zip(column["names"], ("vss", "vdd")):
            pin = pins[name]
            box = pin["left"]
            if pin["source"] == rail:
                if rail == "vss":
                    clkgen.rect("met1", box[0], STRIPE / 2, box[2], box[3])
                else:
                    clkgen.rect("met1", box[0], box[1], box[2], tap_y + STRIPE / 2)
                continue
            neighbour = pins[columns[index - 1]["names"][rail == "vdd"]]
            if index == 0 or neighbour["drain"] != pin["source"]:
                sys.exit(f"{CELL}: {name} source {pin['source']} has no neighbour to join")
            other = neighbour["right"]
            y = centre(box)[1]
            clkgen.rect("met1", other[0], y - 0.15, box[2], y + 0.15)
            neighbour["joined"] = True

    # drain lines on metal 2 from row to row. A lone NMOS drain joins the next
    # column's instead.
    spans = {}
    for index, column in enumerate(columns):
        ends = [pins[name] for name in column["names"] if not pins[name].get("joined")]
        nets = {pin["drain"] for pin in ends}
        if len(nets) != 1:
            sys.exit(f"{CELL}: column {column['stage']} has drains {sorted(nets)} on one line")
        net = column["output"] = nets.pop()
        following = pins[columns[index + 1]["names"][0]] if index + 1 < len(columns) else None
        if len(ends) == 1 and following and following["drain"] == net:
            (x, y), (end, _) = centre(ends[0]["right"]), centre(following["right"])
            clkgen.via(x, y, 1, 2)
            clkgen.wire(2, x, y, end, y, width=VIA[1][2])
            column["output"] = None
            continue
        ys = []
        for pin in ends:
            x, y = centre(pin["right"])
            clkgen.via(x, y, 1, 2)
            clkgen.wire(2, x, y, column["drain"], y, width=VIA[1][2])
            ys.append(y)
        column["span"] = (min(ys), max(ys))
        if net in TRACK:
            ys.append(tracks[TRACK[net][0]])
            spans.setdefault(net, []).append(column["drain"])
        clkgen.wire(2, column["drain"], min(ys), column["drain"], max(ys), width=LINE)

    # gates fed by the column before come straight off its drain line, the
    # others run from row to row and meet their tracks
    for index, column in enumerate(columns):
        n_name, p_name = column["names"]
        ys = (pins[n_name]["gate_y"], pins[p_name]["gate_y"])
        before = columns[index - 1] if index else {}
        if before.get("output") == column["gate"]:
            low, high = before["span"]
            if not (low < min(ys) and max(ys) < high):
                sys.exit(f"{CELL}: column {column['stage']} gate misses the drain line before it")
            for y in ys:
                clkgen.wire(2, before["drain"], y, column["x"], y, width=LINE)
            continue
        clkgen.wire(2, column["x"], ys[0], column["x"], ys[1], width=LINE)
        spans.setdefault(column["gate"], []).append(column["x"])

    # tracks, ports run out past the ring
    for net, xs in spans.items():
        if net not in TRACK:
            sys.exit(f"{CELL}: net {net} has no track")
        level, metal = TRACK[net]
        y = tracks[level]
        for x in xs:
            clkgen.via(x, y, min(metal, 2), max(metal, 2))
        if net in INPUTS:
            xs = xs + [-STRIPE]
        if net in OUTPUTS:
            xs = xs + [width + STRIPE]
        clkgen.wire(metal, min(xs), y, max(xs), y, width=0.3 if metal == 3 else 0.23)
        if net in INPUTS + OUTPUTS:
            if metal != 3:
                sys.exit(f"{CELL}: port {net} must leave on metal 3")
            clkgen.label(net, 3, min(xs) + 0.25 if net in INPUTS else max(xs) - 0.25, y)

    # n-well over the PMOS row with its vdd tap
    clkgen.rect("nwell", 1.0, p_bottom, width - 1.0, well_top)
    clkgen.stripe(1.4, tap_y, width - 1.4, tap_y + STRIPE, implant="nsdm")
    clkgen.label("vdd", 1, width / 2, tap_y + STRIPE / 2)

    # substrate ring
    clkgen.ring(0, STRIPE, width, top)
    clkgen.label("vss", 1, width / 2, STRIPE / 2)


def main(argv=None):
    options = arguments(CELL, argv)
    devices = read_schematic(options.schematic)
    lines, part_of = device_list(devices)
    generate(lines, options.build)
    clkgen = Layout(CELL, options.build, PARTS)
    build(clkgen, devices, part_of)
    clkgen.write(options.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
