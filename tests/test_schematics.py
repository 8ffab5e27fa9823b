"""The current-mode PCells' schematics (fascil.cells.schematic), written from their
parameters, are the hand-written CDL of every catalogue cell as netlists (KLayout's
SPICE reader and NetlistComparer: connectivity, each device's W, L, fingers, each
resistor's W, L; ports by name and order), follow the plan at sizes the catalogue does
not build, and refuse what the drawing refuses with the drawing's ValueError.

The comparison (fascil.verify.netcompare.compare_cdl) is shown to fail on planted
differences: a MOS W 0.01 um off, one finger more, a resistor 0.01 um longer, gate and
drain of a device swapped, a device removed, a port renamed."""
import re

import pytest

from conftest import ROOT
from fascil.catalog import CELLS
from fascil.cells import cml
from fascil.cells.schematic import WRITERS, schematic
from fascil.pcells import load_all
from fascil.verify.netcompare import compare_cdl, read_cdl

ENTRIES = [e for e in CELLS if e.pcell in WRITERS]


def test_every_current_mode_pcell_has_a_writer_and_a_catalogue_cell():
    reg = load_all()
    for pcell, fn in WRITERS.items():
        assert reg[pcell].schematic is fn, pcell
    assert {e.pcell for e in ENTRIES} == set(WRITERS)
    assert all(e.cdl for e in ENTRIES)


@pytest.mark.parametrize("entry", ENTRIES, ids=lambda e: e.name)
def test_schematic_is_the_hand_cdl(entry):
    text = schematic(entry.pcell, name=entry.name, **entry.params)
    assert compare_cdl(text, entry.cdl_path, entry.name) == []
    # the default name is the catalogue's
    assert schematic(entry.pcell, **entry.params) == text
    assert re.search(rf"^\.SUBCKT {entry.name} ", text, re.M)
    assert text.rstrip().endswith(f".ENDS {entry.name}")
    # the PCell's own schematic callable writes the same
    assert load_all()[entry.pcell].schematic(**entry.params, name=entry.name) == text


# --- the comparison fails where the netlists differ ---------------------------------------

def _lines(text):
    return text.splitlines()


def _dev_lines(text, letter):
    return [k for k, ln in enumerate(_lines(text)) if ln.startswith(letter)]


def _edit(text, k, fn):
    lines = _lines(text)
    lines[k] = fn(lines[k])
    return "\n".join(lines) + "\n"


def _bump(key, step, fmt="{:g}"):
    def fn(line):
        m = re.search(rf"\b{key}=([\d.]+)", line)
        return line[:m.start(1)] + fmt.format(round(float(m.group(1)) + step, 6)) + \
            line[m.end(1):]
    return fn


def _swap_gate_drain(line):
    tok = line.split()
    tok[1], tok[2] = tok[2], tok[1]
    return " ".join(tok)


def _rename_port(text, top):
    ports = re.search(rf"^\.SUBCKT {top} (.*)$", text, re.M).group(1).split()
    old = ports[-1]
    new = old + "X"
    assert new not in text
    return re.sub(rf"\b{old}\b", new, text)


def _drop(text, k):
    lines = _lines(text)
    del lines[k]
    return "\n".join(lines) + "\n"


PLANTED = {
    "mos_w_plus_0.01um": lambda t, top: _edit(t, _dev_lines(t, "M")[0], _bump("w", 0.01)),
    "mos_w_minus_0.01um": lambda t, top: _edit(t, _dev_lines(t, "M")[-1], _bump("w", -0.01)),
    "ng_plus_one": lambda t, top: _edit(t, _dev_lines(t, "M")[-1], _bump("ng", 1)),
    "res_l_plus_0.01um": lambda t, top: _edit(t, _dev_lines(t, "R")[0], _bump("l", 0.01)),
    "gate_drain_swapped": lambda t, top: _edit(t, _dev_lines(t, "M")[0], _swap_gate_drain),
    "device_removed": lambda t, top: _drop(t, _dev_lines(t, "M")[-1]),
    "port_renamed": _rename_port,
}


@pytest.mark.parametrize("top", ["cml_dlatch_1000u", "cml_buf_1000u_rsil",
                                 "cml_replica_bias_500u"])
