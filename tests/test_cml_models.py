"""The current-mode cells' Verilog models (verilog/cml_*.v) behave as the cells are
specified: buffer follows, latch transparent on CK high, flip-flop on the rising
edge, divider toggles each rising edge, 1:2 DEMUX puts the bit of the rising edge on Q0
and the bit of the falling edge on Q1, both at the falling edge.  Run with Icarus Verilog."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = [ROOT / "verilog" / f"{m}.v" for m in ("cml_buf", "cml_dlatch", "cml_dff", "cml_div2",
                                                  "cml_demux12", "cmos2cml", "cml2cmos_da",
                                                  "cml2cmos_sb", "cml_div2_iq",
                                                  "cml_sel", "cml_phase", "cml_xor")]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not on PATH")
def test_models_pass_their_bench(tmp_path):
    out = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out),
                    str(ROOT / "tests" / "cases" / "cml_models_tb.v"), *map(str, MODELS)],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=60)
    m = re.search(r"DONE (\d+) checks (\d+) fails", r.stdout)
    assert m, r.stdout + r.stderr
    assert int(m.group(1)) >= 80
    assert int(m.group(2)) == 0, r.stdout


def test_every_cml_cell_has_a_model():
    from fascil.catalog import CELLS
    for e in CELLS:
        if e.pcell.startswith("cml_") or e.mixed:
            assert (ROOT / "verilog" / f"{e.pcell}.v").is_file(), e.pcell
