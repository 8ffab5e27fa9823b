"""A PCell of library "Fascil" as a static cell, inside the klayout application.

Used by scripts/build_cells.py (the catalogue) and scripts/build_cell.py (one cell at
any size): the parameters are checked first (:func:`fascil.pcells.validate`), the PCell
is instantiated through the library, converted to a static cell of the given name and
written alone to a GDS file -- only if it holds shapes: a PCell that refused its
parameters leaves an empty cell, and no file is written for it.
"""
from __future__ import annotations

import os
from pathlib import Path

import pya

from . import LIB_NAME, validate


class BuildError(RuntimeError):
    pass


def build(pcell: str, params: dict, name: str, gds: Path) -> pya.DBox:
    """Instantiate ``pcell`` with ``params`` as top cell ``name`` into ``gds``; returns
    its bounding box (um).  ParamError on bad parameters; BuildError when the PCell
    drew nothing (the generator's message goes to KLayout's log) -- ``gds`` is then
    not written, and an earlier file of that path is removed."""
    gds = Path(gds)
    if gds.exists():
        gds.unlink()
    values = validate(pcell, params)
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    variant = ly.create_cell(pcell, LIB_NAME, values)
    if variant is None:
        raise BuildError(f"PCell {pcell!r} not found in library {LIB_NAME}")
    static = ly.cell(ly.convert_cell_to_static(variant.cell_index()))
    static.name = name
    # drop the library proxy, keep only the static copy
    ly.delete_cell(variant.cell_index())
    bbox = static.dbbox()
    if bbox.empty() or bbox.width() == 0:
        raise BuildError(f"{name}: {pcell}({values}) drew nothing (the generator refused "
                         f"its parameters: see the message above); no GDS written")
    gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = gds.with_name(f".{os.getpid()}.{gds.name}")
    ly.write(str(tmp))
    tmp.replace(gds)
    return bbox
