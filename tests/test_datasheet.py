"""The datasheet (fascil.sim.datasheet, `make datasheet`): the committed CSV parses, has a
row per catalogue current-mode cell and corner, its figures are within sane ranges and its
areas are the built cells' (so a layout change without a new datasheet fails here); the
writer refuses missing or stale inputs.

Regenerated: every row from fresh simulations of the extracted cell, every
search started at its committed bracket (reports/datasheet_brackets.json), must equal the
committed row; so must the kit divider's.  Their results go to build/ci/datasheet/, from
which `make test` then writes the three files again and compares them whole
(fascil.sim.datasheet --compare)."""
import csv
import json
import re
import shutil

import pytest

from conftest import sim_group
from fascil.cells.cml import SWING
from fascil.sim import datasheet as DS
from fascil.sim import functional as fn
from fascil.sim import ngspice as ng
from fascil.tools import require
from fascil.verify import record


def _tools():
    """The rows are measured with the functional benches (Verilog models in Icarus,
    netlists in ngspice): a missing tool is a failure naming it."""
    for tool in ("iverilog", "vvp", "ngspice"):
        require(tool)

CSV = DS.REPORT_CSV


@pytest.fixture(scope="module")
def rows():
    assert CSV.is_file(), f"{CSV} missing: make datasheet"
    with open(CSV, newline="") as fh:
        rd = csv.DictReader(fh)
        assert rd.fieldnames == DS.CSV_FIELDS
        return list(rd)


def test_a_row_per_cell_and_corner(rows):
    want = [(e.name, c) for e in DS.datasheet_cells() for c in DS.CORNERS]
    got = [(r["cell"], r["corner"]) for r in rows]
    assert got == want, f"datasheet rows differ from the catalogue: " \
                        f"missing {sorted(set(want) - set(got))}, extra {sorted(set(got) - set(want))}"


def _f(r, k):
    assert r[k] != "", f"{r['cell']} {r['corner']}: no {k}"
    return float(r[k])


def test_figures_in_sane_ranges(rows):
    cells = {e.name: e for e in DS.datasheet_cells()}
    for r in rows:
        if r["cell"] not in cells:
            continue        # a cell no longer in the catalogue: test_a_row_per_cell_and_corner
        e = cells[r["cell"]]
        where = f"{r['cell']} {r['corner']}"
        assert float(r["vdd_v"]) == ng.CORNERS[r["corner"]].vdd, where
        assert 0 < _f(r, "area_um2") < 1e5, where
        if not DS.benched(e):
            assert "no functional bench" in r["note"], where
            continue
        # pass/fail at 1 GHz is tests/test_cml_extracted.py's to assert; here: stated
        assert r["functional_1ghz"] in ("pass", "FAIL"), where
        swing = _f(r, "swing_v")
        assert 0.1 < swing < 0.8, where
        if r["corner"] == "tt":
            # the simulated swing of the extracted cell against the one it was designed
            # for: a current-mode output I_tail x R_load (cml.SWING of its load type),
            # a CMOS output rail to rail (measured from VDD/2)
            design = (float(r["vdd_v"]) / 2 if fn.cell_of(r["cell"]).cmos_out
                      else SWING[e.params.get("res", "rppd")][0])
            assert swing == pytest.approx(design, rel=0.20), (where, swing, design)
        i = _f(r, "i_supply_ma")
        assert 0.01 < i < 20, where
        if e.params.get("i_tail_ua") and e.pcell.startswith("cml_"):
            # one to five stages of I_tail each (DEMUX: five), within the bias error
            it = e.params["i_tail_ua"] / 1e3
            assert 0.5 * it < i < 6 * it, where
        assert 1 < _f(r, "delay_ps") < 500, where
        assert r["rate_method"], where
        if r["rate_bound"] == "<":
            # fails at the search's start (1 GHz): no rate, and the note says why
            assert r["max_rate_ghz"] == "" and r["functional_1ghz"] == "FAIL", where
            continue
        rate = _f(r, "max_rate_ghz")
        assert 0.5 < rate < 100, where
        if r["max_rate_loose_ghz"]:
            # the looser criterion passes wherever the strict one does
            assert float(r["max_rate_loose_ghz"]) >= rate * 0.999, where


