"""LEF/layout consistency: each committed LEF macro against the layout
`make cells` built for it.

For every MACRO of every lef/*.lef file:

* the cell's layout exists (<build>/gds/<macro>.gds);
* SIZE equals the layout's prBoundary (its bounding box when it has none); with a
  SITE, the site is the template's (FascilSite), the height the row height and the
  width a whole number of sites;
* the LEF's pins are exactly the layout's pin texts (Metal1..Metal3, datatype 25);
* every pin RECT lies entirely on layout shapes of the same layer that belong to the
  pin's net (nets from :class:`fascil.verify.conn.Conn`);
* every OBS RECT lies on layout shapes of its layer.

    python -m fascil.verify.lefcheck [--build build] [LEF ...]
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech as t
from ..template import HEIGHT, SITE_NAME, SITE_W
from .conn import METALS, Conn

DBU = 0.001


@dataclass
class Macro:
    name: str
    size: tuple[float, float] | None = None
    site: str | None = None
    cls: str = ""
    pins: dict[str, list[tuple[str, tuple[float, ...]]]] = field(default_factory=dict)
    obs: list[tuple[str, tuple[float, ...]]] = field(default_factory=list)


def parse(text: str) -> dict[str, Macro]:
    """MACRO blocks of a LEF text: SIZE, SITE, CLASS, pin and OBS rectangles."""
    out: dict[str, Macro] = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.S | re.M):
        mac = Macro(m.group(1))
        body = m.group(2)
        if s := re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M):
            mac.size = (float(s.group(1)), float(s.group(2)))
        if s := re.search(r"^\s*SITE (\S+) ;", body, re.M):
            mac.site = s.group(1)
        if s := re.search(r"^\s*CLASS ([^;]+);", body, re.M):
            mac.cls = s.group(1).strip()
        for p in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", body, re.S | re.M):
            mac.pins[p.group(1)] = _rects(p.group(2))
        if o := re.search(r"^\s*OBS\n(.*?)^\s*END\s*$", body, re.S | re.M):
            mac.obs = _rects(o.group(1))
        out[mac.name] = mac
    return out


def _rects(block: str) -> list[tuple[str, tuple[float, ...]]]:
    rects, layer = [], None
    for ln in block.splitlines():
        f = ln.split()
        if f[:1] == ["LAYER"]:
            layer = f[1]
        elif f[:1] == ["RECT"]:
            if layer is None:
                raise ValueError(f"RECT before any LAYER: {ln.strip()}")
            rects.append((layer, tuple(float(v) for v in f[1:5])))
    return rects


@dataclass
class LefResult:
    macro: str
    lef: Path
    errors: list[str] = field(default_factory=list)
    rects: int = 0

    @property
    def clean(self) -> bool:
        return not self.errors

    def summary(self) -> str:
        return (f"{self.rects} rect(s) on their shapes" if self.clean
                else "; ".join(self.errors[:4]) + (" ..." if len(self.errors) > 4 else ""))


def _box(r: tuple[float, ...]) -> kdb.Box:
    return kdb.Box(*(round(v / DBU) for v in r))


def _pin_texts(ly: kdb.Layout, cell: kdb.Cell) -> dict[str, set[str]]:
    out: dict[str, set[str]] = {}
    for m in METALS:
        li = ly.find_layer(*t.textgds_layers[f"{m}.pin"])
        if li is None:
            continue
        for s in cell.begin_shapes_rec(li):
            if s.shape().is_text():
                out.setdefault(s.shape().text.string, set()).add(m)
    return out


def check_macro(mac: Macro, gds: Path, lef: Path) -> LefResult:
    res = LefResult(mac.name, lef)
    if not gds.is_file():
        res.errors.append(f"no layout {gds}")
        return res
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(mac.name)
    if cell is None:
        res.errors.append(f"{gds} has no cell {mac.name}")
        return res
    cell.flatten(True)
    pr = kdb.Region(cell.begin_shapes_rec(ly.layer(*t.gds_layers["prBoundary"]))).bbox()
    if pr.empty():
        pr = cell.bbox()
    w, h = pr.width() * DBU, pr.height() * DBU
    if mac.size is None:
        res.errors.append("no SIZE")
    elif abs(mac.size[0] - w) > 1e-6 or abs(mac.size[1] - h) > 1e-6:
        res.errors.append(f"SIZE {mac.size[0]:g} x {mac.size[1]:g} != layout {w:g} x {h:g}")
    if (pr.left, pr.bottom) != (0, 0):
        res.errors.append(f"layout origin at {pr.p1.to_dtype(DBU)}, LEF ORIGIN is 0 0")
    if mac.site is not None:
        if mac.site != SITE_NAME:
            res.errors.append(f"SITE {mac.site} is not {SITE_NAME}")
        if abs(h - HEIGHT) > 1e-6:
            res.errors.append(f"height {h:g} is not the row height {HEIGHT}")
        if abs(w / SITE_W - round(w / SITE_W)) > 1e-6:
            res.errors.append(f"width {w:g} is not a whole number of {SITE_W} um sites")
    texts = _pin_texts(ly, cell)
    if set(texts) != set(mac.pins):
        res.errors.append(f"pins: LEF {sorted(mac.pins)} != layout {sorted(texts)}")
    conn = Conn(ly, cell)
    layers = {m: kdb.Region(cell.begin_shapes_rec(ly.layer(*t.gds_layers[m]))).merged()
              for m in METALS}
    for pin, rects in mac.pins.items():
        net = conn.circuit.net_by_name(pin)
        for layer, r in rects:
            res.rects += 1
            if layer not in METALS:
                res.errors.append(f"{pin}: layer {layer} not checked (not Metal1..3)")
                continue
            on = conn.shapes(net, layer) if net is not None else kdb.Region()
            off = kdb.Region(_box(r)) - on
            if not off.is_empty():
                res.errors.append(f"{pin}: {layer} RECT {' '.join(f'{v:g}' for v in r)} "
                                  f"is off its net's shapes")
    for layer, r in mac.obs:
        res.rects += 1
        if layer in layers and not (kdb.Region(_box(r)) - layers[layer]).is_empty():
            res.errors.append(f"OBS {layer} RECT {' '.join(f'{v:g}' for v in r)} "
                              f"is off the layout")
    return res


def check_lef(lef: Path, gds_dir: Path) -> list[LefResult]:
    macros = parse(Path(lef).read_text())
    if not macros:
        raise ValueError(f"{lef}: no MACRO")
    return [check_macro(m, gds_dir / f"{name}.gds", Path(lef)) for name, m in macros.items()]


def lef_files(root: Path) -> list[Path]:
    return sorted((root / "lef").glob("*.lef"))


def main(argv: list[str] | None = None) -> int:
    from ..catalog import ROOT
    ap = argparse.ArgumentParser(prog="python -m fascil.verify.lefcheck")
    ap.add_argument("lef", nargs="*", type=Path)
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    a = ap.parse_args(argv)
    files = a.lef or lef_files(ROOT)
    bad = 0
    for f in files:
        for r in check_lef(f, a.build / "gds"):
            bad += not r.clean
            print(f"{f.name} {r.macro}: {'pass' if r.clean else 'FAIL'} ({r.summary()})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
