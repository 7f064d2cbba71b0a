# ------------------------------------------------------------------------------
# drawing.py   Layers, vias, schematic reader and kit devices
# ------------------------------------------------------------------------------
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff":  (65, 20), "tap":   (65, 44),
    "poly":  (66, 20), "licon": (66, 44), "npc":   (95, 20),
    "nsdm":  (93, 44), "psdm":  (94, 20),
    "li1":   (67, 20), "mcon":  (67, 44),
    "met1":  (68, 20), "via1":  (68, 44),
    "met2":  (69, 20), "via2":  (69, 44),
    "met3":  (70, 20), "via3":  (70, 44),
    "met4":  (71, 20), "via4":  (71, 44),
    "met5":  (72, 20),
    "met2_resistor": (69, 13),
}

# via cut, then the pads on the metal below and above, wide enough for the
# enclosure on two adjacent sides and for the minimum area
VIA  = {1: (0.15, 0.32, 0.37), 2: (0.20, 0.37, 0.50), 3: (0.20, 0.50, 0.50), 4: (0.80, 1.18, 1.60)}
WIRE = {1: 0.32, 2: 0.32, 3: 0.40, 4: 0.60, 5: 1.60}

STRIPE  = 0.6   # substrate tie width
GAP     = 0.8   # device outline to the next stripe
KEEPOUT = 1.6   # metal 5 keep-out beyond what it covers, a grid strap's width

MAGIC_RC = "sky130A/libs.tech/magic/sky130A.magicrc"
GENERATOR = pathlib.Path(__file__).with_name("crosh_devices.tcl")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_schematic(path):
    """Kit devices of a subcircuit by lower-case instance name, with their sizes."""
    devices = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        index = fields.index(model)
        sizes = dict(field.split("=") for field in fields[index + 1:])
        devices[fields[0].lower()] = dict(model=model, nets=fields[1:index],
                                          **{key: float(value) for key, value in sizes.items()})
    return devices


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def group(devices, pattern, cell="layout"):
    """Devices whose names match, which must share one model and size."""
    names = sorted((name for name in devices if re.fullmatch(pattern, name)), key=natural)
    sizes = {(devices[name]["model"], devices[name].get("w"), devices[name].get("l")) for name in names}
    if not names or len(sizes) != 1:
        sys.exit(f"{cell}: {pattern} needs one size, read {sorted(sizes, key=str)}")
    model, width, length = sizes.pop()
    return dict(names=names, model=model, w=width, l=length)


def resistor_line(cell, parts, count):
    """Generator call of a res_high_po chain, named by its kit width."""
    suffix = f"{parts['w']:.2f}".replace(".", "p")
    return f"{cell} {parts['model']}_{suffix} l {parts['l']} nx {count} guard 0"


# ------------------------------------------------------------------------------
# Kit generators
# ------------------------------------------------------------------------------

