# ------------------------------------------------------------------------------
# crosh_th.py   Single-channel macro from the drawn blocks
# ------------------------------------------------------------------------------
import pathlib
import sys

from drawing import Macro, arguments

CELL = "crosh_th"
LEAVES = ("crosh_core", "crosh_bootsw", "crosh_clkgen", "crosh_bias")

RING      = 3.0    # supply ring width
SPACE     = 1.0    # vss ring to vdd ring
CLEAR     = 2.0    # blocks to the vdd ring, above and below
SIDE      = 3.2    # core to the vdd ring, room for the pd line on the right
INSET     = 0.425  # a leaf's substrate ring stripe, centre to the leaf's outline
CHANNEL   = 4.0    # between the switches, for the clock tree
SPLIT     = 1.0    # hld drops either side of the axis
HOLD_RISE = 1.2    # hold lines above the core's top edge
HOLD_GAP  = 4.0    # hold lines to the switch row
HOLD_OUT  = 1.7    # hold drop beyond the switch's vout end
VIN_RISE  = 1.5    # input lines above the switch row
VIN_GAP   = 3.2    # switch row to the clock generator
BIAS_GAP  = 5.0    # bias block to the core
LOW       = 2.9    # pd and ibias under the core's edge
JOG       = 1.4    # nbias under the core's edge
SLEEP_LOW = 2.1    # sleep under the nbias jog, clear of pd
SLEEP_PIN = 1.1    # sleep line and pin under the core's edge
SLEEP_X   = 1.5    # sleep rises clear of the nbias riser on the axis
PIN       = 1.0    # signal pin width
RISER     = 6.0    # vdd riser to vss riser
OUT_Y     = 70.0   # outputs leave at mid-height of the core's output lines


