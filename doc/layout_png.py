# Generates a picture of each drawn cell and of the macro in doc/ from the GDS
# that `make layout` writes. Run by `make layout-png` with a Python that has
# the klayout module (PYTHON_EXE).
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# drawing layers only; text, pin and boundary layers clutter a small picture
shown = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
    (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (94, 20), (93, 44), (95, 20),
}

status = 0
for cell in ("dentil_scm", "dentil_trim", "dentil_mirror", "dentil_startup", "dentil_bank", "dentil"):
    gds = os.path.join(root, "build", "layout", cell + ".gds")
    if not os.path.isfile(gds):
        print(f"{gds} is missing: run make layout first", file=sys.stderr)
        status = 1
        continue

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(layers)
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        layer.visible = source in shown
    view.max_hier()
    view.zoom_fit()

    bbox = view.cellview(index).cell.dbbox()
    width = 900
    height = max(100, int(width * bbox.height() / bbox.width()))
    target = os.path.join(root, "doc", cell + ".png")
    view.save_image(target, width, height)
    print(f"{target}: {bbox.width():.1f} um x {bbox.height():.1f} um")

sys.exit(status)