def generate(lines, folder):
    """Draws each listed device with the kit's generator in Magic, one GDS a line."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.mag")) + list(folder.glob("*.gds")):
        stale.unlink()
    (folder / "devices.txt").write_text("\n".join(lines) + "\n")
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGIC_RC
    with open(folder / "magic.log", "w") as log:
        status = subprocess.run([os.environ.get("MAGIC", "magic"), "-dnull", "-noconsole", "-rcfile", str(rc),
                                 str(GENERATOR.resolve())], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    missing = [line.split()[0] for line in lines if not (folder / f"{line.split()[0]}.gds").exists()]
    if status or missing:
        sys.exit(f"magic failed on {', '.join(missing) or 'the device list'}, see {folder / 'magic.log'}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Layout:
    def __init__(self, name, build, parts):
        self.library = gdstk.Library(name)
        self.top = self.library.new_cell(name)
        self.cells = {}
        for part in parts:
            cell = gdstk.read_gds(pathlib.Path(build) / f"{part}.gds").top_level()[0]
            cell.name = f"{name}_{part}"
            self.library.add(cell)
            self.cells[part] = cell

    def write(self, path):
        pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(path)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def wire(self, level, x0, y0, x1, y1, width=None):
        half = (width or WIRE[level]) / 2
        self.rect(f"met{level}", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, x, y, low, high):
        for level in range(low, high):
            cut, below, above = VIA[level]
            self.square(f"via{level}", x, y, cut)
            self.square(f"met{level}", x, y, below)
            self.square(f"met{level + 1}", x, y, above)

    def shapes(self, name, x, y, mirror=False):
        """Boxes of one layer of a placed device, in the top cell's coordinates."""
        cell = self.cells[name]
        return lambda layer: sorted(
            (snap(x - b[1][0] if mirror else x + b[0][0]), snap(y + b[0][1]),
             snap(x - b[0][0] if mirror else x + b[1][0]), snap(y + b[1][1]))
            for b in (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER[layer]))

    def place(self, name, x, y, mirror=False):
        origin = (snap(x), snap(y))
        self.top.add(gdstk.Reference(self.cells[name], origin, rotation=math.pi if mirror else 0, x_reflection=mirror))
        return self.shapes(name, *origin, mirror)

    def size(self, name):
        (x0, y0), (x1, y1) = self.cells[name].bounding_box()
        return x1 - x0, y1 - y0

    def cluster(self, name):
        """Sub-cell at the top's origin for devices that belong together, such as a block of logic."""
        cell = self.library.new_cell(f"{self.top.name}_{name}")
        self.top.add(gdstk.Reference(cell))
        return cell

    def place_in(self, cluster, name, x, y, mirror=False):
        """Device placed in a cluster, with its shapes in the top cell's coordinates."""
        origin = (snap(x), snap(y))
        cluster.add(gdstk.Reference(self.cells[name], origin, rotation=math.pi if mirror else 0, x_reflection=mirror))
        return self.shapes(name, *origin, mirror)

    def stripe(self, x0, y0, x1, y1, implant="psdm"):
        """Tap stripe, p+ to vss unless implant is nsdm (an n-well tie, whose well the caller draws), with
        contacts kept clear of the ends so that crossing stripes merge cleanly."""
        self.rect("tap", x0, y0, x1, y1)
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        for layer in ("li1", "met1"):
            self.rect(layer, x0, y0, x1, y1)
        along = x1 - x0 > y1 - y0
        start, end = (x0, x1) if along else (y0, y1)
        count = int((end - start - 2.0) / 0.5)
        for index in range(count + 1):
            position = start + 1.0 + index * 0.5 + (end - start - 2.0 - count * 0.5) / 2
            x, y = (position, (y0 + y1) / 2) if along else ((x0 + x1) / 2, position)
            self.square("licon", x, y, 0.17)
            self.square("mcon", x, y, 0.17)

    def ring(self, x0, y0, x1, y1):
        """Substrate tie ring of four stripes around a box."""
        for y in (y0 - STRIPE, y1):
            self.stripe(x0 - STRIPE, y, x1 + STRIPE, y + STRIPE)
        for x in (x0 - STRIPE, x1):
            self.stripe(x, y0 - STRIPE, x + STRIPE, y1 + STRIPE)

    def label(self, net, level, x, y):
        layer = LAYER[f"met{level}"][0]
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer, texttype=5))
        self.square(f"met{level}", x, y, 0.3 if level < 3 else 0.5 if level < 5 else 1.6)
        self.top.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), layer=layer, datatype=16))


# ------------------------------------------------------------------------------
# Macros
# ------------------------------------------------------------------------------

LEVEL = {layer: level for level, layer in enumerate((67, 68, 69, 70, 71, 72))}