@pytest.mark.parametrize("case", ["unchanged", *PLANTED])
def test_comparison_reports_planted_differences(top, case):
    entry = next(e for e in ENTRIES if e.name == top)
    text = schematic(entry.pcell, name=top, **entry.params)
    if case == "unchanged":
        assert compare_cdl(text, entry.cdl_path, top) == []
        return
    changed = PLANTED[case](text, top)
    assert changed != text
    diffs = compare_cdl(changed, entry.cdl_path, top)
    assert diffs, f"{case} not reported"
    if case == "port_renamed":
        assert any(d.startswith(f"ports of {top}") for d in diffs), diffs
    else:
        assert any(d.startswith("device ") for d in diffs), diffs
    # either way round
    assert compare_cdl(entry.cdl_path, changed, top)


def test_comparison_tells_the_resistor_model_apart():
    text = schematic("cml_buf", i_tail_ua=1000, res="rppd")
    other = text.replace(" rppd ", " rsil ")
    assert compare_cdl(text, other, "cml_buf_1000u")


# --- sizes the catalogue does not build ---------------------------------------------------

def _devices(text, top):
    """{device name: (class, W, L, NG)} of circuit ``top`` read back with the reader."""
    nl = read_cdl(text)
    c = nl.circuit_by_name(top.upper())
    out = {}
    for d in c.each_device():
        cls = d.device_class()
        ng = d.parameter("NG") if cls.has_parameter("NG") else None
        out[d.name] = (cls.name, round(d.parameter("W"), 4), round(d.parameter("L"), 4), ng)
    return out


def test_resized_divider_follows_its_plan():
    text = schematic("cml_div2", i_tail_ua=750, res="rsil")
    top = "cml_div2_750u_rsil"
    assert re.search(rf"^\.SUBCKT {top} VDD VSS VB CK CKN Q QN$", text, re.M)
    plan = cml.stage_plan(750e-6, "rsil", "latch")
    sw, clk, ld = plan.m_switch, plan.m_clk, plan.load
    assert ld.segments > 1
    devs = _devices(text, top)
    want = {}
    for s in ("M", "S"):
        for k in (1, 2, 3, 4):
            want[f"M{k}{s}"] = ("SG13_LV_NMOS", round(sw.w, 4), round(sw.l, 4), sw.ng)
        for k in (5, 6):
            want[f"M{k}{s}"] = ("SG13_LV_NMOS", round(clk.w, 4), round(clk.l, 4), clk.ng)
        for k in ("P", "N"):        # one resistor of the total length
            want[f"R{k}{s}"] = ("RSIL", round(ld.w, 4), round(ld.l * ld.segments, 4), None)
    assert devs == want
    # ... and is not the catalogue's 1 mA divider
    assert compare_cdl(text.replace(top, "x"),
                       schematic("cml_div2", i_tail_ua=1000, res="rsil", name="x"), "x")


def test_resized_buffer_follows_its_plan():
    text = schematic("cml_buf", i_tail_ua=1500)
    top = "cml_buf_1500u"
    assert re.search(rf"^\.SUBCKT {top} VDD VSS VB INP INN OUTP OUTN$", text, re.M)
    plan = cml.stage_plan(1500e-6, "rppd", "buf")
    sw, tail, ld = plan.m_switch, plan.m_tail, plan.load
    pair = ("SG13_LV_NMOS", round(sw.w, 4), round(sw.l, 4), sw.ng)
    res = ("RPPD", round(ld.w, 4), round(ld.l * ld.segments, 4), None)
    assert _devices(text, top) == {
        "M1": pair, "M2": pair,
        "MT": ("SG13_LV_NMOS", round(tail.w, 4), round(tail.l, 4), tail.ng),
        "RP": res, "RN": res}


@pytest.mark.parametrize("pcell,params", [
    ("cml_div2", {"i_tail_ua": 750, "res": "rsil"}),
    ("cml_buf", {"i_tail_ua": 1500}),
    ("cml_sel", {"i_tail_ua": 1000}),
    ("cml_replica_bias", {"i_tail_ua": 2000}),
], ids=lambda v: v if isinstance(v, str) else "-".join(str(x) for x in v.values()))
def test_resized_cell_passes_kit_lvs_against_its_schematic(pcell, params, tmp_path):
    """A size the catalogue does not build: the drawn cell and its written schematic
    match in the kit LVS."""
    from fascil.layout import export_gds
    from fascil.verify.lvs import run_lvs

    pdef = load_all()[pcell]
    cv = pdef.generator(**params)
    name = cv.cell.name
    gds = tmp_path / f"{name}.gds"
    export_gds(cv.cell, gds)
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(pdef.schematic(**params))
    assert re.search(rf"^\.SUBCKT {name} ", cdl.read_text(), re.M)
    lvs = run_lvs(gds, cdl, topcell=name, run_dir=tmp_path / "lvs")
    assert lvs.clean, f"{name}: LVS {lvs.summary()}"


