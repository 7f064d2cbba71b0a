# ------------------------------------------------------------------------------
# crosh_bootsw.py   Placement and wiring of the bootstrapped switch
# ------------------------------------------------------------------------------
import pathlib
import sys

import gdstk

from drawing import LAYER, STRIPE, Layout, arguments, centre, generate, mos_pins, read_schematic

CELL = "crosh_bootsw"

# devices by row, pads on the top (t) or bottom (b) side; the strips run out of the other side
WELL_ROW   = (("drop", "b"), ("guard", "b"), ("release", "b"), ("reset", "t"), ("track", "t"), ("follow", "t"),
              ("switch", "t"))
TOP_ROW    = (("latch", "b"), ("charge", "b"), ("pass", "t"))
VDD_ROW    = (("kick_p", "b"), ("lift", "b"), ("rest", "b"))
GROUND_ROW = (("kick_n", "t"), ("start", "t"), ("clear", "t"))
CAPS       = ("boost", "steady", "kick")

DIFF_GAP   = 0.65   # diffusion to diffusion within a row, nsdm 0.38 apart
DEEP_IN    = 1.03   # deep n-well beyond the p-well, under its n-well ring
DEEP_OUT   = 0.4    # n-well ring beyond the deep n-well
DEEP_SPACE = 4.5    # deep n-well to an n-well of another net


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def device_list(devices):
    """Kit generator calls, one a device, pads on one side only."""
    lines = []
    for name, side in WELL_ROW + TOP_ROW + VDD_ROW + GROUND_ROW:
        device = devices[f"x{name}"]
        pads = "botc 0" if side == "t" else "topc 0"
        lines.append(f"{name} {device['model']} w {device['w']} l {device['l']} nf 1 guard 0 {pads}")
    for name in CAPS:
        device = devices[f"x{name}"]
        lines.append(f"{name} {device['model']} w {device['w']} l {device['l']}")
    return lines


class Block(Layout):
    def put(self, name, x, y):
        """Places a transistor with its diffusion's lower left corner at (x, y)."""
        diff = self.shapes(name, 0, 0)("diff")[0]
        shapes = self.place(name, x - diff[0], y - diff[1])
        strips, pads = mos_pins(shapes)
        return dict(left=strips[0], right=strips[1], pad=pads[0], diff=shapes("diff")[0],
                    outline=self.bounds(name, x - diff[0], y - diff[1]))

    def bounds(self, name, x, y):
        (x0, y0), (x1, y1) = self.cells[name].bounding_box()
        return x + x0, y + y0, x + x1, y + y1

    def width(self, name):
        diff = self.shapes(name, 0, 0)("diff")[0]
        return diff[2] - diff[0]

    def strap(self, box, y0, y1):
        """Strip extended on first metal to y0..y1."""
        self.rect("met1", box[0], min(y0, box[1]), box[2], max(y1, box[3]))


def row(block, entries, y, gaps=None):
    """Transistors left to right from x = 0, diffusion bottoms on y."""
    placed, x = {}, 0.0
    for name, _ in entries:
        placed[name] = block.put(name, x, y)
        x = placed[name]["diff"][2] + (gaps or {}).get(name, DIFF_GAP)
    return placed


# ------------------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------------------

