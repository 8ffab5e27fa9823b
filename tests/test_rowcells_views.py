"""Issue 7 views: the LEF written from the layout, and the Liberty files in OpenSTA."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fascil.cmos.rowcells import SPECS
from fascil.views import lef

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_lef_regenerates_byte_equal(tmp_path):
    text = lef.lef_text(tmp_path / "gds")
    assert text == (ROOT / "lef" / "fascil_rowcells.lef").read_text(), \
        "lef/fascil_rowcells.lef is stale: run `make lef-rowcells`"


def test_lef_content():
    text = (ROOT / "lef" / "fascil_rowcells.lef").read_text()
    assert re.search(r"SITE FascilSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                     r"  SIZE 0.48 BY 7.56 ;", text)
    macros = dict(re.findall(r"MACRO (\S+)\n(.*?)\nEND \1", text, re.S))
    assert set(macros) == set(SPECS)
    classes = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "tiehigh": "CORE TIEHIGH",
               "tielow": "CORE TIELOW", "logic": "CORE"}
    for name, body in macros.items():
        spec = SPECS[name]
        assert f"CLASS {classes[spec.kind]} ;" in body
        assert "SYMMETRY X Y ;" in body and "SITE FascilSite ;" in body
        w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())
        assert h == 7.56 and abs(w / 0.48 - round(w / 0.48)) < 1e-9
        pins = re.findall(r"  PIN (\S+)\n", body)
        assert pins == [*spec.pins, "VDD", "VSS"]
        if spec.output:
            port = re.search(rf"  PIN {spec.output}\n(.*?)  END {spec.output}", body, re.S)[1]
            m2 = re.findall(r"RECT (\S+) \S+ (\S+) \S+ ;", port.split("LAYER Metal2 ;")[1])
            xs = {round((float(a) + float(b)) / 2, 3) for a, b in m2}
            assert all(abs(x / 0.48 - round(x / 0.48)) < 1e-9 and 0 < x < w for x in xs)


def _lib_cells(path):
    return set(re.findall(r"^  cell \((\S+)\)", path.read_text(), re.M))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_liberty_tables(corner):
    path = ROOT / "lib" / f"fascil_rowcells_{corner}.lib"
    text = path.read_text()
    assert _lib_cells(path) == set(SPECS)
    tables = re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition) "
                        r"\(delay_x\d\) \{\s*values \((.*?)\);", text, re.S)
    assert len(tables) == 4 * 4       # 4 cells with an input, 4 tables each
    for kind, body in tables:
        rows = re.findall(r'"([^"]*)"', body)
        vals = [[float(v) for v in r.split(",")] for r in rows]
        assert len(vals) == 5 and all(len(r) == 5 for r in vals)
        assert all(0 < v < 5 and math.isfinite(v) for r in vals for v in r)
        # delay grows with load along each row
        assert all(r[0] < r[-1] for r in vals), kind


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA not installed")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_path(corner, tmp_path):
    env = dict(os.environ, LIB=str(ROOT / "lib" / f"fascil_rowcells_{corner}.lib"),
               NETLIST=str(CASES / "rowcells_sta.v"))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                        str(CASES / "rowcells_sta.tcl")], env=env, capture_output=True,
                       text=True, timeout=120, cwd=tmp_path)
    out = p.stdout + p.stderr
    (tmp_path / "sta.log").write_text(out)
    assert p.returncode == 0, out[-2000:]
    assert "Error" not in out and "Warning" not in out, out[-2000:]
    maxpath = out.split("Path Type: max")[1].split("data arrival time")[0]
    for inst, cell in (("u1/X", "fascil_buf_x1"), ("u2/Y", "fascil_inv_x1"),
                       ("u3/Y", "fascil_inv_x4"), ("u4/X", "fascil_buf_x4")):
        assert re.search(rf"{re.escape(inst)} \({cell}\)", maxpath), inst
    arrival = float(re.search(r"(\S+)\s+data arrival time", out.split("Path Type: max")[1])[1])
    assert math.isfinite(arrival) and 0 < arrival < 5, arrival
