# Layout snapshot

import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
lyp = globals().get("lyp", "")
width = int(globals().get("width", "900"))


def fail(message):
    # klayout returns 0 for sys.exit with a message, so print and exit with a code
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


if not gds or not png:
    fail("run as klayout -zz -r scripts/layout_png.py -rd gds=FILE -rd png=FILE"
         " [-rd lyp=FILE] [-rd width=PIXELS]")
if not os.path.isfile(gds):
    fail(f"no layout {gds}")

# load and show the top cell flat
print(f"layout_png: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# keep the frame in the layout's proportions
box = view.cellview(0).cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height}), cell {view.cellview(0).cell.name}, "
      f"{box.width():.1f} x {box.height():.1f} um")
