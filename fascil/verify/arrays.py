"""Abutment arrays: every cell next to every other cell, and rows of 4 of each, in
rows that meet the way a placer puts them (VDD to VDD and VSS to VSS by flipping about
x; cells mirrored about y where the template allows it, LEF SYMMETRY X Y).

Row 0 (y = 0..H, R0): an Euler tour over ordered pairs of the cells with their own
  taps, so each ordered pair (a, b), a == b included, stands side by side once.
Row +1 (y = H..2H, flipped MX): the same tour, every other cell also mirrored (MY).
Row -1 (y = -H..0, flipped MX): 4 of each cell in a row, alternately mirrored.
Rows of tapless row cells, in files of two rows each (the second flipped, VDD to VDD): (no taps of their
  own, so latch-up rules need a tap cell by them) in segments that keep a tap cell
  beside each: ``tap A B tap`` for every ordered pair of tapless cells, ``tap A X`` and
  ``X A tap`` for every other cell X, and ``tap A A A A tap``.

Tapless cells alone: ``between_taps`` builds ``tap | cell | tap`` (hierarchical, for
DRC) and a flattened copy named as the cell (for LVS against the cell's CDL).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..layout import merge_cell_shapes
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


def _read_tops(ly, gds_files: list[Path]) -> list:
    cells = []
    for g in gds_files:
        before = {c.cell_index() for c in ly.each_cell()}
        ly.read(str(g))
        new_tops = [c for c in ly.top_cells() if c.cell_index() not in before]
        if len(new_tops) != 1:
            raise ValueError(f"{g}: expected one top cell, found {[c.name for c in new_tops]}")
        cells.append(new_tops[0])
    return cells


def _write(ly, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.select_all_cells()
    ly.write(str(out), opts)
    return out


def _write_top(ly, top, out: Path) -> Path:
    """Write ``top`` and what it instantiates (not the other tops of ``ly``)."""
    out.parent.mkdir(parents=True, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(top.cell_index())
    ly.write(str(out), opts)
    return out


def _placer(topc, cells):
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
    return place_row


def build_array(gds_files: list[Path], out: Path, top: str = "fascil_abut",
                tapless: list[Path] = (), tap: Path | None = None,
                mixed: list[Path] = ()) -> list[Path]:
    """The abutment array of ``gds_files`` (current-mode cells: rows -1, 0, +1 in
    ``out``) and, with ``tapless`` row cells and the ``tap`` cell, the mixed rows
    ``<top>_rows<k>.gds``.  ``mixed`` cells (a current-mode and a CMOS part, own
    taps: the converters) go in those single rows only: on both sides of every
    current-mode cell and of every tapless row cell (tap cells beyond), beside every
    mixed cell (both orders) and the tap cell.  Returns the files written."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = _read_tops(ly, list(gds_files))
    n = len(cells)
    loose = _read_tops(ly, list(tapless))
    mix = _read_tops(ly, list(mixed))
    if (loose or mix) and tap is None:
        raise ValueError("tapless and mixed cells need a tap cell")
    tap_cell = _read_tops(ly, [tap])[0] if (loose or mix) else None
    all_cells = cells + loose + ([tap_cell] if tap_cell else []) + mix
    topc = ly.create_cell(top)
    place_row = _placer(topc, all_cells)
    out = Path(out)

    tour = euler_pairs(n)
    place_row(tour, 0.0, flip_x=False, mirror_alt=False)
    place_row(tour, HEIGHT, flip_x=True, mirror_alt=True)
    fours = [i for i in range(n) for _ in range(4)]
    place_row(fours, -HEIGHT, flip_x=True, mirror_alt=True)
    outs = [_write_top(ly, topc, out)]
    if loose or mix:
        # the tapless rows go to files of their own, two rows (VDD to VDD) each:
        # smaller runs for the kit deck, which has crashed at exit on the whole array
        ti = n + len(loose)
        segs = []
        idx = list(range(n, n + len(loose)))
        for a in idx:
            segs += [[ti, a, b, ti] for b in idx]
            segs += [[ti, a, x] for x in range(n)]
            segs += [[x, a, ti] for x in range(n)]
            segs.append([ti, a, a, a, a, ti])
        if loose:
            segs += [[ti, x, ti] for x in range(n)]    # the tap beside every other cell
        # mixed cells: every current-mode cell and every tapless row cell gets one on
        # each side (taking turns over the mixed cells: their edges are a current-mode
        # cell's ring side and a row cell's NWell side, which those neighbours meet
        # whichever mixed cell it is); every ordered pair of mixed cells; the tap cell
        mids = list(range(ti + 1, ti + 1 + len(mix)))
        if mids:
            k = len(mids)
            segs += [[mids[i % k], x, mids[(i + 1) % k]] for i, x in enumerate(range(n))]
            segs += [[ti, a, mids[i % k], a, ti] for i, a in enumerate(idx)]
            segs += [[m, o] for m in mids for o in mids]
            segs += [[ti, m, ti, m] for m in mids]
        # rows of about 40 placements, alternating orientation downwards
        rows, cur = [], []
        for sg in segs:
            cur += sg
            if len(cur) >= 40:
                rows.append(cur)
                cur = []
        if cur:
            rows.append(cur)
        for k, seq in enumerate(rows):
            part = f"{top}_rows{k}"
            pc = ly.create_cell(part)
            _placer(pc, all_cells)(seq, 0.0, flip_x=(k % 2 == 1), mirror_alt=True)
            outs.append(_write_top(ly, pc, out.with_name(f"{part}.gds")))
    return outs


def between_taps(cell_gds: Path, tap_gds: Path, out: Path, flat_name: str | None = None) -> Path:
    """``tap | cell | tap`` in one GDS (top ``<cell>_intap``); with ``flat_name`` the
    top is flattened and renamed (LVS sees exactly the cell's devices: taps have none)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    tap, cell = _read_tops(ly, [tap_gds, cell_gds])
    topc = ly.create_cell(f"{cell.name}_intap")
    _placer(topc, [tap, cell])([0, 1, 0], 0.0, flip_x=False, mirror_alt=False)
    if flat_name:
        topc.flatten(-1, True)      # the taps' and the cell's shapes, one cell
        merge_cell_shapes(topc)
        topc.name = flat_name
    return _write(ly, out)


def self_abutment(gds: Path, out: Path, top: str, mixed: bool = False) -> Path:
    """The one cell of ``gds`` abutting itself the way a placer puts it: for a cell
    with its own ring or taps the rows of :func:`build_array` (side by side, rows
    flipped VDD to VDD and mirrored, four in a row); a ``mixed`` cell (converters:
    single rows only, never stacked) four in one row, every other one mirrored."""
    if not mixed:
        return build_array([Path(gds)], Path(out), top)[0]
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = _read_tops(ly, [Path(gds)])
    topc = ly.create_cell(top)
    _placer(topc, cells)([0, 0, 0, 0], 0.0, flip_x=False, mirror_alt=True)
    return _write_top(ly, topc, Path(out))
