"""The current-mode cells' Verilog models (verilog/cml_*.v) behave as the cells are
specified: buffer follows, latch transparent on CK high, flip-flop on the rising
edge, divider toggles each rising edge.  Run with Icarus Verilog."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = [ROOT / "verilog" / f"cml_{m}.v"
          for m in ("buf", "dlatch", "dff", "div2", "div2_iq", "sel", "phase", "xor")]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not on PATH")
def test_models_pass_their_bench(tmp_path):
    out = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out),
                    str(ROOT / "tests" / "cases" / "cml_models_tb.v"), *map(str, MODELS)],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=60)
    m = re.search(r"DONE (\d+) checks (\d+) fails", r.stdout)
    assert m, r.stdout + r.stderr
    assert int(m.group(1)) >= 60
    assert int(m.group(2)) == 0, r.stdout


def test_every_cml_cell_has_a_model():
    from fascil.catalog import CELLS
    for e in CELLS:
        if e.pcell.startswith("cml_"):
            assert (ROOT / "verilog" / f"{e.pcell}.v").is_file(), e.pcell
