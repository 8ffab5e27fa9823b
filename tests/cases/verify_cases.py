"""Small layouts the driver tests draw themselves.

- ``nmos_tap``: one sg13_lv_nmos (W=1 um, L=0.13 um) with contacted source, drain and
  gate and a substrate tie on VSS: DRC clean, matches ``nmos_tap.cdl``.
- ``nmos_tap_m1space``: the same layout with a Metal1 spacing planted below rule M1.b.
- ``nmos_tap_swapped.cdl``: a schematic with gate and drain swapped: LVS must fail.

Run as a script: ``python tests/cases/verify_cases.py OUTDIR`` writes the GDS files.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

from fascil import tech as t
from fascil.layout import Canvas, export_gds, snap

HERE = Path(__file__).parent
W, L = 1.0, 0.13


def nmos_tap() -> Canvas:
    cv = Canvas.new("nmos_tap", ["D", "G", "S", "VSS"])
    nm = t.mosfet("sg13_lv_nmos")
    m = cv.ckt.instantiate(nm, name="M1", l=L, w=W)
    cv.net("S").childports += m.ports["sourcedrain1"]
    cv.net("D").childports += m.ports["sourcedrain2"]
    cv.net("G").childports += m.ports["gate"]
    cv.net("VSS").childports += m.ports["bulk"]
    # contacted source/drain: contact-to-gate space + contact + Activ enclosure
    sd = snap(t.CONT_GATE_SPACE + t.Cont.width + t.enclosure(t.Cont, t.Activ)[0])
    ml = cv.layouter.place(m, x=0.0, y=0.0, sd_width=sd)
    act = ml.bounds(mask=t.Activ.mask)
    xc = L / 2 + t.CONT_GATE_SPACE + t.Cont.width / 2
    for net, x in (("S", -xc), ("D", xc)):
        cv.via(net, t.Cont, x, 0.0, bottom=t.Activ, rows=2)
        cv.rect(net, t.Metal1, x - 0.1, -0.36, x + 0.1, 0.36)
        cv.label(net, t.Metal1, x, 0.2)
    # gate contact above the channel: Activ to Cont space rule via the gate's contact
    yg = act.top + t.Cont.min_bottom_enclosure[0].max() + 0.14 + t.Cont.width / 2
    cv.rect("G", t.GatPoly, -L / 2, act.top, L / 2, yg)
    cv.poly_contact("G", 0.0, yg)
    cv.label("G", t.Metal1, 0.0, yg)
    # substrate tie below
    cv.ptap("VSS", 0.0, -1.3, columns=3)
    cv.rect("VSS", t.Metal1, -0.6, -1.45, 0.6, -1.15)
    cv.label("VSS", t.Metal1, 0.4, -1.3)
    return cv


def plant_m1_spacing(src: Path, dst: Path, cell: str = "nmos_tap") -> float:
    """Copy ``src`` to ``dst`` adding a Metal1 box closer to the drain wire than M1.b
    allows.  Returns the gap drawn."""
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    m1 = ly.layer(*t.gds_layers["Metal1"])
    gap = snap(t.Metal1.min_space / 2)
    xc = L / 2 + t.CONT_GATE_SPACE + t.Cont.width / 2
    x0 = xc + 0.1 + gap
    top.shapes(m1).insert(kdb.DBox(x0, -0.36, x0 + 0.3, 0.36))
    ly.write(str(dst))
    return gap


def build(outdir: Path) -> dict[str, Path]:
    outdir.mkdir(parents=True, exist_ok=True)
    clean = outdir / "nmos_tap.gds"
    export_gds(nmos_tap().cell, clean)
    bad = outdir / "nmos_tap_m1space.gds"
    plant_m1_spacing(clean, bad)
    return {"clean": clean, "m1space": bad,
            "cdl": HERE / "nmos_tap.cdl", "cdl_swapped": HERE / "nmos_tap_swapped.cdl"}


if __name__ == "__main__":
    print(build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases")))