def main(argv=None):
    options = arguments(CELL, argv)
    top = Macro(CELL, pathlib.Path(options.gds).parent, LEAVES)
    size = {leaf: top.cells[leaf].bounding_box() for leaf in LEAVES[1:]}

    # ------------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------------
    core = top.put("crosh_core", 0, 0)
    core_top = core.box[3]

    # switches above the hold array's end, mirrored about the axis, inputs up
    (sx0, _), (_, sy1) = size["crosh_bootsw"]
    hold_y = core_top + HOLD_RISE
    switch_x = CHANNEL / 2 - sx0
    switch_y = hold_y + HOLD_GAP + sy1
    switch_p = top.put("crosh_bootsw", -switch_x, switch_y, flip_x=True, flip_y=True)
    switch_n = top.put("crosh_bootsw", switch_x, switch_y, flip_y=True)

    # clock generator over the switch row, outputs facing the axis and clear
    # of the right-hand hld drop
    (_, gy0), (gx1, _) = size["crosh_clkgen"]
    clkgen_y = switch_n.box[3] + VIN_GAP - gy0
    clkgen = top.put("crosh_clkgen", CHANNEL / 2 + 0.6 + gx1, clkgen_y, flip_x=True)

    # bias block under the core, flush with its right edge
    _, (bx1, by1) = size["crosh_bias"]
    bias = top.put("crosh_bias", core.box[2] - bx1, core.box[1] - BIAS_GAP - by1)

    # ------------------------------------------------------------------------------
    # Rings
    # ------------------------------------------------------------------------------
    # vss outermost and vdd inside it, each side a pin. The clock generator's
    # supplies rise straight to the top sides.
    inner = (core.box[0] - SIDE, bias.box[1] - CLEAR, core.box[2] + SIDE, clkgen.box[3] + CLEAR)
    middle = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    outer = (middle[0] - SPACE - RING, middle[1] - SPACE - RING, middle[2] + SPACE + RING, middle[3] + SPACE + RING)
    vdd_x = (inner[0] - RING / 2, inner[2] + RING / 2)
    vss_x = (outer[0] + RING / 2, outer[2] - RING / 2)
    vdd_top, vss_top, vss_bottom = inner[3] + RING / 2, outer[3] - RING / 2, outer[1] + RING / 2

    _, supply_x, supply_y = clkgen.port("vdd")
    ground_x = supply_x + RISER
    top.supply_ring("vdd", middle, RING)
    top.supply_ring("vss", outer, RING)

    top.via(supply_x, supply_y, 1, 2)
    top.wire(2, supply_x, supply_y, supply_x, vdd_top)
    top.via(supply_x, vdd_top, 2, 4)
    top.wire(1, ground_x, clkgen.box[3] - INSET, ground_x, vss_top, width=0.6)
    top.via(ground_x, vss_top, 1, 4)

    # ------------------------------------------------------------------------------
    # Block supplies
    # ------------------------------------------------------------------------------
    # core: vss on its bottom stripe out to both sides, vdd from the left
    _, _, ground_y = core.port("vss")
    for side, x in ((0, core.box[0] + INSET), (1, core.box[2] - INSET)):
        top.wire(1, x, ground_y, vss_x[side], ground_y, width=0.6)
        top.via(vss_x[side], ground_y, 1, 4)
    _, x, y = core.port("vdd")
    top.via(x, y, 1, 2)
    top.wire(2, x, y, vdd_x[0], y)
    top.via(vdd_x[0], y, 2, 4)

    # switches: vss along the ring stripe on the input side, vdd on metal 4 out
    # over the block, clear of its metal 4
    for side, switch in ((0, switch_p), (1, switch_n)):
        _, x, y = switch.port("vss")
        top.wire(1, x, y, vss_x[side], y, width=0.6)
        top.via(vss_x[side], y, 1, 4)
        _, x, y = switch.port("vdd")
        top.via(x, y, 1, 4)
        top.wire(4, x, y, vdd_x[side], y)

    # bias block: vdd to the right, vss down
    _, x, y = bias.port("vdd")
    top.via(x, y, 1, 2)
    top.wire(2, x, y, vdd_x[1], y)
    top.via(vdd_x[1], y, 2, 4)
    _, x, y = bias.port("vss")
    top.wire(1, x, y, x, vss_bottom, width=0.6)
    top.via(x, vss_bottom, 1, 4)

    # ------------------------------------------------------------------------------
    # Hold nodes
    # ------------------------------------------------------------------------------
    # Each vout drops outside its switch and runs under the switch row to the
    # top of the core's hold vertical, which ends 2.5 um under the core's edge.
    for net, switch in (("holdp", switch_p), ("holdn", switch_n)):
        _, x, y = switch.port("vout")
        _, core_x, _ = core.port(net)
        drop_x = x + HOLD_OUT if x > 0 else x - HOLD_OUT
        top.wire(2, x, y, drop_x, y, keep_out=True)
        top.via(drop_x, y, 2, 4)
        top.wire(4, drop_x, y, drop_x, hold_y, keep_out=True)
        top.wire(4, drop_x, hold_y, core_x, hold_y, keep_out=True)
        top.wire(4, core_x, hold_y, core_x, core_top - 2.8, keep_out=True)
        top.text(net, 4, (drop_x + core_x) / 2, hold_y)
    top.hold_array(core)

    # ------------------------------------------------------------------------------
    # Clock tree
    # ------------------------------------------------------------------------------
    # trk runs down the axis on metal 3 to a metal 2 bar across the channel. hld
    # comes down the axis on metal 4 over it, splits into two drops either side
    # and lands on its own bars, so both switches see the same route.
    _, _, trk_y = clkgen.port("trk")
    _, _, hld_y = clkgen.port("hld")
    _, tap_x, trk_tap = switch_n.port("trk")
    _, _, hld_tap = switch_n.port("hld")
    edge = clkgen.box[0] + 0.4
    split_y = trk_y - 1.2

    top.wire(3, edge, trk_y, 0, trk_y)
    top.wire(3, 0, trk_y, 0, trk_tap)
    top.via(0, trk_tap, 2, 3)
    top.wire(2, -tap_x, trk_tap, tap_x, trk_tap)
    top.text("trk", 3, 0, (trk_y + trk_tap) / 2)
    top.wire(3, edge, hld_y, 0, hld_y)
    top.via(0, hld_y, 3, 4)
    top.wire(4, 0, hld_y, 0, split_y)
    top.wire(4, -SPLIT, split_y, SPLIT, split_y)
    for x in (-SPLIT, SPLIT):
        top.wire(4, x, split_y, x, hld_tap)
        top.via(x, hld_tap, 2, 4)
        top.wire(2, x, hld_tap, tap_x if x > 0 else -tap_x, hld_tap)
    top.text("hld", 4, 0, hld_y - 1.0)

    # ------------------------------------------------------------------------------
    # Bias and power-down
    # ------------------------------------------------------------------------------
    # nbias rises on metal 4 over the bias block's buses and jogs to the core's
    # pin. pd and ibias leave below the jog, pd to the right and ibias to the left.
    low_y = core.box[1] - LOW
    jog_y = core.box[1] - JOG
    _, x, y = bias.port("nbias")
    _, core_x, core_y = core.port("nbias")
    top.via(x, y, 3, 4)
    top.wire(4, x, y, x, jog_y)
    top.wire(4, x, jog_y, core_x, jog_y)
    top.wire(4, core_x, jog_y, core_x, core_y)
    top.via(core_x, core_y, 3, 4)

    # ibias rises on metal 4, because a riser on metal 3 would cross any bias
    # bus that reaches past its pin
    _, x, y = bias.port("ibias")
    top.via(x, y, 3, 4)
    top.wire(4, x, y, x, low_y)
    top.via(x, low_y, 3, 4)
    top.wire(3, x, low_y, inner[0] + 1.0, low_y)
    top.pin("ibias", 3, outer[0], low_y - PIN / 2, inner[0] + 1.0, low_y + PIN / 2)

    # pd up the right-hand channel to the clock generator. It lands 0.65 um out
    # from its port and the clk line turns up 1.95 um out, so it passes under
    # the clk line on metal 2.
    _, x, y = bias.port("pd")
    pd_x = core.box[2] + 1.6
    top.wire(3, x, y, x, low_y)
    top.wire(3, x, low_y, inner[2] - 1.0, low_y)
    top.pin("pd", 3, inner[2] - 1.0, low_y - PIN / 2, outer[2], low_y + PIN / 2)
    top.via(pd_x, low_y, 2, 3)
    _, in_x, pd_y = clkgen.port("pd")
    top.wire(2, pd_x, low_y, pd_x, pd_y)
    top.wire(2, pd_x, pd_y, in_x + 0.65, pd_y)
    top.via(in_x + 0.65, pd_y, 2, 3)
    top.wire(3, in_x, pd_y, in_x + 0.65, pd_y, width=0.5)

    # sleep drops on metal 3 under the nbias jog, crosses it once, and rises
    # past the axis so that its run to the pin keeps 1.4 um from pd
    _, x, y = core.port("sleep")
    drop_y = core.box[1] - SLEEP_LOW
    sleep_y = core.box[1] - SLEEP_PIN
    top.wire(3, x, y, x, drop_y)
    top.wire(3, x, drop_y, SLEEP_X, drop_y)
    top.wire(3, SLEEP_X, drop_y, SLEEP_X, sleep_y)
    top.wire(3, SLEEP_X, sleep_y, inner[2] - 1.0, sleep_y)
    top.pin("sleep", 3, inner[2] - 1.0, sleep_y - PIN / 2, outer[2], sleep_y + PIN / 2)

    # ------------------------------------------------------------------------------
    # Signal pins
    # ------------------------------------------------------------------------------
    _, x, y = clkgen.port("clk")
    clk_x = x + 1.95
    top.wire(3, x, y, clk_x, y)
    top.wire(3, clk_x, y, clk_x, inner[3] - 1.0)
    top.pin("clk", 3, clk_x - PIN / 2, inner[3] - 1.0, clk_x + PIN / 2, outer[3])

    vin_y = switch_n.box[3] + VIN_RISE
    for net, switch, side in (("vinp", switch_p, 0), ("vinn", switch_n, 1)):
        _, x, y = switch.port("vin")
        top.via(x, y - 0.15, 2, 3)
        top.wire(3, x, y - 0.15, x, vin_y)
        edge_x = inner[0] + 1.0 if side == 0 else inner[2] - 1.0
        top.wire(3, x, vin_y, edge_x, vin_y)
        top.pin(net, 3, outer[2 * side], vin_y - PIN / 2, edge_x, vin_y + PIN / 2)

    # The core is mirrored about its axis, so its outer left line carries voutp.
    _, out_x, _ = core.port("voutn")
    for net, x, side in (("voutp", -out_x, 0), ("voutn", out_x, 1)):
        edge_x = inner[0] + 1.0 if side == 0 else inner[2] - 1.0
        top.wire(3, x, OUT_Y, edge_x, OUT_Y)
        top.pin(net, 3, outer[2 * side], OUT_Y - PIN / 2, edge_x, OUT_Y + PIN / 2)

    top.write(options.gds)
    top.write_abstract(pathlib.Path(options.gds).with_suffix(".abstract"))
    width, height = outer[2] - outer[0], outer[3] - outer[1]
    print(f"{CELL}: outline ({outer[0]:.3f}, {outer[1]:.3f}) to ({outer[2]:.3f}, {outer[3]:.3f}), "
          f"{width:.2f} by {height:.2f} um, {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
