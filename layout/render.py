# Draw a GDS to a small PNG in the kit's layer colours.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/render.py -rd gds=build/layout/ota.gds -rd png=doc/ota_layout.png
# Optional: -rd width=800 (pixels of the longer side), -rd cell=NAME (default: the top cell).
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    """sg13g2.lyp from KLAYOUT_PATH (its tech/ folder or itself), else from $PDK_ROOT."""
    places = [p for p in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if p]
    if os.environ.get("PDK_ROOT"):
        places.append(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    for place in places:
        for path in (os.path.join(place, "tech", "sg13g2.lyp"), os.path.join(place, "sg13g2.lyp")):
            if os.path.isfile(path):
                return path
    sys.exit("render.py: sg13g2.lyp not found; set KLAYOUT_PATH to the kit's libs.tech/klayout")


source = globals().get("gds")
target = globals().get("png")
if not source or not target:
    sys.exit("render.py: give -rd gds=FILE.gds -rd png=FILE.png")
width = int(globals().get("width", 800))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1")
index = view.load_layout(source, True)
layout = view.cellview(index).layout()
top = globals().get("cell") or layout.top_cell().name
if not layout.has_cell(top):
    sys.exit(f"render.py: {source} has no cell {top}")
view.select_cell(layout.cell(top).cell_index(), index)
view.load_layer_props(layer_properties())
view.max_hier()
view.zoom_fit()

box = layout.cell(top).dbbox()
height = max(1, round(width * box.height() / box.width())) if box.width() > 0 else width
# a tall cell keeps the longer side at the given size
if height > width:
    width, height = max(1, round(width * width / height)), width
os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
view.save_image(target, width, height)
print(f"render.py: {top} ({box.width():.1f} x {box.height():.1f} um) -> {target} ({width} x {height} px)")
