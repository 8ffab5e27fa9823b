"""LEF written FROM THE LAYOUT: the row cells (MACROs on FascilSite) and the
current-mode cells (CLASS BLOCK).

Each cell's GDS is read back with klayout.db and its routing layers are connected
through their vias (klayout.db.LayoutToNetlist).  A pin is the whole net on the routing
layers that its pin text sits on (not only the drawn pin shape); OBS is the rest of
the routing layers.  Run:

    python -m fascil.views.lef rowcells [--out OUT.lef] [--gds-dir DIR]
        (SITE FascilSite and the row cells; writes their GDS to DIR first)
    python -m fascil.views.lef cml [--out OUT.lef] [--gds-dir build/gds]
        (every current-mode cell of the catalogue, read from `make cells`' GDS)
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from .. import tech as t
from ..template import HEIGHT, SITE_NAME, SITE_W

ROOT = Path(__file__).resolve().parents[2]
LEF = ROOT / "lef" / "fascil_rowcells.lef"
CML_LEF = ROOT / "lef" / "fascil_cml.lef"
#: routing layers (LEF names = the ORFS/kit tech LEF's) and the vias between them
ROUTING = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")
CLASS = {"logic": "CORE", "tiehigh": "CORE TIEHIGH", "tielow": "CORE TIELOW",
         "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
#: outputs of the current-mode cells (every other signal pin is an input)
CML_OUTPUTS = ("OUTP", "OUTN", "Q", "QN", "OUT", "Q0", "Q0N", "Q1", "Q1N")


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
    """{pin name: {layer: Region}} (the net each pin text sits on, on every routing
    layer), and the remaining {layer: Region} (OBS)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {}
    for n in (*ROUTING, *VIAS):
        lay[n] = l2n.make_layer(ly.layer(*t.gds_layers[n]), n)
        l2n.connect(lay[n])
    for i, v in enumerate(VIAS):
        l2n.connect(lay[ROUTING[i]], lay[v])
        l2n.connect(lay[v], lay[ROUTING[i + 1]])
    l2n.extract_netlist()
    full = {n: kdb.Region(cell.begin_shapes_rec(ly.layer(*t.gds_layers[n]))).merged()
            for n in ROUTING}
    texts = []
    for n in ROUTING:
        li = ly.layer(*t.textgds_layers[f"{n}.pin"])
        for s in cell.begin_shapes_rec(li):
            if s.shape().is_text():
                tx = s.shape().text.transformed(s.trans())
                texts.append((tx.string, n, tx.x, tx.y))
    pins: dict[str, dict[str, kdb.Region]] = {}
    seen: dict[str, int] = {}
    for name, layer, x, y in sorted(texts):
        net = l2n.probe_net(lay[layer], kdb.Point(x, y))
        if net is None:
            raise ValueError(f"pin text {name} at ({x}, {y}) is on no {layer} shape")
        cid = net.cluster_id
        if seen.setdefault(name, cid) != cid:
            raise ValueError(f"pin {name}: texts on two unconnected nets")
        owner = [p for p, c in seen.items() if c == cid and p != name]
        if owner:
            raise ValueError(f"pins {name} and {owner[0]} are one net (short)")
        pins[name] = {n: l2n.shapes_of_net(net, lay[n], True).merged() for n in ROUTING}
    obs = {}
    for n in ROUTING:
        used = kdb.Region()
        for got in pins.values():
            used += got[n]
        # whole merged polygons: a pin net's polygon is never cut by the subtraction
        obs[n] = full[n].not_interacting(used) if not used.is_empty() else full[n]
    return pins, obs


