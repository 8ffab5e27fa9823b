"""LEF of the row cells, written FROM THE LAYOUT.

Each cell's GDS is read back with klayout.db.  For each pin text (Metal1/Metal2 text
layers) the pin is the set of Metal1/Metal2 polygons connected to the text's polygon
through Via1 (the net on the routing layers, not only the drawn pin shape); OBS is
the rest of Metal1/Metal2.  SIZE comes from the prBoundary.  Run:

    python -m fascil.views.lef [OUT.lef] [GDS_DIR]
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

from .. import tech as t
from ..template import HEIGHT, SITE_NAME, SITE_W

ROOT = Path(__file__).resolve().parents[2]
LEF = ROOT / "lef" / "fascil_rowcells.lef"
ROUTING = ("Metal1", "Metal2")     # LEF layer names = the ORFS/kit tech LEF's
CLASS = {"logic": "CORE", "tiehigh": "CORE TIEHIGH", "tielow": "CORE TIELOW",
         "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _f(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rects(region: kdb.Region, dbu: float) -> list[tuple[float, ...]]:
    """Manhattan polygons as non-overlapping rectangles, sorted."""
    out = []
    for poly in region.merged().each():
        for tz in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = tz.bbox()
            if tz.area() != b.area():
                raise ValueError(f"non-Manhattan shape {poly}")
            out.append(tuple(round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top)))
    return sorted(out)


def _nets(ly: kdb.Layout, cell: kdb.Cell):
    """{pin name: {layer: Region}}, and the remaining {layer: Region} (OBS)."""
    reg = {n: kdb.Region(cell.begin_shapes_rec(ly.layer(*t.gds_layers[n]))).merged()
           for n in (*ROUTING, "Via1")}
    polys = {n: list(reg[n].each()) for n in ROUTING}
    via = reg["Via1"]
    texts = []
    for n in ROUTING:
        li = ly.layer(*t.textgds_layers[f"{n}.pin"])
        for s in cell.begin_shapes_rec(li):
            if s.shape().is_text():
                tx = s.shape().text.transformed(s.trans())
                texts.append((tx.string, n, tx.x, tx.y))
    used = {n: set() for n in ROUTING}
    pins: dict[str, dict[str, set[int]]] = {}
    for name, layer, x, y in sorted(texts):
        probe = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        seed = [i for i, p in enumerate(polys[layer])
                if not kdb.Region(p).interacting(probe).is_empty()]
        if not seed:
            raise ValueError(f"pin text {name} at ({x}, {y}) is on no {layer} shape")
        got = pins.setdefault(name, {n: set() for n in ROUTING})
        todo = [(layer, seed[0])]
        while todo:
            ln, i = todo.pop()
            if i in got[ln]:
                continue
            got[ln].add(i)
            other = ROUTING[1 - ROUTING.index(ln)]
            vias = via.interacting(kdb.Region(polys[ln][i]))
            for j, q in enumerate(polys[other]):
                if j not in got[other] and not vias.interacting(kdb.Region(q)).is_empty():
                    todo.append((other, j))
    for name, got in pins.items():
        for n in ROUTING:
            used[n] |= got[n]
    pin_regions = {name: {n: kdb.Region([polys[n][i] for i in sorted(got[n])])
                          for n in ROUTING} for name, got in pins.items()}
    obs = {n: kdb.Region([p for i, p in enumerate(polys[n]) if i not in used[n]])
           for n in ROUTING}
    return pin_regions, obs


def macro(gds: Path, name: str, spec) -> str:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    box = kdb.Region(cell.begin_shapes_rec(ly.layer(*t.gds_layers["prBoundary"]))).bbox()
    if box.empty():
        raise ValueError(f"{name}: no prBoundary in {gds}")
    dbu = ly.dbu
    w, h = box.width() * dbu, box.height() * dbu
    pins, obs = _nets(ly, cell)
    out = [f"MACRO {name}", f"  CLASS {CLASS[spec.kind]} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {name} 0 0 ;", f"  SIZE {_f(w)} BY {_f(h)} ;", "  SYMMETRY X Y ;",
           f"  SITE {SITE_NAME} ;"]
    order = [p for p in spec.pins] + ["VDD", "VSS"]
    if set(pins) != set(order):
        raise ValueError(f"{name}: pin texts {sorted(pins)} != pins {sorted(order)}")
    for p in order:
        if p in ("VDD", "VSS"):
            direction, use = "INOUT", "POWER" if p == "VDD" else "GROUND"
        else:
            direction, use = ("OUTPUT" if p == spec.output else "INPUT"), "SIGNAL"
        out += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if p in ("VDD", "VSS"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for n in ROUTING:
            rects = _rects(pins[p][n], dbu)
            if rects:
                out.append(f"      LAYER {n} ;")
                out += [f"        RECT {' '.join(_f(v) for v in r)} ;" for r in rects]
        out += ["    END", f"  END {p}"]
    obs_lines = []
    for n in ROUTING:
        rects = _rects(obs[n], dbu)
        if rects:
            obs_lines.append(f"    LAYER {n} ;")
            obs_lines += [f"      RECT {' '.join(_f(v) for v in r)} ;" for r in rects]
    if obs_lines:
        out += ["  OBS", *obs_lines, "  END"]
    out.append(f"END {name}")
    return "\n".join(out) + "\n"


def write_gds(gds_dir: Path) -> dict[str, Path]:
    from ..layout import export_gds
    from ..cmos.rowcells import SPECS, rowcell
    paths = {}
    for name in SPECS:
        paths[name] = gds_dir / f"{name}.gds"
        export_gds(rowcell(name).cell, paths[name])
    return paths


def lef_text(gds_dir: Path) -> str:
    from ..cmos.rowcells import SPECS
    paths = write_gds(Path(gds_dir))
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            "# Fascil CMOS row cells.  Written by fascil/views/lef.py from the cells' GDS",
            "# (pins: the pin net's Metal1/Metal2; OBS: the other Metal1/Metal2).",
            "# Use with the ihp-sg13g2 tech LEF (layers Metal1, Via1, Metal2).", "",
            f"SITE {SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {_f(SITE_W)} BY {_f(HEIGHT)} ;", f"END {SITE_NAME}", ""]
    body = [macro(paths[n], n, s) for n, s in SPECS.items()]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def main(argv: list[str]) -> int:
    out = Path(argv[0]) if argv else LEF
    gds_dir = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "rowcells" / "gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_text(gds_dir))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
