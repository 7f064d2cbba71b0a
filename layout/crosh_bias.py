# ------------------------------------------------------------------------------
# crosh_bias.py   Placement and wiring of the bias block
# ------------------------------------------------------------------------------
import sys

from drawing import (GAP, STRIPE, VIA, Layout, arguments, centre, generate, group, heads, mos_pins,
                     read_schematic, resistor_line)

CELL = "crosh_bias"
PARTS = ("diode", "switch", "off", "pd_n", "pd_p", "rd")

# device row, left to right, as (part, instance)
ROW = [("diode", "xmd"), ("switch", "xmsw"), ("off", "xmoff"), ("pd_n", "xmpdn"), ("pd_p", "xmpdp")]

# nets on the buses above the row, lowest first, and the pins that reach them
BUSES = {
    "ibias": [("diode", "left"), ("diode", "gate"), ("switch", "left")],
    "nbias": [("switch", "right"), ("off", "left")],
    "pd_b":  [("switch", "gate"), ("pd_n", "right"), ("pd_p", "left")],
    "pd":    [("off", "gate"), ("pd_n", "gate"), ("pd_p", "gate")],
}

# pins tied down to the stripe under the row
GROUNDED = [("off", "right"), ("pd_n", "left")]

SPACE = 2.0    # ring to ring along the row
EXIT  = 0.5    # pin exit beyond a device's outline
PITCH = 1.0    # bus to bus


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def device_list(devices):
    """Kit generator calls, one a cell, gate contact on top and the guard ring's bottom on metal 1."""
    lines = []
    for part, name in ROW:
        size = group(devices, name, CELL)
        lines.append(f"{part} {size['model']} w {size['w']} l {size['l']} nf 1 botc 0 viagb 100")
    chain = group(devices, r"xrd_\d+", CELL)
    lines.append(resistor_line("rd", chain, len(chain["names"]) + 2))
    return lines, len(chain["names"])


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def build(bias, strips):
    rd_w, rd_h = bias.size("rd")
    chain = heads(bias.place("rd", 0, 0))
    if len(chain) != strips + 2 or strips % 2:
        sys.exit("crosh_bias: R_D needs an even number of strips")
    head_top = max(box[3] for box in bias.shapes("rd", 0, 0)("met1"))

    # R_D in series, first strip's top head on the diode's source, dummies at the ends
    for index in range(1, strips):
        a, b = chain[index], chain[index + 1]
        y = a[1] if index % 2 else a[2]
        bias.rect("met1", a[0], y - 0.5, b[0], y + 0.5)
    stripe_y = rd_h / 2 + GAP
    bottom_y = -rd_h / 2 - GAP - STRIPE
    for x, low, high in (chain[0], chain[-1]):
        bias.rect("met1", x - 1.0, bottom_y + STRIPE / 2, x + 1.0, low)
        bias.rect("met1", x - 1.0, high, x + 1.0, stripe_y + STRIPE / 2)
    bias.rect("met1", chain[strips][0] - 1.0, chain[strips][2], chain[strips][0] + 1.0, stripe_y + STRIPE / 2)

    # device row on a common base above the stripe
    base = stripe_y + STRIPE + 1.0
    pins, bars = {}, {}
    x = chain[1][0] - EXIT
    for index, (part, _) in enumerate(ROW):
        width, height = bias.size(part)
        if index:
            x += width / 2
        else:
            x -= width / 2
        y = base + height / 2
        strips_, pads = mos_pins(bias.place(part, x, y))
        left, right = strips_[0], strips_[-1]
        bar = min(pads, key=lambda box: box[1])
        gate = max(pads, key=lambda box: box[1])
        bars[part] = bar
        exit_left, exit_right = x - width / 2 - EXIT, x + width / 2 + EXIT
        strip_y = centre(left)[1]
        bias.rect("met1", exit_left - 0.16, strip_y - 0.16, left[2], strip_y + 0.16)
        bias.rect("met1", right[0], strip_y - 0.16, exit_right + 0.16, strip_y + 0.16)
        gate_x, _ = centre(gate)
        bias.rect("met1", gate_x - 0.16, gate[1], gate_x + 0.16, y + height / 2 + EXIT + 0.16)
        pins[part] = dict(left=(exit_left, strip_y), right=(exit_right, strip_y),
                          gate=(gate_x, y + height / 2 + EXIT), top=y + height / 2)
        x += width / 2 + SPACE
    right_edge = x - SPACE

    # guard ring bars: NMOS down to the stripe, the PMOS ring and source on vdd
    for part, _ in ROW[:-1]:
        bar = bars[part]
        bias.rect("met1", bar[0], stripe_y + STRIPE / 2, bar[2], bar[3])
    bar = bars["pd_p"]
    source_x, source_y = pins["pd_p"]["right"]
    bias.rect("met1", source_x - 0.16, bar[1], source_x + 0.16, source_y + 0.16)
    bias.rect("met1", bar[0], bar[1], source_x + 0.16, bar[3])
    bias.label("vdd", 1, centre(bar)[0], centre(bar)[1])

    # pin exits on metal 2, buses on metal 3
    for part, side in GROUNDED:
        px, py = pins[part][side]
        bias.via(px, py, 1, 2)
        bias.wire(2, px, stripe_y + STRIPE / 2, px, py)
        bias.via(px, stripe_y + STRIPE / 2, 1, 2)
    bus_y = max(pin["top"] for pin in pins.values()) + 2 * EXIT + 1.0
    for net, taps in BUSES.items():
        xs = []
        for part, side in taps:
            px, py = pins[part][side]
            bias.via(px, py, 1, 2)
            bias.wire(2, px, py, px, bus_y)
            bias.via(px, bus_y, 2, 3)
            xs.append(px)
        bias.wire(3, min(xs), bus_y, max(xs), bus_y)
        if net != "pd_b":
            bias.label(net, 3, min(xs), bus_y)
        bus_y += PITCH

    # diode source down to the top of R_D
    px, py = pins["diode"]["right"]
    head_x, _, head_y = chain[1]
    if abs(px - head_x) > 1.0:
        sys.exit("crosh_bias: the diode's source misses the head of R_D")
    bias.via(px, py, 1, 2)
    bias.wire(2, px, head_y, px, py)
    bias.via(px, head_y, 1, 2)

    # substrate ties: stripe under the row and the ring
    half = max(rd_w / 2, right_edge, -chain[1][0] + EXIT + bias.size("diode")[0]) + 1.0
    top = bus_y - PITCH + VIA[2][2] / 2 + 1.0
    bias.stripe(-half, stripe_y, half, stripe_y + STRIPE)
    bias.ring(-half, bottom_y + STRIPE, half, top)
    bias.label("vss", 1, 0, bottom_y + STRIPE / 2)
    if head_top > stripe_y:
        sys.exit("crosh_bias: R_D reaches the stripe")


def main(argv=None):
    options = arguments(CELL, argv)
    lines, strips = device_list(read_schematic(options.schematic))
    generate(lines, options.build)
    bias = Layout(CELL, options.build, PARTS)
    build(bias, strips)
    bias.write(options.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
