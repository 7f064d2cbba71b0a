# ------------------------------------------------------------------------------
# crosh_iq.py   Floorplan and wiring of the I/Q pair
# ------------------------------------------------------------------------------
import pathlib
import sys

from drawing import Macro, arguments, snap

CELL = "crosh_iq"
LEAVES = ("crosh_clkgen", "crosh_bias", "crosh_bootsw", "crosh_core")

# rings on metal 4, vss outside vdd
RING  = 3.0
SPACE = 1.0
INNER = 2 * RING + SPACE

# columns from the macro's left edge
TRK_X  = 8.6     # trk trunk
HLD_X  = 9.8     # hld trunk
DROP_X = 11.0    # trk tap back down to metal 2
LEAF_X = 12.2    # switches and clock generator
JOG    = 1.5     # switch outline to the hold jogs, and the jogs to the core
RISER  = 0.6     # core's vdd riser, left of the core's outline

# rows
AXIS_GAP = 2.0   # bias block to each core
STACK    = 2.0   # switch to switch
BAR      = 6.5   # trunk junction, half length, clear of the clock generator
TAP      = 0.3   # plain metal 2 each side of a trunk tap

# hold lines across the core's load band, in core coordinates. Metal 3 over
# the load resistors needs no shield there, because the poly lies deep and the
# resistor heads are 5 um off, about 0.02 fF to each chain node.
HOLD_Y = {"p": 104.0, "n": 90.0}

# core exits in core coordinates
OUT_Y  = {"voutp": 80.0, "voutn": 82.6}
VSS_Y  = 70.0

# ring stripe centres inside the leaf outlines
SWITCH_STRIPE = 1.06
CORE_STRIPE   = 0.425

LINE = 0.3       # clock and hold lines
SIGNAL = 0.4     # other signal lines
PIN = 1.0        # signal pin width

RESISTOR = "sky130_fd_pr__res_generic_m2"


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def route_lengths(path):
    """Lengths of the metal 2 resistors in the netlist, by lower-case name."""
    lengths = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0][0] in "rR" and fields[3] == RESISTOR:
            sizes = dict(field.split("=") for field in fields[4:] if "=" in field)
            lengths[fields[0].lower()] = float(sizes["l"])
    return lengths


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def strap(macro, x, y, ring_x, level):
    """Leaf supply across to a ring: vdd on metal 4 onto the inner ring, vss on metal 3 under it and up
    onto the outer one."""
    macro.via(x, y, 1, level)
    macro.wire(level, x, y, ring_x, y)
    if level < 4:
        macro.via(ring_x, y, level, 4)


def edge_pin(macro, net, y, x_from, right):
    """Metal 3 signal from a leaf out under the rings to the macro's edge."""
    macro.wire(3, x_from, y, right - INNER if right else INNER, y, width=SIGNAL)
    if right:
        macro.pin(net, 3, right - INNER - 0.5, y - PIN / 2, right, y + PIN / 2)
    else:
        macro.pin(net, 3, 0, y - PIN / 2, INNER + 0.5, y + PIN / 2)


# ------------------------------------------------------------------------------
# One channel, I above the axis and Q mirrored below
# ------------------------------------------------------------------------------

