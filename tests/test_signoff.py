"""The one-cell command (`python -m fascil cell`, fascil/signoff.py) on sizes outside the
catalogue: a 1.5 mA rppd buffer and a 750 uA rsil divider (without its fmax sweep), at
tt and ss, from parameters to the summary; and a planted failure, a schematic that
differs from the layout in one device, which must fail LVS alone and the command with
it (exit status 1) while every other check passes."""
from __future__ import annotations

import dataclasses
import json
import os
import re
import subprocess
import sys

import pytest

from conftest import BUILD
from fascil import pcells, signoff
from fascil.paths import ROOT
from fascil.sizing import catalogue

OUT = BUILD / "ci" / "cells"
CHECKS = {"layout built", "LEF macro (pins on their shapes)", "DRC alone", "DRC abutted",
          "LVS against the schematic", "extraction (kpex RC, pre_layout=0)",
          "functional tt", "functional ss"}


def _command(pcell: str, *args: str) -> tuple[subprocess.CompletedProcess, dict, str]:
    r = subprocess.run([sys.executable, "-m", "fascil", "cell", pcell, *args, "--out",
                        str(OUT), "--jobs", "1"], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)))
    m = re.search(r"-> (\S+)/summary\.md$", r.stdout.strip().splitlines()[-1]) \
        if r.stdout.strip() else None
    assert m, r.stdout + r.stderr
    folder = m.group(1)
    return r, json.loads(open(f"{folder}/summary.json").read()), folder


def _assert_signed_off(r, s: dict, folder: str, pcell: str, i_ua: int, res: str):
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    # progress lines, one per step, numbered
    steps = re.findall(r"^\[(\d)/(\d)\] ", r.stdout, re.M)
    assert [int(k) for k, _ in steps] == list(range(1, int(steps[0][1]) + 1)), r.stdout
    assert s["passed"] is True and {c["name"] for c in s["checks"]} == CHECKS, s["checks"]
    assert all(c["passed"] for c in s["checks"])
    name = s["name"]
    for f in (f"{name}.gds", f"{name}.cdl", f"{name}.lef", f"{name}.png", "summary.md"):
        assert os.path.isfile(f"{folder}/{f}"), f
    text = open(f"{folder}/summary.md").read()
    assert text.startswith(f"# {name}: PASSED") and f"![{name}]({name}.png)" in text
    fn, sup = s["figures"]["functional"], s["figures"]["supply"]
    plan = catalogue.plan(i_ua * 1e-6, res, "latch" if pcell != "cml_buf" else "buf")
    for corner in ("tt", "ss"):
        f = fn[corner]
        # the stated swing: at least the spec's requirement, at most the design swing
        # plus the load's spread (catches a factor 2 either way)
        assert f["swing_req_v"] <= f["swing_min_v"] <= 1.5 * plan.v_sw, (corner, f)
        # the supply current: the conducting tails' nominal current within 25 %
        assert 0.75 <= sup[corner] <= 1.25, (corner, sup)
        assert sup[corner] == pytest.approx(f["i_supply_ma"] / sup["nominal_ma"])
        assert 5 < f["delay_ps"] < 300, (corner, f)
    assert sup["nominal_ma"] == pytest.approx(signoff.TAILS[pcell] * i_ua / 1e3)
    # the layout and the schematic: the re-sized cell, not a catalogue one
    cdl = open(f"{folder}/{name}.cdl").read()
    assert f".SUBCKT {name} " in cdl
    assert f"w={plan.m_switch.w:g}u" in cdl and f"ng={plan.m_switch.ng}" in cdl, cdl
    return text


@pytest.mark.xdist_group("signoff_buf")
def test_one_cell_command_signs_off_a_resized_buffer():
    r, s, folder = _command("cml_buf", "i_tail_ua=1500")
    assert s["name"] == "cml_buf_1500u"
    _assert_signed_off(r, s, folder, "cml_buf", 1500, "rppd")


