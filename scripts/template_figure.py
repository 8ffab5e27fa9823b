"""PNG of an empty template cell (frame, 8 sites) with rulers on the template's lines.

    klayout -zz -r scripts/template_figure.py -rd out=docs/img/template.png
"""
from pathlib import Path

from fascil import template as T
from fascil.pcells.figure import render
from fascil.pcells.klayout_lib import register_library

register_library()
out = render("frame", {"sites": 8}, Path(globals().get("out", "build/template.png")),
             lines=((T.NWELL_Y, f"row cells' NWell edge y={T.NWELL_Y}"),
                    (T.BIAS_Y, f"bias Metal3 y={T.BIAS_Y:.2f}"),
                    (T.RING_TOP, f"ring top y={T.RING_TOP}")), size=(700, 1100))
print(f"wrote {out}")
