import os
from pathlib import Path

import pya

# doc/CELL_layout.png is generated here from build/layout/CELL.gds, with cell given by -rd
ROOT = Path(__file__).resolve().parent.parent
HIDDEN = {"TEXT", "HeatTrans", "HeatRes", "Substrate", "EXTBlock", "SalBlock", "pSD", "PolyRes", "Vmim"}

view = pya.LayoutView()
view.load_layout(str(ROOT / "build" / "layout" / f"{cell}.gds"), True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
for layer in view.each_layer():
    if layer.source_name in HIDDEN or layer.name.split(".")[0] in HIDDEN or layer.source_datatype in (2, 25):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
view.save_image(str(ROOT / "doc" / f"{cell}_layout.png"), width, int(width * box.height() / box.width()) + 20)
