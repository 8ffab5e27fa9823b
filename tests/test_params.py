"""Parameters of the PCells: declared once (type, unit, range per load type, rule),
checked before anything is drawn, the same in Python, in the one-cell command and in
KLayout (dialog, batch build).  Each range is tried at its ends and one step past them."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fascil.cells import cml
from fascil.paths import ROOT, klayout_env
from fascil.pcells import ParamError, load_all, parse_params, range_states, validate
from fascil.sizing import catalogue

REG = load_all()
TAIL_PCELLS = sorted(n for n, d in REG.items() if any(p.name == "i_tail_ua" for p in d.params))


def test_every_current_mode_pcell_declares_its_tail_range():
    assert {"cml_buf", "cml_dlatch", "cml_dff", "cml_div2", "cml_demux12", "cml_sel",
            "cml_phase", "cml_xor", "cml_div2_iq", "cml_replica_bias",
            "cmos2cml"} <= set(TAIL_PCELLS)
    for n in TAIL_PCELLS:
        p = REG[n].param("i_tail_ua")
        assert p.unit == "uA" and p.limits is not None, n
        kinds = REG[n].param("res").choices if any(q.name == "res" for q in REG[n].params) \
            else ("rppd",)
        for res in kinds:
            lo, hi = cml.tail_range(res)
            assert f"{res} {lo}..{hi}" in p.label(), (n, p.label())
            lim = p.limits({"res": res})
            assert (lim.lo, lim.hi) == (lo, hi) and lim.rule, n
        assert p.span == (min(cml.tail_range(r)[0] for r in kinds),
                          max(cml.tail_range(r)[1] for r in kinds))


@pytest.mark.parametrize("res", ["rppd", "rsil"])
def test_tail_range_ends_accepted_one_ua_past_refused(res):
    lo, hi = cml.tail_range(res)
    assert (lo, hi) == ((200, 2000) if res == "rppd" else (200, catalogue.TAIL_UA["rsil"][1]))
    for ua in (lo, hi):
        assert validate("cml_div2", {"i_tail_ua": ua, "res": res})["i_tail_ua"] == ua
    with pytest.raises(ParamError) as e:
        validate("cml_div2", {"i_tail_ua": lo - 1, "res": res})
    msg = str(e.value)
    assert f"i_tail_ua={lo - 1}: below {lo} uA" in msg and f"{lo}..{hi} uA" in msg
    assert f"res={res}" in msg and cml.TAIL_RULE[res] in msg
    with pytest.raises(ParamError) as e:
        validate("cml_div2", {"i_tail_ua": hi + 1, "res": res})
    msg = str(e.value)
    assert f"i_tail_ua={hi + 1}: above {hi} uA" in msg and cml.TAIL_RULE[res] in msg


def test_values_are_converted_to_their_type():
    assert validate("cml_div2", {"i_tail_ua": "750", "res": "rsil"}) == \
        {"i_tail_ua": 750, "res": "rsil"}
    assert validate("cml_buf", {}) == {"i_tail_ua": 1000, "res": "rppd"}
    assert validate("cml_buf", {"i_tail_ua": 1500.0})["i_tail_ua"] == 1500


@pytest.mark.parametrize("params, words", [
    ({"resistor": "rsil"}, ["unknown parameter 'resistor'", "i_tail_ua (int, uA)", "res"]),
    ({"i_tail_ua": "abc"}, ["i_tail_ua='abc'", "must be an integer (uA)"]),
    ({"i_tail_ua": 750.5}, ["i_tail_ua=750.5", "must be an integer"]),
    ({"i_tail_ua": True}, ["i_tail_ua=True", "must be an integer"]),
    ({"res": "nokit"}, ["res='nokit'", "must be one of rppd | rsil"]),
    ({"res": 1}, ["res=1", "must be a text"]),
])
def test_bad_values_name_the_parameter(params, words):
    with pytest.raises(ParamError) as e:
        validate("cml_div2", params)
    for w in words:
        assert w in str(e.value), str(e.value)


def test_rppd_only_cells_refuse_rsil_and_unknown_pcells_are_named():
    with pytest.raises(ParamError, match=r"res='rsil': must be one of rppd$"):
        validate("cml_demux12", {"res": "rsil"})
    with pytest.raises(ParamError, match="no PCell 'cml_nokit'"):
        validate("cml_nokit", {})


def test_parse_params():
    assert parse_params("i_tail_ua=750 res=rsil") == {"i_tail_ua": "750", "res": "rsil"}
    assert parse_params(" i_tail_ua=750,res=rsil ") == {"i_tail_ua": "750", "res": "rsil"}
    assert parse_params("") == {}
    with pytest.raises(ParamError, match="written name=value"):
        parse_params("i_tail_ua")
    with pytest.raises(ParamError, match="given twice"):
        parse_params("res=rsil res=rppd")


# --- the one-cell command refuses before it writes anything -------------------------------
@pytest.mark.parametrize("args, words", [
    (["cml_div2", "resistor=rsil"], ["unknown parameter 'resistor'"]),
    (["cml_div2", "i_tail_ua=abc"], ["i_tail_ua='abc'", "integer"]),
    (["cml_div2", "i_tail_ua=1031", "res=rsil"],
     ["i_tail_ua=1031: above 1030 uA", "200..1030 uA", "res=rsil", "fold"]),
    (["cml_buf", "i_tail_ua=2001"], ["i_tail_ua=2001: above 2000 uA", "200..2000 uA"]),
    (["cml_buf", "i_tail_ua=199"], ["i_tail_ua=199: below 200 uA", "cml-limits"]),
    (["cml_replica_bias", "i_tail_ua=1000"], ["no common ratio"]),
    (["cml_nokit"], ["no PCell 'cml_nokit'"]),
])
def test_one_cell_command_refuses_and_writes_nothing(tmp_path, args, words):
    r = subprocess.run([sys.executable, "-m", "fascil", "cell", *args, "--out", str(tmp_path)],
                       cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stderr.startswith("refused: "), r.stderr
    for w in words:
        assert w in r.stderr, r.stderr
    assert list(tmp_path.iterdir()) == [], "a refused cell leaves nothing behind"


# --- KLayout: the batch build and the dialog's declarations ------------------------------
def _build_cell(tmp_path: Path, pcell: str, params: str):
    gds = tmp_path / "x.gds"
    r = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "scripts" / "build_cell.py"),
                        "-rd", f"pcell={pcell}", "-rd", f"params={params}", "-rd", "name=x",
                        "-rd", f"gds={gds}"], cwd=ROOT, env=klayout_env(),
                       capture_output=True, text=True)
    return r, gds


@pytest.mark.parametrize("pcell, params, words", [
    ("cml_div2", "resistor=rsil", ["unknown parameter 'resistor'"]),
    ("cml_div2", "i_tail_ua=abc", ["i_tail_ua='abc'"]),
    ("cml_div2", "i_tail_ua=1031 res=rsil", ["above 1030 uA"]),
    # refused by the generator itself, past the declared range check: KLayout's message
    ("cml_replica_bias", "i_tail_ua=1000", ["no common ratio", "drew nothing"]),
])
def test_klayout_build_refuses_without_a_gds(tmp_path, pcell, params, words):
    r, gds = _build_cell(tmp_path, pcell, params)
    assert r.returncode == 1, r.stdout + r.stderr
    for w in words:
        assert w in r.stdout + r.stderr, r.stdout + r.stderr
    assert not gds.exists() and not list(tmp_path.glob("*.gds"))


def test_klayout_build_writes_a_resized_cell(tmp_path):
    r, gds = _build_cell(tmp_path, "cml_buf", "i_tail_ua=1500")
    assert r.returncode == 0, r.stdout + r.stderr
    assert gds.is_file() and "x: 51.36 x 7.56 um" in r.stdout, r.stdout


def test_klayout_dialog_shows_unit_range_and_rule(tmp_path):
    """The declarations KLayout's PCell dialog reads: description with the range per
    load type, unit, minimum/maximum, the rule as tooltip."""
    script = tmp_path / "decl.py"
    script.write_text(
        "import pya\n"
        "from fascil.pcells.klayout_lib import register_library\n"
        "lib = register_library()\n"
        "d = lib.layout().pcell_declaration('cml_div2')\n"
        "for p in d.get_parameters():\n"
        "    print('DECL', p.name, '##', p.description, '##', p.unit, '##', p.min_value, '##',"
        " p.max_value, '##', p.tooltip)\n")
    r = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=klayout_env(),
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    decl = {ln.split()[1]: [x.strip() for x in ln.split("##")][1:] for ln in out.splitlines()
            if ln.startswith("DECL")}
    tail = decl["i_tail_ua"]
    assert "rppd 200..2000, rsil 200..1030 uA" in tail[0], tail
    assert tail[1:4] == ["uA", "200", "2000"], tail
    assert cml.TAIL_RULE["rppd"] in tail[4], tail
    assert "rppd | rsil" in decl["res"][0]


@pytest.mark.parametrize("ua, res, bad", [(1031, "rsil", True), (1030, "rsil", False),
                                          (1500, "rppd", False), (2001, "rppd", True),
                                          (199, "rsil", True), (200, "rsil", False)])
def test_dialog_marks_a_tail_outside_the_range_of_its_load(ua, res, bad):
    """What the dialog's callback shows (error icon, tooltip) when the load type or the
    tail changes: the range follows the load type."""
    st = range_states(REG["cml_div2"], {"i_tail_ua": ua, "res": res})
    assert st["i_tail_ua"][0] is bad
    assert ("outside its range" in st["i_tail_ua"][1]) is bad
    assert cml.TAIL_RULE[res] in st["i_tail_ua"][1]


def test_gui_command_loads_the_kits_technology_and_the_library(tmp_path):
    """`make gui` (the README's GUI command), run in batch (-zz for -e): the kit's
    technology sg13g2 is registered with its layer properties and library Fascil loads."""
    r = subprocess.run(["make", "-s", "-n", "gui", "GDS="], cwd=ROOT, capture_output=True,
                       text=True)
    cmd = " ".join(ln.rstrip("\\").strip() for ln in r.stdout.splitlines()
                   if "klayout" in ln or "fascil_lib" in ln)
    assert " -e -n sg13g2 -l " in cmd and "sg13g2.lyp" in cmd and "KLAYOUT_PATH=" in cmd, cmd
    check = tmp_path / "check.py"
    check.write_text("import pya\n"
                     "t = pya.Technology.technology_by_name('sg13g2')\n"
                     "print('TECH', t is not None and t.name, t and t.layer_properties_file)\n"
                     "print('LIBS', pya.Library.library_names())\n")
    batch = cmd.replace(" -e ", " -zz ") + f" -r {check}"
    r = subprocess.run(batch, shell=True, cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, KLAYOUT_HOME=str(tmp_path)))
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert "TECH sg13g2 sg13g2.lyp" in out, out
    assert re.search(r"library Fascil: \d+ PCells", out) and "'Fascil'" in out, out
