# ------------------------------------------------------------------------------
# plot_core.py   Plot of the drawn core with its device groups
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

# group name, and whether its label goes under the outline
GROUPS = {
    "pair":  ("M1, M2", False),
    "tail":  ("tails", False),
    "shunt": ("R_S", True),
    "sink":  ("R_T", False),
    "load":  ("R_L", False),
    "hold":  ("C_H", False),
    "band":  ("C_BW", False),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the drawn crosh_core")
    parser.add_argument("gds")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)

    top = gdstk.read_gds(arguments.gds)["crosh_core"]
    figure, axes = plt.subplots(figsize=(5.5, 8.5))
    for key, colour, alpha in LAYERS:
        for polygon in top.get_polygons(layer=key[0], datatype=key[1]):
            axes.add_patch(plt.Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))

    # one outline around each device group
    for suffix, (name, under) in GROUPS.items():
        boxes = [reference.bounding_box() for reference in top.references if reference.cell.name.endswith("_" + suffix)]
        if not boxes:
            continue
        x0 = min(box[0][0] for box in boxes)
        y0 = min(box[0][1] for box in boxes)
        x1 = max(box[1][0] for box in boxes)
        y1 = max(box[1][1] for box in boxes)
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor="black", linewidth=0.8, linestyle="--"))
        if under:
            axes.annotate(name, ((x0 + x1) / 2, y0), xytext=(0, -3), textcoords="offset points", fontsize=7,
                          va="top", ha="center", backgroundcolor="white")
        else:
            axes.annotate(name, (x1, y1), xytext=(2, -2), textcoords="offset points", fontsize=7,
                          va="top", ha="left", backgroundcolor="white")

    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 12)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"crosh_core, {x1 - x0:.1f} um by {y1 - y0:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
