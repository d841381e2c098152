# ==============================================================================
# layout_png.py  Generates doc/core_layout.png from the drawn core
# ==============================================================================
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "ginslice_core.gds"
PNG = ROOT / "doc" / "core_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
bounds = view.box()
view.save_image(str(PNG), 1200, round(1200 * bounds.height() / bounds.width()))