def test_areas_are_the_built_cells(rows):
    for r in rows:
        w, h = DS.area(r["cell"])
        assert float(r["width_um"]) == pytest.approx(w, abs=0.005), r["cell"]
        assert float(r["height_um"]) == pytest.approx(h, abs=0.005), r["cell"]


def test_report_has_the_kit_comparison():
    md = DS.REPORT_MD.read_text()
    for c in DS.CORNERS:
        m = re.search(rf"\| {DS.KIT_CELL}, Q_N→D \| {c} \| kit schematic \| ([\d.]+) \|", md)
        assert m and 0.5 < float(m.group(1)) < 100, f"no kit divider row at {c}"
    assert "not extracted" in md


def test_writer_refuses_missing_inputs(tmp_path):
    with pytest.raises(DS.DatasheetError, match=r"missing.*make datasheet"):
        DS.load_results(out=tmp_path)


def test_writer_refuses_stale_inputs(tmp_path):
    e = DS.datasheet_cells()[0]
    (tmp_path / f"{e.name}_tt.json").write_text(json.dumps(
        {"method": DS.METHOD, "gds_sha1": "0" * 40, "cell": e.name, "corner": "tt"}))
    with pytest.raises(DS.DatasheetError, match=rf"{e.name}_tt.json \(stale\)"):
        DS.load_results(out=tmp_path)


def test_layout_hash_ignores_the_dates_and_the_shape_order(tmp_path):
    import klayout.db as kdb

    def write(path, boxes, text_at=(100, 100)):
        ly = kdb.Layout()
        top = ly.create_cell("T")
        for b in boxes:
            top.shapes(ly.layer(1, 0)).insert(kdb.Box(*b))
        top.shapes(ly.layer(8, 25)).insert(kdb.Text("A", kdb.Trans(*text_at)))
        ly.write(str(path))
    a, b = tmp_path / "a.gds", tmp_path / "b.gds"
    write(a, [(0, 0, 100, 100), (200, 0, 300, 50)])
    raw = bytearray(a.read_bytes())
    assert raw[8:10] == b"\x01\x02"                 # BGNLIB after the 6-byte HEADER
    raw[10:12] = (1999).to_bytes(2, "big")        # its first date's year
    b.write_bytes(bytes(raw))
    assert DS.sha1(a) != DS.sha1(b)
    assert DS.layout_sha1(a) == DS.layout_sha1(b)
    # the same shapes in another order, one box cut in two abutting halves
    write(b, [(200, 0, 300, 50), (50, 0, 100, 100), (0, 0, 50, 100)])
    assert DS.sha1(a) != DS.sha1(b)
    assert DS.layout_sha1(a) == DS.layout_sha1(b)
    write(b, [(0, 0, 100, 100), (200, 0, 300, 60)])             # a shape moved
    assert DS.layout_sha1(a) != DS.layout_sha1(b)
    write(b, [(0, 0, 100, 100), (200, 0, 300, 50)], (100, 110))  # a label moved
    assert DS.layout_sha1(a) != DS.layout_sha1(b)


def test_bad_arguments():
    with pytest.raises(SystemExit):
        DS.main(["--jobs", "0"])
    with pytest.raises(SystemExit):
        DS.main(["--cells", "no_such_cell", "--no-report"])


# --- regeneration from fresh simulations ---------------------------------------------------
@pytest.fixture(scope="module")
def committed():
    rows_ = {}
    with open(CSV, newline="") as fh:
        for r in csv.DictReader(fh):
            rows_[(r["cell"], r["corner"])] = r
    return rows_, DS.committed_brackets()


def _differences(want: dict, got: dict) -> list[str]:
    return [f"{k}: committed {want.get(k)!r}, regenerated {got.get(k)!r}"
            for k in DS.CSV_FIELDS if want.get(k) != got.get(k)]


