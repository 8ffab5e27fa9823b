"""Sign-off on everything `make cells` built: kit DRC on each cell and on the abutment
array, kit LVS against the hand-written CDL of each cell that has devices."""
import pytest

from conftest import BUILD
from fascil.catalog import CELLS
from fascil.verify.__main__ import ARRAY
from fascil.verify.drc import run_drc
from fascil.verify.lvs import run_lvs

NAMES = [e.name for e in CELLS] + [ARRAY]


def _gds(name):
    g = BUILD / "gds" / f"{name}.gds"
    assert g.is_file(), f"{g} missing: run `make cells` (make test does)"
    return g


@pytest.mark.parametrize("name", NAMES)
def test_drc(name, tmp_path):
    res = run_drc(_gds(name), run_dir=tmp_path, topcell=name)
    assert res.clean, f"{name}: {res.summary()}"


@pytest.mark.parametrize("entry", [e for e in CELLS if e.cdl], ids=lambda e: e.name)
def test_lvs(entry, tmp_path):
    res = run_lvs(_gds(entry.name), entry.cdl_path, topcell=entry.name, run_dir=tmp_path)
    assert res.clean, f"{entry.name}: {res.summary()}"


def test_every_cell_has_lvs_or_a_reason():
    for e in CELLS:
        assert bool(e.cdl) != bool(e.no_lvs), f"{e.name}: give a cdl or a reason"
        if e.cdl:
            assert e.cdl_path.is_file(), f"{e.name}: {e.cdl_path} missing"
