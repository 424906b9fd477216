"""Floorplan picture of the macro."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import coilnet, spiral as sp  # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "floorplan.png"


def main():
    spirals, models, route_list, rfout_route = coilnet.build()
    places = coilnet.place(spirals)
    x1, y1, x2, y2 = coilnet.macro_outline(spirals, places)
    figure, axes = plt.subplots(figsize=(9, 6))

    # Draw the macro, the core and its pins
    axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, linestyle="--", color="grey"))
    axes.add_patch(Rectangle((0, 0), *coilnet.CORE, color="lightsteelblue"))
    axes.text(coilnet.CORE[0] / 2, coilnet.CORE[1] / 2, "lna_core", ha="center", va="center")
    for pin, (x, y) in coilnet.PINS_AT.items():
        axes.plot(x, y, "k.", markersize=4)

    # Draw each spiral's centreline at its place
    for name, spiral in spirals.items():
        x0, y0 = places[name]
        for sx0, sy0, sx1, sy1 in sp.segments(spiral):
            axes.plot([x0 + sx0, x0 + sx1], [y0 + sy0, y0 + sy1], color="darkorange", linewidth=0.8)
        axes.text(x0 + spiral.outer / 2, y0 + spiral.outer + 8, name, ha="center", fontsize=9)

    # Draw the routes, down from each lead and across to the pin
    for route in route_list:
        name, terminal = route.end.rsplit("_", 1)
        spiral = spirals[name]
        lead_x = places[name][0] + coilnet.lead_x(spiral, terminal)
        lead_y = places[name][1] - coilnet.lead_length(spiral)
        pin_x, pin_y = coilnet.PINS_AT[route.start]
        axes.plot([lead_x, lead_x, pin_x], [lead_y, pin_y, pin_y], color="seagreen", linewidth=1)

    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"klarwideband macro, {(x2 - x1) * (y2 - y1) * 1e-6:.3f} mm2 with {coilnet.CLEARANCE:g} um clearance\n"
                   "drawn by doc/plot_floorplan.py from the coil table and the placement rule", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)
    print(f"plot_floorplan: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
