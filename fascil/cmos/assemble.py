"""GDS assemblies of the row cells for the checks: a cell between two tap cells, and
the abutment row (every cell side by side, with a row flipped about x above it so
VDD meets VDD).  Written with klayout.db from the cells' own GDS export."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..layout import export_gds, insert_gds_extra, merge_cell_shapes
from ..template import HEIGHT
from .rowcells import SPECS, TAP, rowcell


def _layout(names: list[str]) -> kdb.Layout:
    cells = [rowcell(n).cell for n in dict.fromkeys(names)]
    ly = kdb.Layout()
    ly.dbu = 0.001
    from pdkmaster.io.klayout import export2db
    from .. import tech as t
    for c in cells:
        export2db(c, pya_layout=ly, gds_layers=t.gds_layers,
                  textgds_layers=t.textgds_layers, add_pin_label=True, merge=True)
        insert_gds_extra(ly, ly.cell(c.name), c)
    return ly


def _width(ly: kdb.Layout, name: str) -> float:
    from .. import tech as t
    box = ly.cell(name).dbbox_per_layer(ly.layer(*t.gds_layers["prBoundary"]))
    if box.empty():
        raise ValueError(f"{name}: no prBoundary")
    return round(box.width(), 6)


def place_row(ly, top, names: list[str], y: float = 0.0, flip: bool = False,
              mirror_every: int = 0) -> float:
    """Place ``names`` side by side from x=0; ``flip``: mirrored about x at ``y``
    (the row's VDD edge at ``y``).  Returns the row width."""
    x = 0.0
    for i, n in enumerate(names):
        c = ly.cell(n)
        w = _width(ly, n)
        mirror_y = bool(mirror_every) and i % mirror_every == 1
        if flip and mirror_y:
            tr = kdb.DTrans(kdb.DTrans.R180, kdb.DVector(x + w, y + HEIGHT))
        elif flip:
            tr = kdb.DTrans(kdb.DTrans.M0, kdb.DVector(x, y + HEIGHT))
        elif mirror_y:
            tr = kdb.DTrans(kdb.DTrans.M90, kdb.DVector(x + w, y))
        else:
            tr = kdb.DTrans(kdb.DVector(x, y))
        top.insert(kdb.DCellInstArray(c.cell_index(), tr))
        x += w
    return x


def between_taps(cell: str, path: Path | str, flat_name: str | None = None) -> Path:
    """tap | cell | tap in one GDS, top cell ``<cell>_intap`` (hierarchical); with
    ``flat_name`` the top is flattened and named so (for LVS against the cell's CDL)."""
    ly = _layout([TAP, cell])
    top = ly.create_cell(f"{cell}_intap")
    place_row(ly, top, [TAP, cell, TAP])
    if flat_name:
        top.flatten(-1, True)      # the children are pruned
        merge_cell_shapes(top)
        top.name = flat_name
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def abutment_row(path: Path | str, name: str = "fascil_rowcells_abut") -> Path:
    """Every cell side by side (a tap at both ends and between the groups), and the
    same row flipped about x at y = 2 * HEIGHT above it, alternate cells mirrored
    about y, so VDD meets VDD."""
    order = [TAP] + [n for n in SPECS if n != TAP] + [TAP]
    ly = _layout(order)
    top = ly.create_cell(name)
    place_row(ly, top, order)
    place_row(ly, top, list(reversed(order)), y=HEIGHT, flip=True, mirror_every=2)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def single(cell: str, path: Path | str) -> Path:
    rc = rowcell(cell)
    export_gds(rc.cell, path)
    return Path(path)