def build(block):
    # isolated p-well row, gate net on the pads above it
    well = row(block, WELL_ROW, 0.0, gaps={"drop": 1.2})
    drop, guard, release, reset = well["drop"], well["guard"], well["release"], well["reset"]
    track, follow, switch = well["track"], well["follow"], well["switch"]
    row_top = max(device["diff"][3] for device in well.values())
    gate_y = row_top + 0.5
    gate_x0 = centre(guard["right"])[0]
    block.rect("met1", gate_x0 - 0.115, gate_y - 0.13, centre(switch["pad"])[0] + 0.145, gate_y + 0.13)
    for device in (reset, track, follow, switch):
        x = centre(device["pad"])[0]
        block.rect("met1", x - 0.115, device["pad"][1], x + 0.115, gate_y)
    for strip in (guard["right"], release["left"]):
        block.strap(strip, strip[1], gate_y)

    # well taps on the bottom plate, open on top for the gate net
    tap_bottom = -1.5
    tap_left = drop["diff"][0] - 1.2
    tap_right = switch["diff"][2] + 0.6
    block.stripe(tap_left, tap_bottom, tap_right + STRIPE, tap_bottom + STRIPE)
    for x in (tap_left, tap_right):
        block.stripe(x, tap_bottom, x + STRIPE, gate_y + 0.4)
    hole = (tap_left - 0.3, tap_bottom - 0.3, tap_right + STRIPE + 0.3, gate_y + 0.7)

    # bottom plate inside the well
    block.rect("met1", tap_left, 0.8, drop["left"][2], 1.2)
    block.rect("met1", release["right"][0], 0.0, reset["left"][2], reset["left"][3])
    for device in (reset, track, follow):
        block.strap(device["left"], tap_bottom + 0.3, device["left"][3])

    # pulldown between drop and guard, met3 down to rest
    bridge_y = drop["diff"][3] + 0.4
    block.rect("met1", drop["right"][0], bridge_y - 0.15, guard["left"][2], bridge_y + 0.15)
    for strip in (drop["right"], guard["left"]):
        block.strap(strip, strip[1], bridge_y + 0.15)
    pulldown_x = (drop["right"][0] + guard["left"][2]) / 2
    block.via(pulldown_x, bridge_y, 1, 3)

    # input between follow and switch, output from the switch's far strip
    block.rect("met1", follow["right"][0], 0.2, switch["left"][2], 0.8)
    vin_x = (follow["right"][0] + switch["left"][2]) / 2
    block.via(vin_x, 0.5, 1, 2)
    vout_y = 0.3
    block.via(centre(switch["right"])[0], vout_y, 1, 2)

    # release: reset to the release gate pad, met3 up to latch and the kick capacitor
    release_x = centre(release["pad"])[0]
    reset_x = centre(reset["right"])[0]
    pad_y = centre(release["pad"])[1]
    block.via(reset_x, centre(reset["right"])[1], 1, 2)
    block.wire(2, reset_x, centre(reset["right"])[1], reset_x, pad_y)
    block.wire(2, release_x, pad_y, reset_x, pad_y)
    block.rect("met1", release["pad"][0], pad_y - 0.28, release["pad"][2], pad_y)
    pad_y -= 0.12
    block.via(release_x, pad_y, 1, 3)

    # pass gate from the track device, met3 up to pass and down to lift and start
    pass_x = centre(track["right"])[0]
    block.via(pass_x, centre(track["right"])[1], 1, 3)

    # hold clock to drop, vdd to guard
    hld_x, hld_pad = centre(drop["pad"])[0], centre(drop["pad"])[1] - 0.12
    block.via(hld_x, hld_pad, 1, 3)
    guard_x, guard_pad = centre(guard["pad"])[0], centre(guard["pad"])[1] - 0.12
    block.via(guard_x, guard_pad, 1, 2)

    # ------------------------------------------------------------------------------
    # Deep n-well, its n-well ring and vdd taps
    # ------------------------------------------------------------------------------
    deep = (hole[0] - DEEP_IN, hole[1] - DEEP_IN, hole[2] + DEEP_IN, hole[3] + DEEP_IN)
    outer = (deep[0] - DEEP_OUT, deep[1] - DEEP_OUT, deep[2] + DEEP_OUT, deep[3] + DEEP_OUT)
    block.rect("dnwell", *deep)
    block.rect("nwell", outer[0], outer[1], hole[0], outer[3])
    block.rect("nwell", hole[2], outer[1], outer[2], outer[3])
    block.rect("nwell", outer[0], outer[1], outer[2], hole[1])
    block.rect("nwell", outer[0], hole[3], outer[2], outer[3])
    for x0, y0, x1, y1 in ((hole[0] - 0.93, hole[1] - 0.93, hole[0] - 0.5, hole[3] + 0.93),
                           (hole[2] + 0.5, hole[1] - 0.93, hole[2] + 0.93, hole[3] + 0.93),
                           (hole[0] - 0.93, hole[1] - 0.93, hole[2] + 0.93, hole[1] - 0.5)):
        block.stripe(x0, y0, x1, y1, implant="nsdm")
    # the top side's taps stop short of the gate riser
    taps_end = centre(track["right"])[0] - 1.7
    block.stripe(hole[0] - 0.5, hole[3] + 0.5, taps_end, hole[3] + 0.93, implant="nsdm")
    vdd_bottom = hole[1] - 0.715
    block.wire(2, guard_x, guard_pad, guard_x, vdd_bottom)
    block.via(guard_x, vdd_bottom, 1, 2)

    # ------------------------------------------------------------------------------
    # Top plate n-well: latch, charge and pass
    # ------------------------------------------------------------------------------
    top_well_y = deep[3] + DEEP_SPACE
    top_y = top_well_y + 1.0
    top = {}
    top["latch"] = block.put("latch", release_x - 0.585, top_y)
    top["pass"] = block.put("pass", pass_x - block.width("pass") / 2, top_y)
    between = (top["latch"]["diff"][2] + top["pass"]["diff"][0]) / 2
    top["charge"] = block.put("charge", between - block.width("charge") / 2, top_y)
    latch, charge, passing = top["latch"], top["charge"], top["pass"]

    # gate line on the pads under the row, riser down the pass strip to the well's gate bus
    line_y = centre(latch["pad"])[1]
    block.rect("met1", centre(latch["pad"])[0] - 0.145, line_y - 0.13, passing["left"][2], line_y + 0.13)
    block.strap(passing["left"], gate_y - 0.13, passing["left"][3])
    riser_x = centre(passing["left"])[0]
    if not gate_x0 < riser_x < centre(switch["pad"])[0]:
        sys.exit("crosh_bootsw: the gate riser misses the well's gate bus")

    # top plate taps above the row
    top_tap = max(device["diff"][3] for device in top.values()) + 0.9
    well_x0 = min(device["outline"][0] for device in top.values()) - 0.6
    well_x1 = max(device["outline"][2] for device in top.values()) + 1.2
    block.stripe(well_x0 + 0.3, top_tap, well_x1 - 0.3, top_tap + 0.43, implant="nsdm")
    block.rect("nwell", well_x0, top_well_y, well_x1, top_tap + 0.43 + 0.4)
    for strip in (latch["right"], charge["right"]):
        block.strap(strip, strip[1], top_tap + 0.2)
    side_x, side_y = centre(passing["right"])[0] + 0.7, centre(passing["right"])[1]
    block.via(centre(passing["right"])[0], side_y, 1, 2)
    block.wire(2, centre(passing["right"])[0], side_y, side_x, side_y)
    block.wire(2, side_x, side_y, side_x, top_tap + 0.215)
    block.via(side_x, top_tap + 0.215, 1, 2)

    # release and pass gate up from the well
    block.via(centre(latch["left"])[0], centre(latch["left"])[1], 1, 3)
    block.wire(3, release_x, pad_y, release_x, centre(latch["left"])[1])
    block.wire(3, release_x, centre(latch["left"])[1], centre(latch["left"])[0], centre(latch["left"])[1])
    pass_pad = centre(passing["pad"])[1] + 0.12
    block.rect("met1", passing["pad"][0], pass_pad - 0.1, passing["pad"][2], pass_pad + 0.16)
    block.via(centre(passing["pad"])[0], pass_pad, 1, 3)
    block.wire(3, pass_x, centre(track["right"])[1], pass_x, pass_pad)

    # charge from vdd on the ring's top taps
    charge_x, charge_y = centre(charge["left"])
    block.via(charge_x, charge_y, 1, 2)
    block.wire(2, charge_x, charge_y, charge_x, hole[3] + 0.715)
    block.wire(2, charge_x, hole[3] + 0.715, riser_x - 1.6, hole[3] + 0.715)
    block.via(riser_x - 1.6, hole[3] + 0.715, 1, 2)

    # ------------------------------------------------------------------------------
    # Boost capacitor, met3 plate on the bottom plate, met4 plate on the top plate
    # ------------------------------------------------------------------------------
    boost_x = tap_right + STRIPE / 2 - 0.15
    boost_y = hole[3] + 0.5
    (cx0, cy0), (cx1, _) = block.cells["boost"].bounding_box()
    boost = block.place("boost", boost_x + cx1, boost_y - cy0, mirror=True)
    plate = max(boost("met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    plate3 = boost("met3")[0]
    bottom_x = tap_right + STRIPE / 2
    block.via(bottom_x, gate_y, 1, 3)
    block.wire(3, bottom_x, gate_y, bottom_x, plate3[1] + 1.0, width=0.3)
    top_x = well_x0 + 1.2
    block.via(top_x, top_tap + 0.215, 1, 4)
    over_y = plate3[3] + 0.6
    block.wire(4, top_x, top_tap + 0.215, top_x, over_y)
    block.wire(4, top_x, over_y, centre(plate)[0], over_y)
    block.wire(4, centre(plate)[0], over_y, centre(plate)[0], plate[3] - 0.5)

    # ------------------------------------------------------------------------------
    # Control: lift, rest and kick_p under the ring, clear, start and kick_n on the substrate
    # ------------------------------------------------------------------------------
    p_top = deep[1] - 0.5
    # each PMOS drain strip under the line that comes down to it
    drains = {"kick_p": pulldown_x - 3.2, "lift": pass_x, "rest": pulldown_x}
    pmos, nmos = {}, {}
    for name, _ in VDD_ROW:
        diff = block.shapes(name, 0, 0)("diff")[0]
        strips, _ = mos_pins(block.shapes(name, 0, 0))
        pmos[name] = block.put(name, drains[name] - (centre(strips[0])[0] - diff[0]), p_top - (diff[3] - diff[1]))
    p_bottom = min(device["outline"][1] for device in pmos.values())
    n_top = p_bottom - 1.9
    for (p_name, _), (n_name, _) in zip(VDD_ROW, GROUND_ROW):
        x = centre(pmos[p_name]["pad"])[0]
        diff = block.shapes(n_name, 0, 0)("diff")[0]
        nmos[n_name] = block.put(n_name, x - (diff[2] - diff[0]) / 2, n_top - (diff[3] - diff[1]))
        block.rect("met1", x - 0.115, nmos[n_name]["pad"][1], x + 0.115, pmos[p_name]["pad"][3])
    kick_p, lift, rest = pmos["kick_p"], pmos["lift"], pmos["rest"]
    kick_n, start, clear = nmos["kick_n"], nmos["start"], nmos["clear"]
    block.rect("nwell", min(d["outline"][0] for d in pmos.values()) - 0.3, p_bottom,
               max(d["outline"][2] for d in pmos.values()) + 0.3, outer[1] + 0.1)

    # vdd sources up to the ring taps
    for device in pmos.values():
        block.strap(device["right"], device["right"][1], hole[1] - 0.6)

    # clock lines across the channel
    trk_y = p_bottom - 0.55
    hld_y = p_bottom - 1.15

    # kick node: inverter drains and the kick capacitor's met3 plate
    kick_x = centre(kick_p["left"])[0]
    for device in (kick_p, kick_n):
        block.via(kick_x, centre(device["left"])[1], 1, 3)
    block.wire(3, kick_x, centre(kick_n["left"])[1], kick_x, centre(kick_p["left"])[1])

    # pass gate down to lift and start
    for device in (lift, start):
        block.via(pass_x, centre(device["left"])[1], 1, 3)
    block.wire(3, pass_x, centre(start["left"])[1], pass_x, centre(track["right"])[1])

    # pulldown down to rest
    block.via(pulldown_x, centre(rest["left"])[1], 1, 3)
    block.wire(3, pulldown_x, centre(rest["left"])[1], pulldown_x, bridge_y)

    # hold clock: rest and clear pads, and down from the drop pad
    block.wire(3, hld_x, hld_pad, hld_x, hld_y)
    block.via(hld_x, hld_y, 2, 3)

    # bottom plate from clear and start, below the ground row
    low_y = min(d["diff"][1] for d in nmos.values()) - 0.5
    for strip in (clear["left"], start["right"]):
        block.strap(strip, low_y - 0.16, strip[3])
        block.via(centre(strip)[0], low_y, 1, 2)
    block.wire(2, centre(clear["left"])[0], low_y, centre(start["right"])[0], low_y)
    plate_x = (release_x + pass_x) / 2 + 0.6
    block.via(plate_x, low_y, 2, 3)
    block.wire(3, plate_x, low_y, plate_x, tap_bottom + 0.3)
    block.via(plate_x, tap_bottom + 0.3, 1, 3)

    # ground sources down to the substrate ring
    vss_y = low_y - 0.8
    for strip in (kick_n["right"], clear["right"]):
        block.strap(strip, vss_y, strip[3])

    # ------------------------------------------------------------------------------
    # Small capacitors: kick over the deep n-well beside the release line, steady
    # right of the control rows
    # ------------------------------------------------------------------------------
    # The kick capacitor is mirrored so that its strap and its met3 feed face the
    # kick inverter, and its capm stands 1.54 um clear of the release line.
    (kx0, ky0), (kx1, ky1) = block.cells["kick"].bounding_box()
    kick_cap = block.place("kick", release_x - 1.4 + kx0, deep[3] + 0.3 - ky0, mirror=True)
    kick_plate = max(kick_cap("met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    kick_plate3 = kick_cap("met3")[0]
    feed_x, feed_y = kick_plate3[0] + 0.15, centre(kick_p["left"])[1]
    block.wire(3, feed_x, feed_y, feed_x, kick_plate3[1] + 1.0, width=0.3)
    block.wire(3, feed_x, feed_y, kick_x, feed_y)
    release_y = kick_plate3[3] + 0.6
    block.via(release_x, release_y, 3, 4)
    block.wire(4, centre(kick_plate)[0], release_y, release_x, release_y)
    block.wire(4, centre(kick_plate)[0], release_y, centre(kick_plate)[0], kick_plate[3] - 0.5)

    (sx0, sy0), (_, sy1) = block.cells["steady"].bounding_box()
    steady_left = vin_x + 0.9
    steady_cy = p_top - 2.2
    steady = block.shapes("steady", steady_left - sx0, steady_cy - (sy0 + sy1) / 2)
    block.place("steady", steady_left - sx0, steady_cy - (sy0 + sy1) / 2)
    steady_plate = max(steady("met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    steady_plate3 = steady("met3")[0]
    steady_y = centre(steady_plate)[1]
    block.via(pass_x, steady_y, 3, 4)
    block.wire(4, pass_x, steady_y, centre(steady_plate)[0], steady_y)
    supply_x = hole[2] + 0.715
    supply_y = steady_plate3[1] + 0.4
    block.wire(3, steady_plate3[2] - 0.2, supply_y, steady_plate3[2] + 0.6, supply_y)
    block.wire(3, steady_plate3[2] + 0.6, supply_y, steady_plate3[2] + 0.6, hole[1] - 0.715)
    block.wire(3, supply_x, hole[1] - 0.715, steady_plate3[2] + 0.6, hole[1] - 0.715)
    block.via(supply_x, hole[1] - 0.715, 1, 3)

    # ------------------------------------------------------------------------------
    # Substrate ring, clock lines and ports
    # ------------------------------------------------------------------------------
    x0 = min(kick_cap("met3")[0][0], kick_p["outline"][0], outer[0]) - 1.0
    x1 = max(plate3[2], outer[2], steady_plate3[2]) + 1.0
    y0 = vss_y - 0.3
    y1 = max(plate3[3], top_tap + 0.83) + 1.0
    block.ring(x0, y0, x1, y1)
    block.rect("met1", kick_n["right"][0], vss_y - 0.3, kick_n["right"][2], kick_n["right"][1])
    block.rect("met1", clear["right"][0], vss_y - 0.3, clear["right"][2], clear["right"][1])

    for net, y, columns in (("trk", trk_y, (kick_p, lift)), ("hld", hld_y, (rest,))):
        for device in columns:
            x = centre(device["pad"])[0]
            block.via(x, y, 1, 2)
        block.wire(2, x0 - STRIPE - 0.6, y, max(centre(d["pad"])[0] for d in columns), y)
        block.label(net, 2, x0 - STRIPE - 0.6, y)

    block.wire(2, vin_x, 0.5, vin_x, y0 - STRIPE - 0.6)
    block.label("vin", 2, vin_x, y0 - STRIPE - 0.6)
    vout_x = centre(switch["right"])[0]
    block.wire(2, vout_x, vout_y, x1 + STRIPE + 0.6, vout_y)
    block.label("vout", 2, x1 + STRIPE + 0.6, vout_y)
    block.label("vdd", 1, (hole[0] + hole[2]) / 2, hole[1] - 0.715)
    block.label("vss", 1, (x0 + x1) / 2, y0 - STRIPE / 2)


def well_figures(block):
    """Area and perimeter of the isolated p-well and the deep n-well, from the drawn shapes."""
    def layer(name):
        return [p for p in block.top.get_polygons() if (p.layer, p.datatype) == LAYER[name]]

    deep = gdstk.boolean(layer("dnwell"), [], "or")
    well = gdstk.boolean(deep, layer("nwell"), "not")
    return [(sum(p.area() for p in shapes), sum(p.perimeter() for p in shapes)) for shapes in (well, deep)]


def main(argv=None):
    options = arguments(CELL, argv)
    lines = device_list(read_schematic(options.schematic))
    generate(lines, options.build)
    block = Block(CELL, options.build, [line.split()[0] for line in lines])
    build(block)
    (well_area, well_perimeter), (deep_area, deep_perimeter) = well_figures(block)
    print(f"{CELL}: p-well {well_area:.1f} um2 {well_perimeter:.1f} um, "
          f"deep n-well {deep_area:.1f} um2 {deep_perimeter:.1f} um")
    block.write(options.gds)
    pathlib.Path(options.gds).with_suffix(".wells").write_text(
        f"p_well_area_um2 = {well_area:.3f}\np_well_perimeter_um = {well_perimeter:.3f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
