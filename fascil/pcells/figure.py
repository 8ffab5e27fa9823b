"""PNG pictures of PCells (inside the klayout application: needs pya.LayoutView)."""
from __future__ import annotations

from pathlib import Path

import pya

from ..paths import kit_dir
from . import LIB_NAME


def _style(view) -> None:
    """The kit's layer properties, every level of the hierarchy, white, no grid."""
    lyp = kit_dir() / "libs.tech/klayout/tech/sg13g2.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")


def render(pcell: str, params: dict, out: Path | str, *, lines=(), size=(900, 700),
           margin: float = 0.6) -> Path:
    """Draw PCell ``pcell`` of library Fascil with ``params`` to ``out``; ``lines`` are
    (y, label) horizontal rulers."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view = pya.LayoutView()
    cvi = view.create_layout(True)
    ly = view.cellview(cvi).layout()
    ly.dbu = 0.001
    top = ly.create_cell(f"fig_{pcell}")
    pc = ly.create_cell(pcell, LIB_NAME, params)
    top.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans()))
    view.select_cell(top.cell_index(), cvi)
    _style(view)
    box = top.dbbox()
    for y, label in lines:
        a = pya.Annotation()
        a.p1 = pya.DPoint(box.left - margin, y)
        a.p2 = pya.DPoint(box.right + margin, y)
        a.fmt = label
        a.style = pya.Annotation.StyleLine
        view.insert_annotation(a)
    view.zoom_box(box.enlarged(margin + 0.4, margin))
    view.save_image(str(out), *size)
    return out


def render_gds(gds: Path | str, out: Path | str, *, size=(1200, 420),
               margin: float = 0.6) -> Path:
    """Draw the top cell of ``gds`` with the kit's layer properties to ``out``."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view = pya.LayoutView()
    cvi = view.load_layout(str(gds), True)
    _style(view)
    box = view.cellview(cvi).cell.dbbox()
    view.zoom_box(box.enlarged(margin, margin))
    view.save_image(str(out), *size)
    return out
