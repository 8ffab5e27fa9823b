"""CI gate, views and kit-likeness: the committed LEF against the
layout this run built, one Liberty arc per row cell re-simulated, and no cell equal
to a kit cell.  Each has its planted damage, which must be caught (the check fails on
the damaged copy and passes on the original); results go to build/ci/results for the
summary table (scripts/ci_summary.py)."""
import shutil

import pytest

from conftest import BUILD, ROOT
from fascil.verify import arccheck, damage, lefcheck, record, xor
from fascil.verify.__main__ import targets

CI = BUILD / "ci"
LEFS = lefcheck.lef_files(ROOT)
MACROS = [(f, m) for f in LEFS for m in lefcheck.parse(f.read_text())]
LIB = arccheck.lib_path(ROOT)
ARC_CELLS = arccheck.timed_cells(LIB.read_text())


def _gds(name):
    g = BUILD / "gds" / f"{name}.gds"
    assert g.is_file(), f"{g} missing: run `make cells` (make test does)"
    return g


# --- kit-likeness XOR ---------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit():
    return xor.read_kit()


@pytest.mark.parametrize("name", sorted(xor.our_layouts(BUILD)) or ["(none built)"])
def test_not_a_kit_cell(name, kit):
    res = xor.check(_gds(name), kit, name)
    record.cell(name, "xor", res.clean, res.summary())
    assert res.clean, f"{name}: {res.summary()}"


def test_xor_sees_every_catalogue_cell():
    from fascil.catalog import CELLS
    assert set(xor.our_layouts(BUILD)) == {e.name for e in CELLS}


@pytest.mark.parametrize("dname", ["kit_copy", "kit_beside"])
def test_xor_catches_planted_kit_cell(dname, kit, tmp_path):
    """A kit cell copied into build/ under our name (kit_copy) or placed next to one
    of our cells off the site grid (kit_beside): the XOR must flag it, and pass the
    cell it was planted in / named after."""
    d = damage.by_name(dname)
    out = CI / "damage" / f"{dname}.gds"
    src = xor.KIT_GDS if d.source == "kit" else _gds(d.cell)
    d.edit(src, out)
    bad = xor.check(out, kit, d.cell)
    good = xor.check(_gds(d.cell), kit, d.cell)
    record.damage(dname, "xor", not bad.clean, good.clean, bad.summary())
    assert not bad.clean and any(damage.KIT_CELL in e for e in bad.equal), bad.summary()
    assert good.clean, good.summary()


# --- LEF / layout ---------------------------------------------------------------------------
def test_there_is_a_lef():
    assert MACROS, "no MACRO in lef/*.lef"


@pytest.mark.parametrize("lef,macro", MACROS, ids=[m for _, m in MACROS])
def test_lef_on_layout(lef, macro):
    mac = lefcheck.parse(lef.read_text())[macro]
    res = lefcheck.check_macro(mac, BUILD / "gds" / f"{macro}.gds", lef)
    record.cell(macro, "lef", res.clean, res.summary())
    assert res.clean, f"{macro}: {res.summary()}"
    assert res.rects > 0


def test_lef_pin_moved_is_caught():
    d = damage.by_name("lef_pin_moved")
    lef = next(f for f, m in MACROS if m == d.cell)
    out = CI / "damage" / "lef_pin_moved.lef"
    info = d.edit(lef, out)
    mac_bad = lefcheck.parse(out.read_text())[d.cell]
    mac_good = lefcheck.parse(lef.read_text())[d.cell]
    g = BUILD / "gds" / f"{d.cell}.gds"
    bad, good = (lefcheck.check_macro(m, g, lef) for m in (mac_bad, mac_good))
    record.damage(d.name, "lef", not bad.clean, good.clean, bad.summary())
    assert not bad.clean and f"{info['pin']}:" in bad.summary(), bad.summary()
    assert good.clean, good.summary()


# --- Liberty arc ------------------------------------------------------------------------------
LIBS = {c: arccheck.lib_path(ROOT, c) for c in arccheck.CORNERS}


def test_arc_corners():
    """The arc check covers the slow and the fast corner besides tt
    (test_arc_resimulated compares all three and needs ss slower and ff faster), each
    against its own file: the Liberty file it reads for a corner is the library of that
    corner's PVT (fascil.sim.ngspice.CORNERS)."""
    from fascil.sim import ngspice as ng
    assert arccheck.CORNERS == ("tt", "ss", "ff")
    assert LIB == LIBS["tt"]
    for c, lib in LIBS.items():
        text = lib.read_text()
        corner = ng.CORNERS[c]
        assert f"library (fascil_rowcells_{c})" in text, lib
        assert f"  nom_voltage : {corner.vdd:g};" in text, lib
        assert f"  nom_temperature : {corner.temp:g};" in text, lib


