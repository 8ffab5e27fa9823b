"""Issue 4 sweep: every parameter set of tests/cases/sweep_primitives.json built alone
inside its guard ring, kit DRC clean (--no_density, no rule skipped) and kit LVS
matched against the PCell's schematic, which is written from the parameters."""
import json
from pathlib import Path

import pytest

from fascil.layout import export_gds
from fascil.pcells import load_all
from fascil.verify.drc import run_drc
from fascil.verify.lvs import run_lvs

SWEEP = json.loads((Path(__file__).parent / "cases" / "sweep_primitives.json").read_text())
REG = load_all()
CASES = [(p, i, params) for p, sets in SWEEP.items() if not p.startswith("_")
         for i, params in enumerate(sets)]


@pytest.mark.parametrize("pcell,idx,params", CASES,
                         ids=[f"{p}-{i}" for p, i, _ in CASES])
def test_sweep_drc_lvs(pcell, idx, params, tmp_path):
    pdef = REG[pcell]
    name = f"{pcell}_{idx}"
    cv = pdef.generator(**params, name=name)
    gds = tmp_path / f"{name}.gds"
    export_gds(cv.cell, gds)
    drc = run_drc(gds, run_dir=tmp_path / "drc", topcell=name)
    assert drc.clean, f"{name} {params}: DRC {drc.summary()}"
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(pdef.schematic(**params, name=name))
    lvs = run_lvs(gds, cdl, topcell=name, run_dir=tmp_path / "lvs")
    assert lvs.clean, f"{name} {params}: LVS {lvs.summary()}"


def test_sweep_size():
    assert len(CASES) >= 26


@pytest.mark.parametrize("pcell,bad,rule", [
    ("diffpair", {"l": 0.12}, "Gat.a"),
    ("diffpair", {"w": 0.2, "fingers": 1, "tail_w": 0.2, "tail_fingers": 1}, "Act.a"),
    ("diffpair", {"fingers": 3, "w": 3.0, "placement": "interdigitated"}, "even number"),
    ("diffpair", {"w": 4.0, "fingers": 4, "tail_w": 6.0, "tail_fingers": 4}, "finger widths must be equal"),
    ("diffpair", {"tail_l": 20.0}, "model range"),
    ("diffpair", {"w": 35.325, "fingers": 15, "tail_w": 35.325, "tail_fingers": 15}, "not a multiple"),
    ("mirror", {"ratio": 0}, "ratio=0"),
    ("mirror", {"w": 0.25, "ref_fingers": 1}, "Act.a"),
    ("pmosload", {"fingers": 0}, "fingers=0"),
    ("pmosload", {"w": 25.0, "fingers": 2}, "use more fingers"),
])
def test_bad_parameters_name_the_rule(pcell, bad, rule):
    pdef = REG[pcell]
    with pytest.raises(ValueError, match=rule):
        pdef.generator(**bad)
    with pytest.raises(ValueError, match=rule):
        pdef.schematic(**bad)
