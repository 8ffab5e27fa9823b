"""The primitives sweep: every parameter set of tests/cases/sweep_primitives.json built alone
inside its guard ring, kit DRC clean (--no_density, every other rule run; all instances in
one batch run, each judged on its own box) and kit LVS matched against the PCell's
schematic, which is written from the parameters."""
import json
from pathlib import Path

import pytest

from conftest import drc_batch, in_batch
from fascil.layout import export_gds
from fascil.pcells import load_all
from fascil.verify.drc import Member
from fascil.verify.lvs import run_lvs

SWEEP = json.loads((Path(__file__).parent / "cases" / "sweep_primitives.json").read_text())
REG = load_all()
CASES = [(p, i, params) for p, sets in SWEEP.items() if not p.startswith("_")
         for i, params in enumerate(sets)]


IDS = [f"{p}-{i}" for p, i, _ in CASES]


def _build(pcell, idx, params, outdir: Path) -> Member:
    name = f"{pcell}_{idx}"
    cv = REG[pcell].generator(**params, name=name)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{name}.gds"
    export_gds(cv.cell, gds)
    return Member(name, gds, name)


def sweep_batch() -> dict:
    """Every sweep instance in one kit DRC run (fascil.verify.drc.run_drc_batch)."""
    return drc_batch("primitives", {
        f"{p}_{i}": (lambda d, p=p, i=i, params=params: _build(p, i, params, d))
        for p, i, params in CASES})


@in_batch("primitives")
@pytest.mark.parametrize("pcell,idx,params", CASES, ids=IDS)
def test_sweep_drc(pcell, idx, params):
    r = sweep_batch()[f"{pcell}_{idx}"]
    assert r["clean"], f"{pcell}_{idx} {params}: DRC {r['summary']}"


@pytest.mark.parametrize("pcell,idx,params", CASES, ids=IDS)
def test_sweep_lvs(pcell, idx, params, tmp_path):
    m = _build(pcell, idx, params, tmp_path)
    cdl = tmp_path / f"{m.name}.cdl"
    cdl.write_text(REG[pcell].schematic(**params, name=m.name))
    lvs = run_lvs(m.gds, cdl, topcell=m.name, run_dir=tmp_path / "lvs")
    assert lvs.clean, f"{m.name} {params}: LVS {lvs.summary()}"


def test_sweep_covers_every_parameter():
    """The sweep holds every primitive PCell (generator in fascil.primitives) but resload
    and guardring (tests/test_prim_resload_guardring.py has their sweep), reaches every
    choice of each declared parameter and at least two values of every other one; only
    ``ring`` stays on, as the sweep builds each instance inside its ring."""
    prims = {n for n, p in REG.items() if p.generator.__module__.startswith("fascil.primitives")}
    assert {p for p in SWEEP if not p.startswith("_")} == prims - {"resload", "guardring"}
    for pcell in prims - {"resload", "guardring"}:
        sets = SWEEP[pcell]
        for par in REG[pcell].params:
            vals = {json.dumps(s.get(par.name, par.default)) for s in sets}
            if par.name == "ring":
                assert vals == {"true"}, (pcell, vals)
            elif par.choices:
                assert vals == {json.dumps(c) for c in par.choices}, (pcell, par.name, vals)
            else:
                assert len(vals) >= 2, (pcell, par.name, vals)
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