def test_arc_cells():
    """Every row cell with an input has its arc in the Liberty file of every corner the
    check re-simulates."""
    from fascil.cmos.rowcells import SPECS
    want = {c for c, s in SPECS.items() if s.inputs}
    for corner, lib in LIBS.items():
        assert set(arccheck.timed_cells(lib.read_text())) == want, corner


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_arc_resimulated(cell):
    """The arc re-simulated on this run's extraction, at tt, ss and ff, lies within 10 %
    of that corner's file in lib/, is slower at ss and faster at ff than at tt
    (simulated and in the tables); for the cell the planted damage names, a Liberty
    copy with that delay halved must fail (the tt file, recorded; the ss and ff files,
    asserted)."""
    work = CI / "arc" / cell
    if work.exists():
        shutil.rmtree(work)
    sims, slew, load = arccheck.simulate(cell, BUILD, work)
    assert set(sims) == set(LIBS)
    res = {c: arccheck.compare(cell, LIBS[c], sims[c], slew, load) for c in LIBS}
    record.cell(cell, "arc", all(r.clean for r in res.values()),
                "; ".join(f"{c}: {r.summary()}" for c, r in res.items()))
    d = damage.by_name("lib_delay_halved")
    if cell == d.cell:
        out = CI / "damage" / "lib_delay_halved.lib"
        d.edit(LIBS["tt"], out)
        bad = arccheck.compare(cell, out, sims["tt"], slew, load)
        record.damage(d.name, "arc", not bad.clean, res["tt"].clean, bad.summary())
        assert not bad.clean, bad.summary()
        assert bad.table["cell_rise"] == pytest.approx(res["tt"].table["cell_rise"] / 2,
                                                       rel=1e-3)
        for corner in ("ss", "ff"):
            out_c = CI / "damage" / f"lib_delay_halved_{corner}.lib"
            d.edit(LIBS[corner], out_c)
            bad_c = arccheck.compare(cell, out_c, sims[corner], slew, load)
            assert not bad_c.clean and res[corner].clean, (corner, bad_c.summary())
    for c, r in res.items():
        assert r.clean, f"{cell} {c}: {r.summary()}"
    for k in arccheck.KEYS:
        assert sims["ff"][k] < sims["tt"][k] < sims["ss"][k], (cell, k, sims)
        assert res["ff"].table[k] < res["tt"].table[k] < res["ss"].table[k], (cell, k)


def _arc(ratio: float, key: str = "cell_rise") -> arccheck.ArcResult:
    """inv_x1's tt arc against the committed file with ``key`` re-simulated at
    ``ratio`` x the table (the other key equal to it)."""
    text = LIB.read_text()
    sim = {k: arccheck.lib_value(text, "fascil_inv_x1", k) for k in arccheck.KEYS}
    sim[key] *= ratio
    return arccheck.compare("fascil_inv_x1", LIB, sim, *arccheck.point("fascil_inv_x1"))


@pytest.mark.parametrize("key", arccheck.KEYS)
def test_arc_limit_each_side(key):
    """10 % either way passes, a little beyond fails, slow and fast: the ratio's limits
    both included, and the comparison of a re-simulated arc with its file."""
    assert (arccheck.RATIO_LOW, arccheck.RATIO_HIGH) == (0.90, 1.10)
    assert arccheck.ratio_ok(0.90) and arccheck.ratio_ok(1.10) and arccheck.ratio_ok(1.0)
    assert not arccheck.ratio_ok(0.8999) and not arccheck.ratio_ok(1.1001)
    assert _arc(1.0, key).clean and _arc(1.0999, key).clean and _arc(0.9001, key).clean
    slow, fast = _arc(1.11, key), _arc(0.89, key)
    assert not slow.clean and not fast.clean
    assert "+11.0%" in slow.summary() and "-11.0%" in fast.summary()


def test_arc_report_rows_and_ratio_digits(tmp_path):
    """The report writes each ratio on the side of the limits it lies (more digits when
    four would round a fail into the limits), a failing row says FAIL, and a row
    without figures says why."""
    assert arccheck.ratio_text(1.0) == "1.0000"
    assert arccheck.ratio_text(1.10) == "1.1000"
    assert arccheck.ratio_text(1.10004) == "1.10004"
    assert arccheck.ratio_text(0.89996) == "0.89996"
    assert arccheck.ratio_text(0.90004) == "0.9000"
    ok, slow = _arc(1.0), _arc(1.11)
    assert arccheck.report_row(ok, "tt").endswith("| pass |")
    row = arccheck.report_row(slow, "tt")
    assert "| 1.1100 |" in row and row.endswith("| FAIL |")
    broken = arccheck.ArcResult("fascil_inv_x1", LIB, 0.1, 0.005, errors=["no edge"])
    assert arccheck.report_row(broken, "ss").endswith("| FAIL: no edge |")
    out = tmp_path / "arc.md"
    arccheck.write_report(out, [("tt", ok), ("tt", slow)], 60.0)
    text = out.read_text()
    assert "1 of 2 rows pass" in text and "corners tt;" in text


def test_committed_arc_report_is_of_the_committed_files():
    """reports/arc_check.md (make arc-check) has a row per timed cell and corner, its
    Liberty columns are the committed files' values, and each verdict follows its
    ratios: a file regenerated without the report fails here."""
    from fascil.spec import md_tables, sections
    secs = sections((ROOT / "reports" / "arc_check.md").read_text())
    (rows,) = md_tables(secs["Arcs"])
    got = {(r["cell"], r["corner"]): r for r in rows}
    assert set(got) == {(c, k) for c in ARC_CELLS for k in arccheck.CORNERS}
    for (cell, corner), r in got.items():
        text = LIBS[corner].read_text()
        for k, col in (("cell_rise", "rise"), ("cell_fall", "fall")):
            assert r[f"{col} Liberty (ps)"] == f"{arccheck.lib_value(text, cell, k) * 1e3:.2f}"
        ok = all(arccheck.ratio_ok(float(r[f"{c} ratio"])) for c in ("rise", "fall"))
        assert r["verdict"] == ("pass" if ok else "FAIL"), (cell, corner)