def channel(macro, sign, suffix, core_x, core_y, right, top_y, rings):
    flip = sign < 0
    core = macro.put("crosh_core", core_x, sign * core_y, flip_y=flip)
    sheet = macro.cells["crosh_bootsw"].bounding_box()
    (_, vout_y), = [label.origin for label in macro.cells["crosh_bootsw"].labels if label.text == "vout"]
    switch_x = LEAF_X - sheet[0][0]

    # switches stacked so that their hold outputs straddle the two hold lines
    pitch = sheet[1][1] - sheet[0][1] + STACK
    reach = (pitch - HOLD_Y["p"] + HOLD_Y["n"]) / 2
    low = core_y + HOLD_Y["n"] - reach - vout_y
    switches = {side: macro.put("crosh_bootsw", switch_x, sign * (low + index * pitch), flip_y=flip)
                for index, side in enumerate("np")}

    # hold lines: jog beside the switch, then across the load band to the
    # core's vertical. The p line runs on as far as the n line, so the two
    # carry the same wiring.
    jog_x = switches["n"].box[2] + JOG
    far = core.port("holdn")[1]
    for side, switch in switches.items():
        _, x, y = switch.port("vout")
        band = sign * (core_y + HOLD_Y[side])
        hold_x = core.port(f"hold{side}")[1]
        end = far - 1.0 if side == "p" else far
        macro.wire(2, x, y, jog_x, y, keep_out=True)
        macro.via(jog_x, y, 2, 3)
        macro.wire(3, jog_x, y, jog_x, band, width=LINE, keep_out=True)
        macro.wire(3, jog_x, band, end, band, width=LINE, keep_out=True)
        macro.via(hold_x, band, 3, 4)
    macro.hold_array(core)

    # trunk segments: junction to the n switch, then on to the p switch
    lengths = {}
    for net, x in (("trk", TRK_X), ("hld", HLD_X)):
        start, near = BAR, net
        for side in "np":
            tap = abs(switches[side].port(net)[2])
            name = f"r{net}_{suffix}" if side == "n" else f"r{net}_p{suffix}"
            far = f"{net}_{side}{suffix}"
            lengths[name] = macro.resistor(x, sign * start, x, sign * (tap - TAP), near, far)
            start, near = tap + TAP, far

    # taps: hld straight in on metal 2, trk over the hld trunk on metal 3
    for side, switch in switches.items():
        _, x, y = switch.port("hld")
        macro.wire(2, HLD_X, y, x, y, width=LINE)
        macro.text(f"hld_{side}{suffix}", 2, (HLD_X + x) / 2, y)
        _, x, y = switch.port("trk")
        macro.via(TRK_X, y, 2, 3)
        macro.wire(3, TRK_X, y, DROP_X, y, width=LINE)
        macro.via(DROP_X, y, 2, 3)
        macro.wire(2, DROP_X, y, x, y)
        macro.text(f"trk_{side}{suffix}", 2, (DROP_X + x) / 2, y)

    # inputs leave on the switch's far side and run out to the left edge
    for side, switch in switches.items():
        _, x, y = switch.port("vin")
        edge = switch.box[1] if sign > 0 else switch.box[3]
        y_pin = edge - sign * 0.6
        macro.wire(2, x, y, x, y_pin)
        macro.via(x, y_pin, 2, 3)
        edge_pin(macro, f"vin{side}_{suffix}", y_pin, x, None)

    # outputs from the core's right-hand verticals, over the other output on
    # metal 4, and down again before the rings
    for net, offset in OUT_Y.items():
        _, x, _ = core.port(net)
        y = sign * (core_y + offset)
        out_x = core.box[2] + 0.3
        macro.via(x, y, 3, 4)
        macro.wire(4, x, y, out_x, y, width=SIGNAL)
        macro.via(out_x, y, 3, 4)
        edge_pin(macro, f"{net}_{suffix}", y, out_x, right)

    # supplies: switches to the left rings, core to the right ones, vss from
    # each leaf's ring stripe
    vdd_x, vss_x = rings
    for switch in switches.values():
        _, x, y = switch.port("vdd")
        strap(macro, x, y, vdd_x[0], 4)
        strap(macro, switch.box[0] + SWITCH_STRIPE, y + sign * 17.5, vss_x[0], 3)
    # core vdd on metal 2 out to the core's edge and up past the hold lines to
    # the ring's far side, because on metal 4 it would cross the hold lines
    _, x, y = core.port("vdd")
    riser_x = core.box[0] - RISER
    far_y = sign * (top_y - RING - SPACE - RING / 2)
    macro.via(x, y, 1, 2)
    macro.wire(2, x, y, riser_x, y)
    macro.wire(2, riser_x, y, riser_x, far_y)
    macro.via(riser_x, far_y, 2, 4)
    strap(macro, core.box[2] - CORE_STRIPE, sign * (core_y + VSS_Y), vss_x[1], 3)
    return core, lengths


# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

