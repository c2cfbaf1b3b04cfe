"""Layout plot

doc/img/lrc_comppair_layout.png from build/gds/lrc_comppair.gds (run layout/lrc_comppair.py first): the drawn
layers of the flattened top cell, axes in um. Run from the project root: python3 layout/plot_layout.py
"""
import os
import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

GDS = "build/gds/lrc_comppair.gds"
PNG = "doc/img/lrc_comppair_layout.png"

# (GDS layer, datatype), name, colour, opacity; drawn in this order
LAYERS = [
    ((64, 20), "n-well", "#c8b400", 0.25),
    ((65, 20), "diffusion", "#2ca02c", 0.6),
    ((65, 44), "tap", "#76b041", 0.6),
    ((66, 20), "poly", "#d62728", 0.7),
    ((66, 13), "poly resistor body", "#8c1c13", 0.9),
    ((67, 20), "li", "#9467bd", 0.35),
    ((68, 20), "metal 1", "#1f77b4", 0.35),
    ((69, 20), "metal 2", "#ff7f0e", 0.35),
    ((70, 20), "metal 3", "#17becf", 0.35),
    ((89, 44), "MIM (capm)", "#e377c2", 0.7),
    ((71, 20), "metal 4", "#7f7f7f", 0.45),
]


def main():
    ly = db.Layout()
    ly.read(GDS)
    top = ly.top_cell()
    fig, ax = plt.subplots(figsize=(8.0, 5.6), dpi=120)
    handles = []
    for (ln, dt), name, colour, alpha in LAYERS:
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        polys = []
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_box() or it.shape().is_polygon():
                poly = it.shape().polygon.transformed(it.trans())
                polys.append([(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()])
            it.next()
        if not polys:
            continue
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    box = top.dbbox()
    ax.set_xlim(box.left - 2, box.right + 2)
    ax.set_ylim(box.bottom - 2, box.top + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title("lrc_comppair layout: comparator A (left), VREF spine, comparator B (right)", fontsize=8)
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    fig.savefig(PNG)


if __name__ == "__main__":
    main()
