"""PNG of an empty template cell (frame, 8 sites) with rulers on the template's lines.

    klayout -zz -r scripts/template_figure.py -rd out=docs/img/template.png
"""
import os
from pathlib import Path

import pya

from fascil import template as T
from fascil.pcells import LIB_NAME
from fascil.pcells.klayout_lib import register_library

out = Path(globals().get("out", "build/template.png"))
out.parent.mkdir(parents=True, exist_ok=True)
register_library()

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("template_figure")
frame = ly.create_cell("frame", LIB_NAME, {"sites": 8})
top.insert(pya.DCellInstArray(frame.cell_index(), pya.DTrans()))

view = pya.LayoutView()
cv = view.create_layout(True)
view.cellview(cv).layout().assign(ly)
view.select_cell(view.cellview(cv).layout().cell("template_figure").cell_index(), cv)
lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if lyp.is_file():
    view.load_layer_props(str(lyp))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
w = 8 * T.SITE_W
for y, label in ((T.NWELL_Y, f"NWell edge y={T.NWELL_Y}"),
                 (T.BIAS_Y, f"bias Metal3 y={T.BIAS_Y:.2f}"),
                 (T.RING_TOP, f"ring top y={T.RING_TOP}")):
    a = pya.Annotation()
    a.p1 = pya.DPoint(-0.6, y)
    a.p2 = pya.DPoint(w + 0.6, y)
    a.fmt = label
    a.style = pya.Annotation.StyleLine
    view.insert_annotation(a)
view.zoom_box(pya.DBox(-1.0, -0.6, w + 1.0, T.HEIGHT + 0.6))
view.save_image(str(out), 700, 1100)
print(f"wrote {out}")
