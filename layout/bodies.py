# ------------------------------------------------------------------------------
# bodies.py   Metal 2 resistor bodies' capacitance moved to terminals
# ------------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

from junctions import nets_of

RESISTOR = "sky130_fd_pr__res_generic_m2"
TOLERANCE = 0.001   # um, below the 5 nm grid

NUMBER = r"-?\d+(?:\.\d+)?"
RECORD = re.compile(rf"({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) (\w+) (\w+)")
COORDINATE = re.compile(r"n?\d+(?:_\d+)?")
BODY = re.compile(r"net_(\w+)_m2")


def read_resistors(path):
    """Marker box and terminal nets of each drawn metal 2 resistor."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        sys.exit(f"bodies: can't read {path}: {error.strerror}")
    resistors = []
    for line in text.splitlines():
        found = RECORD.fullmatch(line.strip())
        if not found:
            sys.exit(f"bodies: can't read '{line}' in {path}")
        x0, y0, x1, y1 = (float(found.group(index)) for index in range(1, 5))
        first, second = found.group(5), found.group(6)
        if x0 >= x1 or y0 >= y1 or first == second:
            sys.exit(f"bodies: '{line}' in {path} is no resistor between two nets")
        resistors.append(((x0, y0, x1, y1), first, second))
    return resistors


def corners(name):
    """Points that a body net's name can spell, as (x, y) in um ('n' for a minus sign)."""
    found = BODY.fullmatch(name)
    if not found:
        return []
    parts = found.group(1).split("_")
    points = []
    for cut in range(1, len(parts)):
        x, y = "_".join(parts[:cut]), "_".join(parts[cut:])
        if COORDINATE.fullmatch(x) and COORDINATE.fullmatch(y):
            points.append(tuple(float(text.replace("n", "-").replace("_", ".")) for text in (x, y)))
    return points


def inside(point, box):
    x, y = point
    return (box[0] - TOLERANCE <= x <= box[2] + TOLERANCE and
            box[1] - TOLERANCE <= y <= box[3] + TOLERANCE)


def number(text, line):
    try:
        return float(text)
    except ValueError:
        sys.exit(f"bodies: can't read '{text}' in '{line}'")


def move(lines, resistors):
    """Netlist lines with each body net's capacitors split onto its resistor's terminals, the moved and
    dropped capacitance, and each body's resistor."""
    nets, devices = nets_of(lines), []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "rR" and len(fields) > 3 and fields[3] == RESISTOR:
            lengths = [number(f[2:], line) for f in fields[4:] if f.startswith("l=")]
            devices.append(({fields[1], fields[2]}, lengths[0] if lengths else None))

    # terminals against the extracted devices
    for box, first, second in resistors:
        missing = sorted({first, second} - nets)
        if missing:
            sys.exit(f"bodies: the netlist has no net {', '.join(missing)}")
        length = max(box[2] - box[0], box[3] - box[1])
        if not any(pair == {first, second} and drawn is not None and abs(drawn - length) < 0.005
                   for pair, drawn in devices):
            sys.exit(f"bodies: the netlist has no {length:.2f} um {RESISTOR} between {first} and {second}")

    # body nets by the corner in their names
    owner = {}
    for net in sorted(nets):
        points = corners(net)
        if not points:
            continue
        found = [resistor for resistor in resistors if any(inside(point, resistor[0]) for point in points)]
        if len(found) != 1:
            where = "no recorded resistor" if not found else f"{len(found)} recorded resistors"
            sys.exit(f"bodies: {net} is named like a metal 2 resistor body but lies in {where}")
        owner[net] = found[0]
    for resistor in resistors:
        count = list(owner.values()).count(resistor)
        if count != 1:
            box, first, second = resistor
            sys.exit(f"bodies: the resistor between {first} and {second} at {box[0]:.3f} {box[1]:.3f} "
                     f"has {count or 'no'} body net{'s' if count != 1 else ''}")

    # capacitors split, half to each terminal
    output, moved, dropped = [], {net: 0.0 for net in owner}, {"own": 0.0, "same": 0.0}
    for line in lines:
        fields = line.split()
        touched = [net for net in fields[1:] if net in owner] if fields else []
        if not touched:
            output.append(line)
            continue

        # extraction's tie of a floating net to ground
        if fields[0].lower().startswith("rfloat"):
            continue
        if fields[0][0] not in "cC" or len(fields) != 4:
            sys.exit(f"bodies: body net {touched[0]} is on a device, '{line}'")
        name, ends, value = fields[0], fields[1:3], number(fields[3], line)
        for net in touched:
            moved[net] += value

        # A body and its own terminal are one conductor, so their capacitor is
        # dropped. Split, it would bridge the resistor.
        if any(end in owner and other in owner[end][1:] for end, other in (ends, ends[::-1])):
            dropped["own"] += value
            continue
        shares = [[(net, 1.0)] if net not in owner else [(owner[net][1], 0.5), (owner[net][2], 0.5)]
                  for net in ends]
        pieces = [(first, second, value * share * other)
                  for first, share in shares[0] for second, other in shares[1]]
        for index, (first, second, piece) in enumerate(pieces):
            if first == second:
                dropped["same"] += piece
            else:
                output.append(f"{name}{'abcd'[index]} {first} {second} {piece:.8g}")
    return output, moved, dropped, owner


def total(lines):
    fields = [line.split() for line in lines]
    return sum(number(item[3], " ".join(item)) for item in fields if len(item) == 4 and item[0][0] in "cC")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Move each metal 2 resistor body's capacitance to its terminals")
    parser.add_argument("extracted")
    parser.add_argument("resistors")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)

    resistors = read_resistors(arguments.resistors)
    try:
        lines = pathlib.Path(arguments.extracted).read_text().splitlines()
    except OSError as error:
        sys.exit(f"bodies: can't read {arguments.extracted}: {error.strerror}")
    if not lines or sum(line.lower().startswith(".ends") for line in lines) != 1:
        sys.exit(f"bodies: {arguments.extracted} needs one subcircuit")

    output, moved, dropped, owner = move(lines, resistors)
    output[0] += ", with the metal 2 resistor bodies' capacitance moved to their terminals by layout/bodies.py"
    pathlib.Path(arguments.output).write_text("\n".join(output) + "\n")

    # summary, whose totals must agree
    for net, (_, first, second) in sorted(owner.items(), key=lambda item: item[1][1:]):
        print(f"  {net:24s} {first:8s} {second:8s} {1e15 * moved[net]:8.3f} fF")
    before, after = total(lines), total(output)
    print(f"bodies: {len(owner)} bodies, {1e15 * before:.3f} fF before and {1e15 * after:.3f} fF after, "
          f"dropped {1e15 * dropped['own']:.3f} fF from a body to its own terminal and "
          f"{1e15 * dropped['same']:.3f} fF from a terminal to itself")
    if abs(before - after - sum(dropped.values())) > 1e-6 * before:
        sys.exit("bodies: the capacitance moved does not add up")
    return 0


if __name__ == "__main__":
    sys.exit(main())
