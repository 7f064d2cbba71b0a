# ------------------------------------------------------------------------------
# wiring.py   Drawn wiring of a macro, from its extraction
# ------------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
METAL_RESISTOR = "sky130_fd_pr__res_generic_m2"

# victims and the aggressors whose coupling the macro budgets
CLOCK  = re.compile(r"(clk|trk|hld)(_\w+)?")
OUTPUT = re.compile(r"vout[pn](_[iq])?")
VICTIM = re.compile(r"hold[pn](_[iq])?|nbias")

# a clock tap, or a node of its route (trk_nq_fold0)
ROUTE = re.compile(r"(trk|hld)_[pn]([iq])(_\w+)?")


def value(text, where):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)", text.lower())
    if not found:
        sys.exit(f"wiring: can't read the value '{text}' in {where}")
    try:
        return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)
    except ValueError:
        sys.exit(f"wiring: can't read the value '{text}' in {where}")


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.split("$")[0])
    return lines


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

class Extraction:
    """Parasitic capacitors and metal resistors of one flat extracted subcircuit."""

    def __init__(self, path):
        self.pairs, self.resistors, self.ports = {}, [], None
        for line in logical_lines(path):
            fields = line.split()
            head = fields[0].lower()
            if head == ".subckt":
                if self.ports is not None:
                    sys.exit(f"wiring: {path} needs one subcircuit")
                self.ports = fields[2:]
            elif head.startswith("c") and len(fields) >= 4:
                key = frozenset(fields[1:3])
                self.pairs[key] = self.pairs.get(key, 0.0) + value(fields[3], path)
            elif METAL_RESISTOR in fields:
                sizes = dict(field.split("=") for field in fields if "=" in field)
                if "l" not in sizes or "w" not in sizes:
                    sys.exit(f"wiring: {fields[0]} in {path} has no l and w")
                self.resistors.append((fields[1], fields[2], value(sizes["w"], path), value(sizes["l"], path)))
        if self.ports is None:
            sys.exit(f"wiring: {path} holds no subcircuit")

    def total(self, net):
        return sum(capacitance for pair, capacitance in self.pairs.items() if net in pair and len(pair) == 2)

    def coupling(self, first, second):
        return self.pairs.get(frozenset((first, second)), 0.0)


def subcircuit_ports(path, name):
    for line in logical_lines(path):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    sys.exit(f"wiring: {path} has no .subckt {name}")


def instances(path, leaves):
    """Each leaf instance of the top's schematic as (leaf, {leaf port: top net})."""
    placed = []
    for line in logical_lines(path):
        fields = line.split()
        if fields[0].lower().startswith("x") and fields[-1] in leaves:
            ports = leaves[fields[-1]]
            if len(fields) - 2 != len(ports):
                sys.exit(f"wiring: {fields[0]} has {len(fields) - 2} nets for {len(ports)} ports")
            placed.append((fields[-1], dict(zip(ports, fields[1:-1]))))
    return placed


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(top, placed, extractions):
    """Capacitance that the drawn wiring adds to each victim net, in total and to each aggressor, less what
    the leaves hold on the same nets by themselves."""
    nets = {net for pair in top.pairs for net in pair}
    victims = sorted(net for net in nets if VICTIM.fullmatch(net))
    aggressors = sorted(net for net in nets if CLOCK.fullmatch(net) or OUTPUT.fullmatch(net))
    if not victims:
        sys.exit("wiring: the extraction has no hold or nbias net")

    def own(net, other=None):
        sum_ = 0.0
        for leaf, ports in placed:
            inner = {top_net: port for port, top_net in ports.items()}
            if net not in inner or (other is not None and other not in inner):
                continue
            leaf_netlist = extractions[leaf]
            sum_ += leaf_netlist.total(inner[net]) if other is None else leaf_netlist.coupling(inner[net],
                                                                                              inner[other])
        return sum_

    result = {}
    for victim in victims:
        result[(victim, None)] = top.total(victim) - own(victim)
        for aggressor in aggressors:
            if aggressor != victim:
                result[(victim, aggressor)] = top.coupling(victim, aggressor) - own(victim, aggressor)
    return result


def routes(top):
    """Drawn length of each clock route from the generator to a channel's far switch, by phase and channel."""
    lengths = {}
    for first, second, _, length in top.resistors:
        found = ROUTE.fullmatch(second) or ROUTE.fullmatch(first)
        if not found:
            sys.exit(f"wiring: a metal resistor between {first} and {second} is on no clock route")
        key = found.groups()[:2]
        lengths[key] = lengths.get(key, 0.0) + length
    return lengths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the capacitance of a macro's drawn wiring")
    parser.add_argument("extracted", help="flat extraction of the macro")
    parser.add_argument("schematic", help="the macro's own schematic")
    parser.add_argument("leaves", nargs="+", help="LEAF=SCHEMATIC:EXTRACTION for each leaf cell")
    arguments = parser.parse_args(argv)

    leaf_ports, extractions = {}, {}
    for entry in arguments.leaves:
        name, _, paths = entry.partition("=")
        schematic, _, extraction = paths.partition(":")
        if not (name and schematic and extraction):
            sys.exit(f"wiring: can't read the leaf '{entry}'")
        leaf_ports[name] = subcircuit_ports(schematic, name)
        extractions[name] = Extraction(extraction)

    top = Extraction(arguments.extracted)
    placed = instances(arguments.schematic, leaf_ports)
    if not placed:
        sys.exit(f"wiring: {arguments.schematic} places none of the leaves")

    # each victim's wiring, its largest coupling from a clock and from an output,
    # and the p and n difference of each channel's hold nodes
    result = figures(top, placed, extractions)
    victims = sorted({victim for victim, _ in result})
    for victim in victims:
        print(f"{victim}_wiring_ff = {1e15 * result[(victim, None)]:.4f}")
        for kind, pattern in (("clock", CLOCK), ("output", OUTPUT)):
            couplings = [value for (net, aggressor), value in result.items()
                         if net == victim and aggressor and pattern.fullmatch(aggressor)]
            print(f"{victim}_from_{kind}_ff = {1e15 * max(couplings, default=0.0):.4f}")
    for victim in victims:
        if victim.startswith("holdp"):
            partner = victim.replace("holdp", "holdn")
            if partner in victims:
                difference = result[(victim, None)] - result[(partner, None)]
                print(f"{victim.replace('holdp', 'hold')}_difference_ff = {1e15 * abs(difference):.4f}")
    lengths = routes(top)
    for (phase, channel), length in sorted(lengths.items()):
        print(f"{phase}_{channel}_route_um = {length:.2f}")
    for phase in ("trk", "hld"):
        if (phase, "i") in lengths and (phase, "q") in lengths:
            i, q = lengths[(phase, "i")], lengths[(phase, "q")]
            print(f"{phase}_route_mismatch_pct = {100 * abs(i - q) / max(i, q):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
