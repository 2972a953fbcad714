# ============================================================================
# plot.py             PNG views of the drawn core cells
# ============================================================================

# Generates doc/layout_residue_ota.png and doc/layout_window.png from the GDS
# that layout/core.tcl writes. Run: klayout -zz -r layout/plot.py

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SOURCE = os.environ.get("LAYOUT_DIR", "build/layout")
TARGET = os.environ.get("PLOT_DIR", "doc")
CELLS = os.environ.get("CORE_CELLS", "residue_ota window").split()
WIDTH = 1200

for cell in CELLS:
    gds = os.path.join(SOURCE, cell + ".gds")
    if not os.path.exists(gds):
        raise SystemExit(f"plot.py: {gds} is missing, run make layout first")

    view = pya.LayoutView()
    index = view.load_layout(gds, 0)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    png = os.path.join(TARGET, f"layout_{cell}.png")
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height})")