def _read(gds: Path, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(name)
    if cell is None:
        raise ValueError(f"no cell {name} in {gds}")
    return ly, cell


def _body(pins: dict, obs: dict, order: list[tuple[str, str, str]], dbu: float) -> list[str]:
    """PIN blocks (order: (name, DIRECTION, USE)) and OBS."""
    if set(pins) != {p for p, _, _ in order}:
        raise ValueError(f"pin texts {sorted(pins)} != pins {sorted(p for p, _, _ in order)}")
    out = []
    for p, direction, use in order:
        out += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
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
    return out


def _supplies() -> list[tuple[str, str, str]]:
    return [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]


def macro(gds: Path, name: str, spec) -> str:
    """A row cell: CLASS CORE* on FascilSite, SIZE from the prBoundary."""
    ly, cell = _read(gds, name)
    box = kdb.Region(cell.begin_shapes_rec(ly.layer(*t.gds_layers["prBoundary"]))).bbox()
    if box.empty():
        raise ValueError(f"{name}: no prBoundary in {gds}")
    dbu = ly.dbu
    w, h = box.width() * dbu, box.height() * dbu
    pins, obs = _nets(ly, cell)
    out = [f"MACRO {name}", f"  CLASS {CLASS[spec.kind]} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {name} 0 0 ;", f"  SIZE {_f(w)} BY {_f(h)} ;", "  SYMMETRY X Y ;",
           f"  SITE {SITE_NAME} ;"]
    order = [(p, "OUTPUT" if p == spec.output else "INPUT", "SIGNAL") for p in spec.pins]
    out += _body(pins, obs, order + _supplies(), dbu)
    out.append(f"END {name}")
    return "\n".join(out) + "\n"


def cdl_ports(cdl: Path, name: str) -> list[str]:
    """Port order of ``name``'s .SUBCKT line in its hand-written CDL."""
    text = cdl.read_text().replace("\n+", " ")
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {name} in {cdl}")
    return m.group(1).split()


def cml_macro(gds: Path, name: str, cdl: Path) -> str:
    """A current-mode cell: CLASS BLOCK, SIZE = the cell's extent, which must be the
    template's (height 7.56 from y = 0, a whole number of sites from x = 0)."""
    ly, cell = _read(gds, name)
    dbu = ly.dbu
    box = cell.bbox()
    w, h = box.width() * dbu, box.height() * dbu
    sites = w / SITE_W
    if (box.left, box.bottom) != (0, 0) or abs(h - HEIGHT) > 1e-9 \
            or abs(sites - round(sites)) > 1e-9:
        raise ValueError(f"{name}: extent {box.to_dtype(dbu)} is not 0,0 .. n x {SITE_W} "
                         f"by {HEIGHT} (template)")
    pins, obs = _nets(ly, cell)
    signals = [p for p in cdl_ports(cdl, name) if p not in ("VDD", "VSS")]
    order = [(p, "OUTPUT" if p in CML_OUTPUTS else "INPUT", "SIGNAL") for p in signals]
    out = [f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {name} 0 0 ;", f"  SIZE {_f(w)} BY {_f(h)} ;", "  SYMMETRY X Y ;"]
    out += _body(pins, obs, order + _supplies(), dbu)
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
    """The row cells' LEF; their GDS is written to ``gds_dir`` from the generator."""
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


def cml_cells():
    """Catalogue entries of the current-mode cells (and the mixed converters)."""
    from ..catalog import CELLS
    return [e for e in CELLS if e.pcell.startswith("cml_") or e.mixed]


def cml_lef_text(gds_dir: Path) -> str:
    """The current-mode cells' LEF, from the catalogue GDS in ``gds_dir``
    (`make cells` writes build/gds/<name>.gds)."""
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            "# Fascil current-mode (CML/SCFL) cells as LEF blocks.  Written by",
            "# fascil/views/lef.py from the cells' GDS (make cells): pins are the pin",
            "# net's Metal1/Metal2/Metal3 (VB: the Metal3 bias track and what it feeds),",
            "# OBS the other Metal1/Metal2/Metal3.  Height 7.56 um, width a whole number",
            f"# of {SITE_NAME} sites: placed on the row grid in rows of their own",
            "# (docs/template.md, docs/block.md).  Use with the ihp-sg13g2 tech LEF.", ""]
    body = []
    for e in cml_cells():
        gds = Path(gds_dir) / f"{e.name}.gds"
        if not gds.is_file():
            raise FileNotFoundError(f"{gds} missing: run `make cells`")
        body.append(cml_macro(gds, e.name, e.cdl_path))
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description="LEF from the cells' layout")
    ap.add_argument("which", choices=("rowcells", "cml"))
    ap.add_argument("--out", type=Path)
    ap.add_argument("--gds-dir", type=Path)
    a = ap.parse_args(argv)
    if a.which == "rowcells":
        out = a.out or LEF
        text = lef_text(a.gds_dir or ROOT / "build" / "rowcells" / "gds")
    else:
        out = a.out or CML_LEF
        text = cml_lef_text(a.gds_dir or ROOT / "build" / "gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