@pytest.mark.xdist_group("signoff_div")
def test_one_cell_command_signs_off_a_resized_rsil_divider():
    r, s, folder = _command("cml_div2", "i_tail_ua=750", "res=rsil", "--no-sweep")
    assert s["name"] == "cml_div2_750u_rsil"
    text = _assert_signed_off(r, s, folder, "cml_div2", 750, "rsil")
    assert "divider" not in s["figures"], "--no-sweep runs no fmax sweep"
    assert "Nominal supply: 2 x I_tail = 1.500 mA" in text


@pytest.mark.xdist_group("signoff_plant")
def test_a_schematic_one_device_off_fails_lvs_alone_and_the_command(monkeypatch, capsys):
    """The buffer's schematic with one pair device's gate moved from INP to INN: LVS
    must fail and the command exit 1, every other check still passing (tt only)."""
    reg = pcells.load_all()
    pdef = reg["cml_buf"]

    def damaged(name=None, **values):
        text = pdef.schematic(name=name, **values)
        lines = text.splitlines()
        k = next(i for i, ln in enumerate(lines) if re.match(r"^M\S* OUTN INP ", ln))
        lines[k] = lines[k].replace(" OUTN INP ", " OUTN INN ", 1)
        return "\n".join(lines) + "\n"

    monkeypatch.setitem(pcells.REGISTRY, "cml_buf", dataclasses.replace(pdef, schematic=damaged))
    rc = signoff.main(["cml_buf", "i_tail_ua=1500", "--name", "cml_buf_1500u_plant",
                       "--out", str(OUT), "--corners", "tt", "--jobs", "1"])
    out = capsys.readouterr().out
    assert rc == 1, out
    s = json.loads((OUT / "cml_buf_1500u_plant" / "summary.json").read_text())
    failed = [c["name"] for c in s["checks"] if not c["passed"]]
    assert failed == ["LVS against the schematic"], s["checks"]
    assert (OUT / "cml_buf_1500u_plant" / "summary.md").read_text().startswith(
        "# cml_buf_1500u_plant: FAILED")
    assert "FAILED" in out.strip().splitlines()[-1]


@pytest.mark.xdist_group("signoff_sweep")
def test_divider_sweep_of_the_command_on_the_schematic_at_tt(tmp_path):
    """The one-cell command's divider step (fmax and sensitivity, clocked by the
    library's clock driver) on the hand-CDL schematic of cml_div2_1000u at tt (the
    extracted sweep is the command's, minutes per corner): a check per corner, the
    figures, the table and the plot in the summary."""
    from fascil.sim import functional as fn
    net = fn.schematic_netlist("cml_div2_1000u")
    oc = signoff.Outcome("cml_div2", {"i_tail_ua": 1000, "res": "rppd"}, "cml_div2_1000u",
                         str(tmp_path))
    lines = []
    dv = signoff.divider_figures(oc.params, "cml_div2_1000u", net, ("tt",), 1, oc, tmp_path,
                                 lines.append, grid=(1e9, 3e9, 40e9))
    (chk,) = oc.checks
    assert chk.name == "divider tt" and chk.passed, chk
    # a progress line per simulated point, each search's
    assert sum("fmax search:" in m for m in lines) >= 3, lines
    assert sum("sensitivity:" in m for m in lines) >= 4, lines
    r = dv["tt"]
    # the driver-clocked schematic divides up to about 5 GHz (fascil/sim/divclock.py)
    assert 3e9 < r["fmax"] < r["first_fail"] <= 1.05 * r["fmax"] + 1e6, r
    assert r["swing"] >= 0.5 * 0.30 and 1.0 < r["i_ma"] < 2.6, r
    fs = [s["f"] for s in r["sens"]]
    # two frequencies of the curve (the command's default: the speed study's grid up
    # to fmax); 40 GHz lies above fmax and is not searched
    assert fs == [1e9, 3e9], fs
    assert all(0 < s["a_min"] <= 0.6 and 0 < s["a_pin"] < s["a_min"] for s in r["sens"]), r
    oc.figures["divider"] = dv
    text = signoff.write_summary(oc, tmp_path).read_text()
    assert "* Clock: the library's clock driver" in text
    assert f"| tt | {r['fmax'] / 1e9:.2f} |" in text and "![input sensitivity]" in text
    assert (tmp_path / "sensitivity.png").stat().st_size > 5000