@pytest.mark.parametrize("cell,corner", [
    pytest.param(e.name, c, marks=pytest.mark.xdist_group(sim_group(e.name, c)))
    for e in DS.datasheet_cells() for c in DS.CORNERS])
def test_row_regenerates(cell, corner, committed):
    """Fresh simulations (the searches started at the committed bracket) give the
    committed row, every column."""
    _tools()
    rows_, brackets = committed
    e = next(x for x in DS.datasheet_cells() if x.name == cell)
    seeds = brackets["cells"].get(cell, {}).get(corner, {})
    r = DS.measure(e, corner, out=DS.CHECK_OUT, seeds=seeds)
    got = DS.row(e, corner, r)
    want = rows_.get((cell, corner), {})
    diff = _differences(want, got) if want else ["no committed row"]
    record.cell(cell, f"ds_{corner}", not diff, "; ".join(diff)[:400] or "identical")
    assert not diff, f"{cell} {corner}: " + "; ".join(diff) + " (make datasheet)"
    assert DS.brackets_of(r) == seeds, f"{cell} {corner}: brackets moved"


@pytest.mark.parametrize("corner", DS.CORNERS)
def test_kit_divider_regenerates(corner, committed):
    require("ngspice")
    _, brackets = committed
    seed = brackets["kit"][corner]
    k = DS.kit_divider(corner, DS.CHECK_OUT, seed)
    assert [k["fmax"], k["f_fail"]] == seed, \
        f"kit divider {corner}: fmax bracket {seed} -> {[k['fmax'], k['f_fail']]}"


def test_compare_finds_a_changed_figure(tmp_path):
    """The whole-file comparison (`make test` runs it after these tests) fails on one
    changed digit and passes on the committed files themselves."""
    for f in (DS.REPORT_MD, DS.REPORT_CSV, DS.REPORT_BRACKETS):
        shutil.copy(f, tmp_path / f.name)
    assert DS.compare(tmp_path) == []
    text = (tmp_path / DS.REPORT_CSV.name).read_text()
    m = re.search(r",(\d+\.\d{3}),", text)
    x = m.group(1)
    y = f"{float(x) + 0.001:.3f}"
    (tmp_path / DS.REPORT_CSV.name).write_text(text.replace(f",{x},", f",{y},", 1))
    diffs = DS.compare(tmp_path)
    assert len(diffs) == 1 and y in diffs[0] and DS.REPORT_CSV.name in diffs[0]


def test_seeded_search_keeps_or_redoes_a_bracket():
    """rate_search with a seed: a bracket that holds costs its two points and is kept; one
    that no longer holds is searched again from the start (bench stubbed by a threshold:
    periods >= 300 ps pass)."""
    calls = []

    class R:
        def __init__(self, ok):
            self.passed = self.logic_ok = ok
            self.swing_min = 0.3 if ok else 0.1

        def __bool__(self):
            return self.passed

    cache = {DS.START_PERIOD_PS: R(True)}
    orig = DS._bench
    try:
        DS._bench = lambda cell, corner, net, p: (calls.append(p), R(p >= 300))[1]
        s = DS.rate_search("c", "tt", None, bool, DS.START_PERIOD_PS, None, dict(cache),
                           seed=[300.0, 290.0])
        assert (s["period_ps"], s["fail_ps"]) == (300.0, 290.0) and calls == [300.0, 290.0]
        calls.clear()
        cold = DS.rate_search("c", "tt", None, bool, DS.START_PERIOD_PS, None, dict(cache))
        n_cold = len(calls)
        calls.clear()
        # a stale seed: the cell got faster, its old failing point 380 ps passes now
        s = DS.rate_search("c", "tt", None, bool, DS.START_PERIOD_PS, None, dict(cache),
                           seed=[400.0, 380.0])
        assert (s["period_ps"], s["fail_ps"]) == (cold["period_ps"], cold["fail_ps"])
        assert calls[:2] == [400.0, 380.0] and len(calls) == 2 + n_cold
    finally:
        DS._bench = orig