def build(macro, schematic):
    clkgen_box = macro.cells["crosh_clkgen"].bounding_box()
    bias_box = macro.cells["crosh_bias"].bounding_box()
    sheet = macro.cells["crosh_bootsw"].bounding_box()
    core_box = macro.cells["crosh_core"].bounding_box()

    # axis row: clock generator under the switches, turned so that trk and
    # hld face the trunk, and the bias block centred under the cores
    clkgen = macro.put("crosh_clkgen", LEAF_X + clkgen_box[1][0], -(clkgen_box[0][1] + clkgen_box[1][1]) / 2,
                       flip_x=True)
    core_x = LEAF_X + (sheet[1][0] - sheet[0][0]) + 2 * JOG - core_box[0][0]
    bias = macro.put("crosh_bias", core_x, -(bias_box[0][1] + bias_box[1][1]) / 2, flip_x=True)
    core_y = bias.box[3] + AXIS_GAP - core_box[0][1]
    right = snap(core_x + core_box[1][0] + SPACE + INNER)
    top = snap(core_y + core_box[1][1] + SPACE + INNER)
    rings = ((RING + SPACE + RING / 2, right - RING - SPACE - RING / 2), (RING / 2, right - RING / 2))

    cores, lengths = {}, {}
    for sign, suffix in ((1, "i"), (-1, "q")):
        cores[suffix], drawn = channel(macro, sign, suffix, core_x, core_y, right, top, rings)
        lengths.update(drawn)

    # trunk junction: plain metal 2 across the axis, fed from the clock
    # generator's outputs
    for net, x in (("trk", TRK_X), ("hld", HLD_X)):
        macro.wire(2, x, -BAR + 0.4, x, BAR - 0.4, width=0.32)
        _, port_x, y = clkgen.port(net)
        macro.wire(3, x, y, port_x, y, width=LINE)
        macro.via(x, y, 2, 3)

    # clk rises on metal 4 past pd, then runs over the clock generator's top
    # ring, clear of its metal 3, and out to the left edge
    _, x, y = clkgen.port("clk")
    riser = clkgen.box[2] + 0.7
    clk_y = clkgen.box[3] - 0.6
    macro.wire(3, x, y, riser, y, width=LINE)
    macro.via(riser, y, 3, 4)
    macro.wire(4, riser, y, riser, clk_y, width=SIGNAL)
    macro.via(riser, clk_y, 3, 4)
    edge_pin(macro, "clk", clk_y, riser, None)

    # pd from the right edge along the bias block's own pd bus, and on to the
    # clock generator
    _, x, y = clkgen.port("pd")
    pd_x = riser + 1.3
    _, bus_x, bus_y = bias.port("pd")
    macro.wire(3, x, y, pd_x, y, width=SIGNAL)
    macro.wire(3, pd_x, y, pd_x, bus_y, width=SIGNAL)
    macro.wire(3, pd_x, bus_y, bus_x, bus_y, width=SIGNAL)
    edge_pin(macro, "pd", bus_y, bus_x, right)
    _, x, y = bias.port("ibias")
    edge_pin(macro, "ibias", y, x, right)

    # nbias: the bias bus out to the axis of the cores, one metal 4 trunk
    # from core to core between vss shields
    _, x, y = bias.port("nbias")
    macro.wire(3, core_x, y, x, y, width=SIGNAL)
    macro.via(core_x, y, 3, 4)
    ends = [cores[suffix].port("nbias")[2] for suffix in "iq"]
    macro.wire(4, core_x, ends[0], core_x, ends[1], width=SIGNAL)
    for end in ends:
        macro.via(core_x, end, 3, 4)
    stripe = core_y + 0.3
    for offset in (-1.5, 1.5):
        macro.wire(4, core_x + offset, stripe, core_x + offset, -stripe, width=SIGNAL)
        for y in (stripe, -stripe):
            macro.via(core_x + offset, y, 1, 4)

    # sleep: a metal 4 trunk from core to core outside the left nbias shield,
    # and out along the axis to the right edge under the nbias lines
    ends = [cores[suffix].port("sleep") for suffix in "iq"]
    sleep_x = ends[0][1]
    macro.wire(4, sleep_x, ends[0][2], sleep_x, ends[1][2], width=SIGNAL)
    for _, x, y in ends:
        macro.via(x, y, 3, 4)
    macro.via(sleep_x, 0.0, 3, 4)
    edge_pin(macro, "sleep", 0.0, sleep_x, right)

    # supplies: clock generator straight to the pins, bias to the right rings
    vdd_x, vss_x = rings
    _, x, y = clkgen.port("vdd")
    strap(macro, x, y, vdd_x[0], 4)
    _, x, y = clkgen.port("vss")
    strap(macro, x, y, vss_x[0], 3)
    _, x, y = bias.port("vdd")
    strap(macro, x, y, vdd_x[1], 4)
    _, x, y = bias.port("vss")
    strap(macro, x + 20.0, y, vss_x[1], 3)   # clear of the nbias shields

    # rings, vss outside vdd, each side a pin
    for index, net in enumerate(("vss", "vdd")):
        inset = index * (RING + SPACE)
        macro.supply_ring(net, (inset, -top + inset, right - inset, top - inset), RING)

    # drawn lengths against the netlist
    misses = [f"{name} drawn {length:.3f} um, netlist {schematic.get(name)}" for name, length in sorted(lengths.items())
              if abs(schematic.get(name, 0) - length) > 0.005]
    if misses:
        sys.exit(f"{CELL}: trunk lengths differ from the netlist: " + "; ".join(misses))
    return right, top, lengths


def main(argv=None):
    options = arguments(CELL, argv)
    macro = Macro(CELL, pathlib.Path(options.gds).parent, LEAVES)
    right, top, lengths = build(macro, route_lengths(options.schematic))
    macro.write(options.gds)
    macro.write_abstract(pathlib.Path(options.gds).with_suffix(".abstract"))
    pathlib.Path(options.gds).with_suffix(".resistors").write_text("".join(
        f"{x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} {first} {second}\n"
        for (x0, y0, x1, y1), first, second in macro.resistors))
    print(f"{CELL}: outline {right:.2f} by {2 * top:.2f} um, area {right * 2 * top:,.0f} um2")
    for name, length in sorted(lengths.items()):
        print(f"  {name:8s} {length:8.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
