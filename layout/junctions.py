# ------------------------------------------------------------------------------
# junctions.py   Kit p-well junction added at each extracted switch
# ------------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

# pw2dn depletion factors at 1 V reverse bias: (1 + 1/pb)^-mj for the area,
# cjsw/cj times (1 + 1/php)^-mjsw for the sidewall
AREA_FACTOR     = 0.714
SIDEWALL_FACTOR = 0.979 * 0.780

# pw2dn area capacitance of the kit's typical corner (sw_pw_dnw_cj), F/m2.
# The extracted netlist holds numbers only, so the typical value serves every
# corner. It is above the ff value, where the release race wants less, and
# below the ss value, where the stress row wants more.
TYPICAL_CJ = 3.824e-4

# Magic's p-well over deep n-well overlap capacitance, aF/um2
MAGIC_AREA_CAP = 120


def read_wells(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        found = re.fullmatch(r"(\w+) = ([0-9.]+)", line.strip())
        if not found:
            sys.exit(f"junctions: can't read '{line}' in {path}")
        values[found.group(1)] = float(found.group(2))
    if set(values) != {"p_well_area_um2", "p_well_perimeter_um"}:
        sys.exit(f"junctions: {path} needs the p-well's area and perimeter")
    return values["p_well_area_um2"], values["p_well_perimeter_um"]


def nets_of(lines):
    """Every net named on a device, capacitor or port line of a flat netlist."""
    nets = set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")) or fields[0].lower() == ".ends":
            continue
        if fields[0].lower() == ".subckt":
            nets.update(fields[2:])
        else:
            nets.update(field for field in fields[1:] if "=" not in field)
    return nets


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add the kit's p-well junction at each extracted switch")
    parser.add_argument("extracted")
    parser.add_argument("wells")
    parser.add_argument("output")
    parser.add_argument("--bottom", nargs="+", default=["bottom"], help="bottom-plate net of each switch")
    parser.add_argument("--supply", default="vdd", help="net of the deep n-well")
    arguments = parser.parse_args(argv)

    area, perimeter = read_wells(arguments.wells)
    lines = pathlib.Path(arguments.extracted).read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        sys.exit(f"junctions: {arguments.extracted} needs one subcircuit")
    missing = sorted(set(arguments.bottom + [arguments.supply]) - nets_of(lines))
    if missing:
        sys.exit(f"junctions: {arguments.extracted} has no net {', '.join(missing)}")

    # the kit's junction at the corner's parameter, less what Magic already extracted
    kit = TYPICAL_CJ * 1e-12 * (area * AREA_FACTOR + perimeter * SIDEWALL_FACTOR)
    added = kit - MAGIC_AREA_CAP * 1e-18 * area
    junction = [
        f"* p-well junction, {area:.1f} um2 and {perimeter:.1f} um, from the kit's typical pw2dn at 1 V reverse "
        f"bias ({1e15 * kit:.1f} fF), less Magic's area capacitance",
    ]
    junction += [f"Cwell_junction_{net} {net} {arguments.supply} {added:.4e}" for net in arguments.bottom]
    lines[ends[0]:ends[0]] = junction
    lines[0] = lines[0] + ", with the kit's p-well junction added by layout/junctions.py"
    pathlib.Path(arguments.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
