"""Abutment arrays: every cell next to every other cell, and rows of 4 of each, in
rows that meet the way a placer puts them (VDD to VDD and VSS to VSS by flipping about
x; cells mirrored about y where the template allows it, LEF SYMMETRY X Y).

Row 0 (y = 0..H, R0): an Euler tour over ordered pairs, so each ordered pair (a, b),
  a == b included, stands side by side once.
Row +1 (y = H..2H, flipped MX): the same tour, every other cell also mirrored (MY).
Row -1 (y = -H..0, flipped MX): 4 of each cell in a row, alternately mirrored.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..template import HEIGHT


def euler_pairs(n: int) -> list[int]:
    """A sequence over 0..n-1 in which every ordered pair (i, j) appears adjacent once
    (Euler circuit of the complete digraph with loops, Hierholzer)."""
    if n == 0:
        return []
    unused = {i: list(range(n - 1, -1, -1)) for i in range(n)}
    stack, tour = [0], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            tour.append(stack.pop())
    return tour[::-1]


def build_array(gds_files: list[Path], out: Path, top: str = "fascil_abut") -> Path:
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = []
    for g in gds_files:
        before = {c.cell_index() for c in ly.each_cell()}
        ly.read(str(g))
        new_tops = [c for c in ly.top_cells() if c.cell_index() not in before]
        if len(new_tops) != 1:
            raise ValueError(f"{g}: expected one top cell, found {[c.name for c in new_tops]}")
        cells.append(new_tops[0])
    topc = ly.create_cell(top)

    def place_row(seq: list[int], y0: float, flip_x: bool, mirror_alt: bool):
        x = 0.0
        for k, idx in enumerate(seq):
            c = cells[idx]
            w = c.dbbox().width()
            mirror_y = mirror_alt and (k % 2 == 1)
            # rotation/mirror about the cell's own box, then shifted into place
            if flip_x and mirror_y:      # R180 = MX then MY
                tr = kdb.DCplxTrans(1.0, 180.0, False, kdb.DVector(x + w, y0 + HEIGHT))
            elif flip_x:                 # M0: y -> -y
                tr = kdb.DCplxTrans(1.0, 0.0, True, kdb.DVector(x, y0 + HEIGHT))
            elif mirror_y:               # M90: x -> -x
                tr = kdb.DCplxTrans(1.0, 180.0, True, kdb.DVector(x + w, y0))
            else:
                tr = kdb.DCplxTrans(1.0, 0.0, False, kdb.DVector(x, y0))
            topc.insert(kdb.DCellInstArray(c.cell_index(), tr))
            x += w

    tour = euler_pairs(len(cells))
    place_row(tour, 0.0, flip_x=False, mirror_alt=False)
    place_row(tour, HEIGHT, flip_x=True, mirror_alt=True)
    fours = [i for i in range(len(cells)) for _ in range(4)]
    place_row(fours, -HEIGHT, flip_x=True, mirror_alt=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.select_all_cells()
    ly.write(str(out), opts)
    return out
