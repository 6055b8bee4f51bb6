# ==============================================================================
# render.py   PNG picture of a GDS in the kit's colours
# ==============================================================================
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH            = 800      # px
MAX_HEIGHT       = 1000     # px
MAX_BYTES        = 200_000
MARGIN           = 0.04     # of the larger side
BAR_FRACTION     = 0.2      # scale bar length, of the cell width


def bar_length(width):
    """The largest 1, 2 or 5 times a power of ten not over BAR_FRACTION of width."""
    target = width * BAR_FRACTION
    decade = 10 ** math.floor(math.log10(target))
    return max(step * decade for step in (1, 2, 5) if step * decade <= target)


def render(gds, png):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("render: PDK_ROOT is not set")
    properties = os.path.join(pdk, LAYER_PROPERTIES)
    if not os.path.isfile(properties):
        raise SystemExit(f"render: no layer properties at {properties}")
    if not os.path.isfile(gds):
        raise SystemExit(f"render: no layout at {gds}")

    # layout and colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"render: {gds} has {len(tops)} top cells, expected one")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("cell-box-visible", "false")

    # Leave room below the cell for the scale bar, which would otherwise sit
    # on the bottom row of shapes.
    extent = tops[0].dbbox()
    if extent.empty():
        raise SystemExit(f"render: {gds} is empty")
    margin = MARGIN * max(extent.width(), extent.height())
    frame = db.DBox(extent.left - margin, extent.bottom - 3 * margin,
                    extent.right + margin, extent.top + margin)

    # scale bar
    length = bar_length(extent.width())
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(extent.left, extent.bottom - 1.5 * margin)
    ruler.p2 = db.DPoint(extent.left + length, extent.bottom - 1.5 * margin)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)

    # picture
    height = min(MAX_HEIGHT, max(200, round(WIDTH * frame.height() / frame.width())))
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, frame, False)
    size = os.path.getsize(png)
    if size > MAX_BYTES:
        raise SystemExit(f"render: {png} is {size} bytes, over {MAX_BYTES}")
    print(f"{png}: {WIDTH} x {height} px, {size} bytes, bar {length:g} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/render.py CELL.gds CELL_layout.png")
    render(sys.argv[1], sys.argv[2])