# --- refused parameters --------------------------------------------------------------------

def _drawing(pcell):
    return load_all()[pcell].generator


REFUSED = [
    (pcell, params, key)
    for pcell in WRITERS if pcell not in ("cml2cmos_da", "cml2cmos_sb")
    for params, key in (({"i_tail_ua": 5000}, "i_tail_ua"), ({"i_tail_ua": 100}, "i_tail_ua"),
                        ({"i_tail_ua": 750.5}, "i_tail_ua"))
] + [
    (pcell, params, "res")
    for pcell in ("cml_buf", "cml_dlatch", "cml_dff", "cml_div2", "cml_demux12", "cmos2cml")
    for params in ({"res": "nokit"}, {"i_tail_ua": 5000, "res": "nokit"})
] + [("cml_demux12", {"i_tail_ua": 1000, "res": "rsil"}, "res"),
     ("cmos2cml", {"i_tail_ua": 1000, "res": "rsil"}, "res")]


@pytest.mark.parametrize("pcell,params,key", REFUSED,
                         ids=lambda v: v if isinstance(v, str) else
                         ",".join(f"{k}={x}" for k, x in v.items()))
def test_refused_parameters_raise_the_drawings_error(pcell, params, key):
    with pytest.raises(ValueError) as got:
        schematic(pcell, **params)
    assert str(got.value).startswith(f"{key}="), str(got.value)
    with pytest.raises(ValueError) as drawn:
        _drawing(pcell)(**params)
    assert str(got.value) == str(drawn.value)


def test_unknown_pcell_is_refused():
    with pytest.raises(ValueError, match="pcell='diffpair'"):
        schematic("diffpair")


# --- the spec's figures of the one-cell work ----------------------------------------------
def test_committed_schematics_report_is_current():
    """reports/schematics.md (make schematics), which the spec's
    cml.schematic_equals_cdl reads, is what the writers and the hand CDL give now."""
    from fascil.verify.netcompare import catalogue_rows, report_text
    assert (ROOT / "reports" / "schematics.md").read_text() == report_text(catalogue_rows())


def _figure_checks(fid: str, root):
    from fascil import spec as S
    sp = S.load()
    one = {**sp, "figure": [f for f in sp["figure"] if f["id"] == fid], "item": []}
    return S.checks(one, root)


def test_schematic_figure_fails_on_one_cell_with_one_difference(tmp_path):
    from fascil.verify.netcompare import catalogue_rows, report_text
    rows = catalogue_rows()
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "schematics.md").write_text(report_text(rows))
    assert all(c.met for c in _figure_checks("cml.schematic_equals_cdl", tmp_path))
    bad = [(c, p, 1, "device M1 planted") if c == "cml_div2_1000u_rsil" else (c, p, n, f)
           for c, p, n, f in rows]
    (tmp_path / "reports" / "schematics.md").write_text(report_text(bad))
    checks = _figure_checks("cml.schematic_equals_cdl", tmp_path)
    assert [c.cell for c in checks if not c.met] == ["cml_div2_1000u_rsil"]
    assert len(checks) == len(rows) >= 21


@pytest.mark.parametrize("minutes, met", [(10.0, True), (10.01, False)])
def test_one_cell_bench_figure_at_its_limit_and_past_it(tmp_path, minutes, met):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "bench_cell.csv").write_text(
        "date,commit,cores,wall_min,result,steps_s,command\n"
        "2026-12-17,a,2,99.0,PASSED,,x\n"          # an earlier, slower run: not the last
        f"2026-12-17,b,2,{minutes},PASSED,,x\n2026-12-17,c,8,1.0,PASSED,,x\n")
    (c,) = _figure_checks("cell.bench_minutes_2core", tmp_path)
    assert c.value == minutes and c.met is met
