"""Planted layout damage, on copies in build/ci/damage/: each
check named in fascil.verify.damage.DAMAGES must FAIL on the damaged copy showing the
planted fault (``Damage.sees``: the named DRC rule; the named nets, pins or devices in
the LVS cross-reference), and PASS on the original.  The copy is of the layout the check
reads (tapless row cells: flattened between two tap cells, as LVS sees them).  Judged
by fascil.verify.verdict: a run that broke is a bench error, never a catch."""
from dataclasses import asdict

import pytest

from conftest import BUILD
from fascil.catalog import by_name
from fascil.verify import damage, record, verdict
from fascil.verify.__main__ import targets
from fascil.verify.drc import run_drc
from fascil.verify.lvs import run_lvs

CI = BUILD / "ci"
LAYOUT = [d for d in damage.DAMAGES if d.source == "layout" and set(d.catches) & {"drc", "lvs"}]
PAIRS = [(d, c) for d in LAYOUT for c in d.catches if c in ("drc", "lvs")]


def _source(d):
    found = {tg.name: tg for tg in targets(BUILD)}
    assert d.cell in found, f"{d.cell} not built: run `make cells`"
    return found[d.cell].gds


def _copy(d):
    out = CI / "damage" / f"{d.name}.gds"
    info = d.edit(_source(d), out)
    return out, info


def _run(check, gds, cell, run_dir):
    if check == "drc":
        return run_drc(gds, run_dir=run_dir, topcell=cell)
    return run_lvs(gds, by_name(cell).cdl_path, topcell=cell, run_dir=run_dir)


@pytest.mark.parametrize("d,check", PAIRS, ids=[f"{d.name}-{c}" for d, c in PAIRS])
def test_damage_caught(d, check):
    gds, info = _copy(d)
    bad = verdict.attempt(_run, check, gds, d.cell, CI / "run" / d.name / check / "damaged")
    src = _source(d)
    good = verdict.Original(**record.cached(f"{check}_{d.cell}_original", src, lambda: asdict(
        verdict.Original.of_check(verdict.attempt(
            _run, check, src, d.cell, CI / "run" / d.cell / check)))))
    judge = verdict.drc if check == "drc" else verdict.lvs
    v = judge(bad, good, d.sees[check])
    verdict.settle(d.name, check, v, f"edit: {info}")
    if check == "drc":
        assert info["layer"] == "Metal1" and bad.violations["M1.b"] >= 1, v.damaged


def test_every_layout_damage_names_its_checks():
    for d in damage.DAMAGES:
        assert d.catches and set(d.catches) <= {"drc", "lvs", "sim", "lef", "arc", "xor"}
        # every check judged by fascil.verify.verdict names the fault it must show
        for c in set(d.catches) & {"drc", "lvs", "sim"}:
            if d.source == "layout":
                assert d.sees.get(c), f"{d.name}: no planted fault named for {c}"
        assert set(d.sees) <= set(d.catches), d.name
        for s in d.sees.get("sim", ()):
            assert s in verdict.SIM_SYMPTOMS, (d.name, s)
