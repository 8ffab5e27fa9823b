"""Planted layout damage (issues 8 and 11.3), on copies in build/ci/damage/: each
check named in fascil.verify.damage.DAMAGES must FAIL on the damaged copy and PASS on
the original.  The copy is of the layout the check reads (tapless row cells: flattened
between two tap cells, as LVS sees them)."""
import pytest

from conftest import BUILD
from fascil.catalog import by_name
from fascil.verify import damage, record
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
        r = run_drc(gds, run_dir=run_dir, topcell=cell)
        return r.clean, r.summary(), r
    e = by_name(cell)
    r = run_lvs(gds, e.cdl_path, topcell=cell, run_dir=run_dir)
    return r.clean, r.summary(), r


@pytest.mark.parametrize("d,check", PAIRS, ids=[f"{d.name}-{c}" for d, c in PAIRS])
def test_damage_caught(d, check):
    gds, info = _copy(d)
    bad_ok, bad_sum, bad = _run(check, gds, d.cell, CI / "run" / d.name / check / "damaged")
    src = _source(d)
    good = record.cached(f"{check}_{d.cell}", src, lambda: dict(zip(
        ("ok", "summary"), _run(check, src, d.cell, CI / "run" / d.cell / check)[:2])))
    good_ok, good_sum = good["ok"], good["summary"]
    record.damage(d.name, check, not bad_ok, good_ok, f"{bad_sum} | edit: {info}")
    assert not bad.problems, f"{d.name}: the {check} run on the copy broke: {bad_sum}"
    assert not bad_ok, f"{d.name} ({d.what}) NOT caught by {check}: {bad_sum}"
    assert good_ok, f"{d.cell} original fails {check}: {good_sum}"
    if check == "drc":
        assert info["layer"] == "Metal1" and bad.violations["M1.b"] >= 1, bad_sum


def test_every_layout_damage_names_its_checks():
    for d in damage.DAMAGES:
        assert d.catches and set(d.catches) <= {"drc", "lvs", "sim", "lef", "arc", "xor"}
