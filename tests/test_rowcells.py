"""Issue 7: CMOS row cells on the Fascil site.

* every cell between two tap cells (the cells are tapless, like the kit's library),
  the tap cell and the fill cells of >= 2 sites alone, and the abutment row (all cells
  side by side plus a row flipped about x above it, VDD to VDD, alternate cells
  mirrored about y) are kit-DRC clean (run_drc.py --no_density, no rule skipped);
* kit LVS of each cell with devices matches its hand-written CDL in cdl/.  A tapless
  cell's wells only reach VDD/VSS through a tap, so the cell is checked flattened
  between two tap cells (the taps hold no devices) under its own name;
* template geometry: width on the site grid, rails, NWell edge, output pin on an
  inner Metal2 track.
"""
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import drc_batch, in_batch

from fascil import tech as t
from fascil.cmos import rowcells as rc
from fascil.cmos.assemble import abutment_row, between_taps, single
from fascil.template import HEIGHT, NWELL_Y, RAIL_IN, SITE_W
from fascil.verify.drc import Member
from fascil.verify.lvs import run_lvs

ROOT = Path(__file__).resolve().parent.parent
ALL = list(rc.SPECS)
TAPLESS = [n for n in ALL if n != rc.TAP]
ALONE = [rc.TAP, "fascil_fill2", "fascil_fill4", "fascil_fill8"]


ROW = "fascil_rowcells_abut"


def _makers() -> dict:
    """The row-cell DRC layouts: the alone cells, every tapless cell between two tap
    cells, and the abutment row, each a member of one batch run."""
    def alone(cell):
        return lambda d: Member(cell, single(cell, d / f"{cell}.gds"), cell)

    def intap(cell):
        return lambda d: Member(f"{cell}_intap", between_taps(cell, d / f"{cell}_intap.gds"),
                                f"{cell}_intap")

    makers = {c: alone(c) for c in ALONE}
    makers.update({f"{c}_intap": intap(c) for c in TAPLESS})
    makers[ROW] = lambda d: Member(ROW, abutment_row(d / "abut.gds"), ROW)
    return makers


def rowcells_batch() -> dict:
    return drc_batch("rowcells", _makers())


@in_batch("rowcells")
@pytest.mark.parametrize("cell", ALONE)
def test_drc_alone(cell):
    r = rowcells_batch()[cell]
    assert r["clean"], f"{cell}: DRC {r['summary']}"


@in_batch("rowcells")
@pytest.mark.parametrize("cell", TAPLESS)
def test_drc_between_taps(cell):
    r = rowcells_batch()[f"{cell}_intap"]
    assert r["clean"], f"tap|{cell}|tap: DRC {r['summary']}"


@in_batch("rowcells")
def test_drc_abutment_row():
    r = rowcells_batch()[ROW]
    ly = kdb.Layout()
    ly.read(r["gds"])
    names = {i.cell.name for i in ly.cell(ROW).each_inst()}
    assert names == set(ALL)
    assert r["clean"], f"abutment row: DRC {r['summary']}"


@pytest.mark.parametrize("cell", rc.LOGIC)
def test_lvs(cell, tmp_path):
    gds = between_taps(cell, tmp_path / f"{cell}.gds", flat_name=cell)
    cdl = ROOT / "cdl" / f"{cell}.cdl"
    r = run_lvs(gds, cdl, topcell=cell, run_dir=tmp_path / "lvs")
    assert r.clean, f"{cell}: LVS {r.summary()}"


def _shapes(cell):
    cv = rc.rowcell(cell)
    from pdkmaster.io.klayout import export2db
    ly = kdb.Layout()
    ly.dbu = 0.001
    export2db(cv.cell, pya_layout=ly, gds_layers=t.gds_layers,
              textgds_layers=t.textgds_layers, add_pin_label=True, merge=True)
    from fascil.layout import insert_gds_extra
    insert_gds_extra(ly, ly.cell(cell), cv.cell)
    return ly, ly.cell(cell)


def _region(ly, c, name):
    return kdb.Region(c.begin_shapes_rec(ly.layer(*t.gds_layers[name])))


@pytest.mark.parametrize("cell", ALL)
def test_template_geometry(cell):
    ly, c = _shapes(cell)
    box = _region(ly, c, "prBoundary").bbox().to_dtype(ly.dbu)
    assert box.bottom == 0 and box.left == 0 and abs(box.top - HEIGHT) < 1e-9
    n = box.width() / SITE_W
    assert abs(n - round(n)) < 1e-9
    # rails: the in-cell halves of the 0.60 rails, pins on them
    pins = _region(ly, c, "Metal1.pin")
    for y0, y1 in ((0.0, RAIL_IN), (HEIGHT - RAIL_IN, HEIGHT)):
        rail = kdb.Region(kdb.DBox(0, y0, box.width(), y1).to_itype(ly.dbu))
        assert (rail - pins).is_empty()
    # NWell: the upper half, full width
    nw = _region(ly, c, "NWell").merged()
    assert nw.bbox().to_dtype(ly.dbu) == kdb.DBox(0, NWELL_Y, box.width(), HEIGHT)
    assert nw.count() == 1 and nw.area() == nw.bbox().area()
    spec = rc.SPECS[cell]
    if spec.output:
        m2 = _region(ly, c, "Metal2.pin")
        assert m2.count() == 1
        xc = m2.bbox().to_dtype(ly.dbu).center().x
        k = round(xc / SITE_W)
        assert abs(xc - k * SITE_W) < 1e-9 and 0 < k < round(n), f"{cell}: output x={xc}"
        assert abs(m2.bbox().to_dtype(ly.dbu).width() - t.Metal2.min_width) < 1e-9


def test_not_a_kit_cell():
    """Our cells are 7.56 um tall on our own site: no kit cell (3.78 um rows) has that
    outline, so none can be equal to one."""
    ly = kdb.Layout()
    ly.read(str(t.STDCELL_GDS))
    heights = {round(c.dbbox_per_layer(ly.layer(189, 4)).height(), 3)
               for c in ly.each_cell() if c.name.startswith("sg13g2_")}
    assert heights and HEIGHT not in heights


def test_bad_cell_names_the_choice():
    from fascil.cmos import pcells as pc
    with pytest.raises(ValueError, match="drive=2"):
        pc.inv(drive=2)
    with pytest.raises(ValueError, match="sites=3"):
        pc.fill(sites=3)
    with pytest.raises(ValueError, match="unknown row cell"):
        rc.rowcell("fascil_nand2")


def test_pcells_registered():
    from fascil.cmos import pcells  # noqa: F401
    from fascil.pcells import REGISTRY
    for name in ("inv", "buf", "tiehi", "tielo", "tap", "fill"):
        assert name in REGISTRY
    assert REGISTRY["inv"].schematic(drive=4) == (ROOT / "cdl/fascil_inv_x4.cdl").read_text()
