"""Sign-off on everything `make cells` built: kit DRC on each cell and on the abutment
array, kit LVS against the hand-written CDL of each cell that has devices."""
import pytest

from conftest import BUILD
from fascil.catalog import CELLS
from fascil.verify import record
from fascil.verify.__main__ import ARRAY, targets
from fascil.verify.drc import run_drc
from fascil.verify.lvs import run_lvs

ARRAYS = sorted(p.stem for p in (BUILD / "gds").glob(f"{ARRAY}*.gds")) or [ARRAY]
NAMES = [e.name for e in CELLS] + ARRAYS


def _target(name):
    found = {tg.name: tg for tg in targets(BUILD)}
    assert name in found, f"{name} not built: run `make cells` (make test does)"
    return found[name]


@pytest.mark.parametrize("name", NAMES)
def test_drc(name, tmp_path):
    """Each cell alone (tapless row cells between two tap cells), and the array."""
    gds, top = _target(name).drc()
    assert gds.is_file(), f"{gds} missing: run `make cells`"
    res = run_drc(gds, run_dir=tmp_path, topcell=top)
    record.cell(name, "drc", res.clean, res.summary())
    assert res.clean, f"{name}: {res.summary()}"


@pytest.mark.parametrize("entry", [e for e in CELLS if e.cdl], ids=lambda e: e.name)
def test_lvs(entry, tmp_path):
    tg = _target(entry.name)
    res = run_lvs(tg.gds, entry.cdl_path, topcell=entry.name, run_dir=tmp_path)
    record.cell(entry.name, "lvs", res.clean, res.summary())
    assert res.clean, f"{entry.name}: {res.summary()}"


def test_every_cell_has_lvs_or_a_reason():
    for e in CELLS:
        assert bool(e.cdl) != bool(e.no_lvs), f"{e.name}: give a cdl or a reason"
        if e.cdl:
            assert e.cdl_path.is_file(), f"{e.name}: {e.cdl_path} missing"
