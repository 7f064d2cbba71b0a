# ------------------------------------------------------------------------------
# plot_layout.py   Plot of a drawn block with its device groups
# ------------------------------------------------------------------------------
import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

# layer, colour, opacity, bottom to top
LAYERS = [
    ((65, 20), "#2e8b57", 0.5),   # diffusion
    ((65, 44), "#2e8b57", 0.3),   # tap
    ((66, 20), "#cc3333", 0.5),   # poly
    ((68, 20), "#3366cc", 0.35),  # metal 1
    ((69, 20), "#cc66cc", 0.35),  # metal 2
    ((70, 20), "#33aaaa", 0.25),  # metal 3
    ((71, 20), "#ddaa33", 0.3),   # metal 4
    ((72, 20), "#888888", 0.3),   # metal 5
]

# group label by block and part, parts of one label outlined together
GROUPS = {
    "crosh_core": {"pair": "M1, M2", "tail": "tails", "shunt": "R_S", "sink": "R_T", "load": "R_L",
                   "hold": "C_H", "band": "C_BW", "foot": "foot switches",
                   "sequencer": "sleep sequencer"},
    "crosh_bias": {"diode": "diode", "switch": "power-down", "off": "power-down", "pd_n": "power-down",
                   "pd_p": "power-down", "rd": "R_D"},
    "crosh_bootsw": {"switch": "p-well", "follow": "p-well", "track": "p-well", "release": "p-well",
                     "reset": "p-well", "guard": "p-well", "drop": "p-well", "charge": "top-plate n-well",
                     "pass": "top-plate n-well", "latch": "top-plate n-well", "lift": "vdd n-well",
                     "rest": "vdd n-well", "kick_p": "vdd n-well", "kick_n": "substrate", "start": "substrate",
                     "clear": "substrate", "boost": "C_B", "kick": "kick capacitor", "steady": "steady capacitor"},
    "crosh_clkgen": {"logic_n": "gates", "logic_p": "gates", "delay_n": "delay", "delay_p": "delay",
                     "driver_n": "drivers", "driver_p": "drivers"},
}

OUTLINES = ["black", "tab:red", "tab:blue", "tab:green", "tab:purple", "tab:orange", "tab:brown", "tab:pink",
            "tab:olive", "tab:cyan"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a drawn block or macro")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--abstract", help="a macro's ring and obstruction list, whose metal 5 keep-outs are drawn")
    arguments = parser.parse_args(argv)

    top = gdstk.read_gds(arguments.gds).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    aspect = (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(6.5, min(9.0, max(3.0, 5.0 * aspect + 1.5))))
    for key, colour, alpha in LAYERS:
        for polygon in top.get_polygons(layer=key[0], datatype=key[1]):
            axes.add_patch(plt.Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))

    # each device, or each leaf of a macro, outlined in the colour of its group
    groups = GROUPS.get(top.name, {})
    outlines = {}
    for reference in top.references:
        part = reference.cell.name.removeprefix(top.name + "_")
        outlines.setdefault(groups.get(part, part), []).append(reference.bounding_box())
    for (name, boxes), colour in zip(sorted(outlines.items()), OUTLINES):
        for (left, bottom), (right, top_edge) in boxes:
            axes.add_patch(Rectangle((left, bottom), right - left, top_edge - bottom, fill=False, edgecolor=colour,
                                     linewidth=1.0, linestyle="--"))
        axes.plot([], [], color=colour, linestyle="--", linewidth=1.0, label=name)

    # metal 5 keep-outs of a macro's abstract
    if arguments.abstract:
        keepouts = [[float(value) for value in line.split()[2:]] for line in open(arguments.abstract)
                    if line.startswith("obstruct met5 ")]
        if not keepouts:
            sys.exit(f"no metal 5 keep-out in {arguments.abstract}")
        for left, bottom, right, top_edge in keepouts:
            axes.add_patch(Rectangle((left, bottom), right - left, top_edge - bottom, fill=False, edgecolor="black",
                                     linewidth=0.6, hatch="////", alpha=0.6))
        axes.add_patch(Rectangle((0, 0), 0, 0, fill=False, edgecolor="black", hatch="////", label="metal 5 keep-out"))
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)

    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} um by {y1 - y0:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