class Placed:
    """A leaf placed in a macro, with its outline and its port labels in the macro's coordinates."""

    def __init__(self, cell, x, y, flip_x, flip_y):
        self.cell = cell.name
        self.origin, self.flip = (x, y), (flip_x, flip_y)
        self.box = self.outline(*cell.bounding_box())
        self.ports = {label.text: (LEVEL[label.layer], *self.point(*label.origin)) for label in cell.labels}

    def point(self, px, py):
        (x, y), (flip_x, flip_y) = self.origin, self.flip
        return snap(x + (-px if flip_x else px)), snap(y + (-py if flip_y else py))

    def outline(self, low, high):
        """A box of the leaf's own coordinates in the macro's."""
        (ax, ay), (bx, by) = self.point(*low), self.point(*high)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    def port(self, net):
        """Metal level and position of a port label."""
        if net not in self.ports:
            sys.exit(f"{self.cell} has no port {net}")
        return self.ports[net]


class Macro(Layout):
    """Top cell that places drawn leaf blocks by reference."""

    def __init__(self, name, folder, leaves):
        self.library = gdstk.Library(name)
        self.top = self.library.new_cell(name)
        self.cells = {}
        self.resistors = []
        self.keepouts = []
        self.ring_sides = []
        self.inside = None
        for leaf in leaves:
            source = gdstk.read_gds(pathlib.Path(folder) / f"{leaf}.gds")
            for cell in source.cells:
                self.library.add(cell)
            self.cells[leaf] = next(cell for cell in source.top_level() if cell.name == leaf)

    def wire(self, level, x0, y0, x1, y1, width=None, keep_out=False):
        """A wire, and with keep_out the metal 5 keep-out over it."""
        super().wire(level, x0, y0, x1, y1, width)
        if keep_out:
            self.keep_out(x0, y0, x1, y1)

    def supply_ring(self, net, box, width):
        """Metal 4 ring inside a box, each side a pin of net, so that a grid strap that crosses it can land."""
        x0, y0, x1, y1 = box
        for side in ((x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1),
                     (x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1)):
            self.pin(net, 4, *side)
            self.ring_sides.append((net, tuple(snap(value) for value in side)))
        inside = (snap(x0 + width), snap(y0 + width), snap(x1 - width), snap(y1 - width))
        if self.inside is None or within(((inside[0], inside[1]), (inside[2], inside[3])), self.inside):
            self.inside = inside

    def keep_out(self, x0, y0, x1, y1, margin=KEEPOUT):
        """Area that no metal 5 of the chip may cross, such as a hold line."""
        self.keepouts.append((snap(min(x0, x1) - margin), snap(min(y0, y1) - margin),
                              snap(max(x0, x1) + margin), snap(max(y0, y1) + margin)))

    def hold_array(self, core):
        """Keep-out over a placed core's hold capacitors and metal 5 hold lines, and over the metal 4 line
        under each of its hold labels, which runs down to the pair's gates."""
        cell = self.cells[core.cell]
        boxes = [reference.bounding_box() for reference in cell.references if reference.cell.name.endswith("_hold")]
        boxes += [polygon.bounding_box() for polygon in cell.get_polygons(layer=LAYER["met5"][0],
                                                                          datatype=LAYER["met5"][1])]
        lines = [max((polygon for polygon in cell.polygons
                      if (polygon.layer, polygon.datatype) == LAYER["met4"] and polygon.contain(label.origin)),
                     key=lambda polygon: polygon.area(), default=None)
                 for label in cell.labels if label.text in ("holdp", "holdn")]
        lines = [line.bounding_box() for line in lines if line is not None]
        if not boxes or len(lines) != 2:
            sys.exit(f"{self.top.name}: {core.cell} has no hold array or no hold lines")
        low = (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes))
        high = (max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))
        for low_corner, high_corner in [(low, high)] + lines:
            self.keep_out(*core.outline(low_corner, high_corner))

    def write_abstract(self, path):
        """Ring sides and obstructions for the LEF writer: metal 4 everywhere inside the rings, metal 5 over
        the keep-outs alone. Stops if any drawn shape of the two layers lies outside them."""
        obstruct = {"met4": [self.inside], "met5": self.keepouts}
        allowed = {"met4": obstruct["met4"] + [side for _, side in self.ring_sides], "met5": self.keepouts}
        for layer, boxes in allowed.items():
            drawn = self.top.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1])
            cover = [gdstk.rectangle(box[:2], box[2:]) for box in boxes]
            loose = gdstk.boolean(drawn, cover, "not", precision=GRID / 10)
            if loose:
                sys.exit(f"{self.top.name}: {layer} outside its obstruction at " +
                         ", ".join("({:.3f}, {:.3f})".format(*polygon.bounding_box()[0]) for polygon in loose[:5]))
        lines = [f"ring {net} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}" for net, (x0, y0, x1, y1) in self.ring_sides]
        lines += [f"obstruct {layer} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}"
                  for layer, boxes in obstruct.items() for x0, y0, x1, y1 in boxes]
        pathlib.Path(path).write_text("\n".join(lines) + "\n")

    def put(self, leaf, x, y, flip_x=False, flip_y=False):
        """Places a leaf with its origin at (x, y), mirrored in x (left for right) or in y."""
        reflect = flip_x != flip_y
        rotation = math.pi if flip_x else 0
        self.top.add(gdstk.Reference(self.cells[leaf], (snap(x), snap(y)), rotation=rotation,
                                     x_reflection=reflect))
        return Placed(self.cells[leaf], snap(x), snap(y), flip_x, flip_y)

    def pin(self, net, level, x0, y0, x1, y1):
        """Port of the macro: a metal rectangle with its pin shape and text on the same layer."""
        self.rect(f"met{level}", x0, y0, x1, y1)
        layer = LAYER[f"met{level}"][0]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=16))
        centre_x, centre_y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        for texttype in (5, 16):
            self.top.add(gdstk.Label(net, (centre_x, centre_y), layer=layer, texttype=texttype))

    def text(self, net, level, x, y):
        """Name of an inner net on its metal, which a bench can probe and which is no port."""
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYER[f"met{level}"][0], texttype=5))

    def resistor(self, x0, y0, x1, y1, first, second, width=0.14, pad=0.3):
        """Straight metal 2 resistor from net first at (x0, y0) to net second at (x1, y1), under the kit's
        marker, with plain metal 2 of pad beyond each end for its terminals. Returns the drawn length."""
        half = width / 2
        if x0 == x1:
            box = (x0 - half, min(y0, y1), x0 + half, max(y0, y1))
            self.rect("met2", box[0], box[1] - pad, box[2], box[3] + pad)
        elif y0 == y1:
            box = (min(x0, x1), y0 - half, max(x0, x1), y0 + half)
            self.rect("met2", box[0] - pad, box[1], box[2] + pad, box[3])
        else:
            sys.exit("a metal 2 resistor is drawn straight")
        self.rect("met2_resistor", *box)
        self.resistors.append((tuple(snap(value) for value in box), first, second))
        return abs(x1 - x0) + abs(y1 - y0)


