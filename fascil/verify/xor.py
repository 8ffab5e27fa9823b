"""Kit-likeness check: no cell of ours equals a cell of the kit's
sg13g2_stdcell library on Activ, GatPoly and Metal1.

For each of our layouts and each kit cell K (window = K's prBoundary), in each of K's
four placements (R0, MX, MY, R180: the orientations a row placer uses):

* same size: when our prBoundary has K's size, the two are XORed origin-aligned
  (window on window);
* any alignment: K's window is searched over our whole layout.  An anchor polygon of
  K (one per layer) that lies inside its window without touching its edges must
  reappear as a whole polygon of ours, translated; every translation where one does
  (any offset, which includes the site grid) is a candidate, and the three layers of ours clipped to the
  moved window are XORed with K's.  A kit cell with no such inner polygon (its shapes
  all touch the window edge) is tried at every site-grid offset (x multiples of
  SITE_W, y multiples of the kit row height) instead.

A pair is *equal* when the XOR is empty on all three layers.  Any equal pair fails.

    python -m fascil.verify.xor [--build build] [--kit GDS] [GDS ...]
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech as t

LAYERS = ("Activ", "GatPoly", "Metal1")
KIT_GDS = (t.KIT / "libs.ref" / "sg13g2_stdcell" / "gds"
           / "sg13g2_stdcell.gds")
#: kit site (um): x pitch of the grid search for anchor-less kit cells
KIT_SITE = (0.48, 3.78)
#: (rotation in 90 degree steps, mirror about the x axis first)
ORIENTS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


@dataclass
class Shapes:
    """One layout on the three layers (merged), and its window (prBoundary)."""
    name: str
    window: kdb.Box
    layers: dict[str, kdb.Region]


@dataclass
class XorResult:
    cell: str
    gds: Path
    same_size_pairs: int = 0
    candidates: int = 0          # placements XORed (same-size and anchored)
    equal: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.equal

    def summary(self) -> str:
        head = (f"{self.same_size_pairs} same-size pair(s), {self.candidates} "
                f"placement(s) XORed")
        return head if self.clean else f"EQUAL TO KIT: {', '.join(self.equal)} ({head})"


def _layer(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*t.gds_layers[name])


def _shapes(ly: kdb.Layout, cell: kdb.Cell) -> Shapes:
    lay = {n: kdb.Region(cell.begin_shapes_rec(_layer(ly, n))).merged() for n in LAYERS}
    # prBoundary: ours on 189/0 (the tech's datatype), the kit's on 189/4
    pr = t.gds_layers["prBoundary"][0]
    win = kdb.Box()
    for dt in sorted({t.gds_layers["prBoundary"][1], 4}):
        li = ly.find_layer(pr, dt)
        if li is not None:
            win += kdb.Region(cell.begin_shapes_rec(li)).bbox()
    if win.empty():
        win = cell.bbox()
    return Shapes(cell.name, win, lay)


def read_kit(path: Path = KIT_GDS) -> list[Shapes]:
    ly = kdb.Layout()
    ly.read(str(path))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ValueError(f"{path}: dbu {ly.dbu}, expected 0.001")
    out = []
    for c in ly.top_cells():
        s = _shapes(ly, c)
        # the kit's shapes reach beyond the prBoundary (rails): keep the window's part
        wreg = kdb.Region(s.window)
        s.layers = {n: r & wreg for n, r in s.layers.items()}
        out.append(s)
    if not out:
        raise ValueError(f"no cells in {path}")
    return out


def read_ours(gds: Path) -> Shapes:
    ly = kdb.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise ValueError(f"{gds}: dbu {ly.dbu}, expected 0.001")
    tops = ly.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {[c.name for c in tops]}")
    return _shapes(ly, tops[0])


def _sig(p: kdb.Polygon) -> tuple:
    b = p.bbox()
    return (b.width(), b.height(), p.area(), p.num_points())


def _index(ours: Shapes) -> dict[str, dict[tuple, list[kdb.Point]]]:
    idx: dict[str, dict[tuple, list[kdb.Point]]] = {}
    for n, reg in ours.layers.items():
        d = idx.setdefault(n, {})
        for p in reg.each():
            d.setdefault(_sig(p), []).append(p.bbox().p1)
    return idx


def _equal_at(ours: Shapes, kit: dict[str, kdb.Region], win: kdb.Box) -> bool:
    """XOR of ours, clipped to ``win``, with the placed kit cell: empty on all layers."""
    wreg = kdb.Region(win)
    for n in LAYERS:
        if not ((ours.layers[n] & wreg) ^ kit[n]).is_empty():
            return False
    return True


def _placed(k: Shapes, tr: kdb.Trans) -> tuple[dict[str, kdb.Region], kdb.Box]:
    """K transformed by orientation ``tr`` and shifted so its window starts at 0,0."""
    win = k.window.transformed(tr)
    shift = kdb.Trans(-win.left, -win.bottom)
    full = shift * tr
    return ({n: r.transformed(full) for n, r in k.layers.items()},
            k.window.transformed(full))


def _anchors(layers: dict[str, kdb.Region], win: kdb.Box) -> list[tuple[str, kdb.Polygon]]:
    """Per layer, an inner polygon (not touching the window's edges): the one with the
    most points, then the largest area.  An equal placement matches every anchor, so
    the union of their candidate offsets holds it."""
    inner = kdb.Box(win.left + 1, win.bottom + 1, win.right - 1, win.top - 1)
    out = []
    for n in LAYERS:
        best = None
        for p in layers[n].each():
            if inner.contains(p.bbox().p1) and inner.contains(p.bbox().p2):
                key = (p.num_points(), p.area())
                if best is None or key > best[0]:
                    best = (key, p)
        if best:
            out.append((n, best[1]))
    return out


def check(gds: Path, kit: list[Shapes], name: str | None = None) -> XorResult:
    t0 = time.monotonic()
    ours = read_ours(gds)
    res = XorResult(name or ours.name, gds)
    idx = _index(ours)
    site_x = round(KIT_SITE[0] / 0.001)
    row_y = round(KIT_SITE[1] / 0.001)
    for k in kit:
        for oname, (rot, mir) in ORIENTS.items():
            layers, win = _placed(k, kdb.Trans(rot, mir, 0, 0))
            offsets: set[tuple[int, int]] = set()
            if (win.width(), win.height()) == (ours.window.width(), ours.window.height()):
                res.same_size_pairs += 1
                offsets.add((ours.window.left, ours.window.bottom))
            anchors = _anchors(layers, win)
            for ln, p in anchors:
                for q in idx[ln].get(_sig(p), []):
                    offsets.add((q.x - p.bbox().left, q.y - p.bbox().bottom))
            if not anchors:
                ow = ours.window
                for dx in range(ow.left, ow.right - win.width() + 1, site_x):
                    for dy in range(ow.bottom, ow.top - win.height() + 1, row_y):
                        offsets.add((dx, dy))
            for dx, dy in sorted(offsets):
                sh = kdb.Trans(dx, dy)
                res.candidates += 1
                if _equal_at(ours, {n: r.transformed(sh) for n, r in layers.items()},
                             win.transformed(sh)):
                    res.equal.append(f"{k.name} {oname} at ({dx * 0.001:g}, {dy * 0.001:g})")
    res.seconds = time.monotonic() - t0
    return res


def our_layouts(build: Path) -> dict[str, Path]:
    """Every catalogue cell built in <build>/gds, by name."""
    from ..catalog import CELLS
    out = {}
    for e in CELLS:
        g = build / "gds" / f"{e.name}.gds"
        if g.is_file():
            out[e.name] = g
    return out


def main(argv: list[str] | None = None) -> int:
    from ..catalog import ROOT
    ap = argparse.ArgumentParser(prog="python -m fascil.verify.xor")
    ap.add_argument("gds", nargs="*", type=Path)
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--kit", type=Path, default=KIT_GDS)
    a = ap.parse_args(argv)
    kit = read_kit(a.kit)
    files = {g.stem: g for g in a.gds} or our_layouts(a.build)
    if not files:
        raise SystemExit(f"nothing to check in {a.build}/gds: run `make cells` first")
    bad = 0
    print(f"XOR: {len(files)} layout(s) against {len(kit)} kit cells", flush=True)
    for k, (name, g) in enumerate(sorted(files.items()), 1):
        r = check(g, kit, name)
        bad += not r.clean
        print(f"[{k}/{len(files)}] {name}: {'pass' if r.clean else 'FAIL'} "
              f"({r.summary()}, {r.seconds:.1f} s)", flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