def within(box, outer):
    """A gdstk bounding box inside an (x0, y0, x1, y1) box."""
    (x0, y0), (x1, y1) = box
    return outer[0] <= x0 and x1 <= outer[2] and outer[1] <= y0 and y1 <= outer[3]


def mos_pins(shapes):
    """Source-drain strips by x and gate pads by y, from a generated transistor's first metal."""
    boxes = shapes("met1")
    strips = sorted((b for b in boxes if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
    pads = sorted((b for b in boxes if b[3] - b[1] <= b[2] - b[0]), key=lambda b: b[1])
    return strips, pads


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def heads(shapes):
    """Resistor head pads as (x, bottom y, top y), left to right."""
    boxes = sorted(shapes("met1"), key=lambda b: (round(b[0], 2), b[1]))
    return [(centre(low)[0], centre(low)[1], centre(high)[1]) for low, high in zip(boxes[0::2], boxes[1::2])]


def arguments(cell, argv):
    """Command line shared by the block scripts."""
    parser = argparse.ArgumentParser(description=f"Draw {cell} from its schematic")
    parser.add_argument("--schematic", default=f"spice/{cell}.spice")
    parser.add_argument("--build", default=f"build/layout/{cell}", help="folder of the generated devices")
    parser.add_argument("--gds", default=f"build/gds/{cell}.gds")
    return parser.parse_args(argv)
