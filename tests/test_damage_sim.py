"""Planted layout damage caught by extracted simulation (issues 8 and 11.3): the
damaged copy (fascil.verify.damage) is extracted with kpex and simulated; the check
must fail on it and pass on the original's extraction.

* current-mode cells: the functional bench (fascil.sim.functional.check_cell, tt):
  "caught" means the outputs no longer follow the Verilog model (logic), while the
  original's do.  The swing is reported too, but the latch's original is itself
  below the required swing (tests/test_cml_extracted.py KNOWN_LOW_SWING), so the
  swing check cannot be the one that catches a latch damage.
* row cells: the characterisation bench of the Liberty arc (fascil.verify.arccheck):
  "caught" means the arc cannot be measured or is more than 10 % off the table.
"""
import shutil

import pytest

from conftest import BUILD, ROOT
from fascil.sim import functional as fn
from fascil.sim.ngspice import NgspiceError
from fascil.verify import arccheck, damage, record
from fascil.verify.__main__ import targets
from fascil.verify.pex import catalogue_netlist, extract

CI = BUILD / "ci"
CORNER = "tt"
SIM = [d for d in damage.DAMAGES if d.source == "layout" and "sim" in d.catches]
CML = set(fn.current_mode_cells())


def _source(d):
    found = {tg.name: tg for tg in targets(BUILD)}
    assert d.cell in found, f"{d.cell} not built: run `make cells`"
    return found[d.cell].gds


def _original_cml(cell):
    """The original's bench result at CORNER, run once per cell and layout for all
    damages (parallel workers share it)."""
    def run():
        net = catalogue_netlist(cell, "CC", build=BUILD)
        r = fn.check_cell(cell, net, CORNER, tag="gate_original")
        return {"logic_ok": r.logic_ok, "swing_ok": r.swing_ok, "swing_min": r.swing_min,
                "details": r.details}
    return record.cached(f"sim_{cell}_{CORNER}", BUILD / "gds" / f"{cell}.gds", run)


def _row_arc(cell, gds, work, lib):
    """(passes, summary) of the arc bench on ``gds``: a bench that cannot measure the
    arc (no output crossing) fails."""
    if work.exists():
        shutil.rmtree(work)
    try:
        sim, slew, load = arccheck.simulate_gds(cell, gds, work)
    except (RuntimeError, NgspiceError) as exc:
        return False, f"bench failed: {str(exc)[:160]}"
    r = arccheck.compare(cell, lib, sim, slew, load)
    return r.clean, r.summary()


@pytest.mark.parametrize("d", SIM, ids=[d.name for d in SIM])
def test_damage_caught_by_simulation(d):
    gds = CI / "damage" / f"{d.name}.gds"
    info = d.edit(_source(d), gds)
    work = CI / "damage_sim" / d.name
    if d.cell in CML:
        net = extract(d.cell, gds, work, "CC")
        bad = fn.check_cell(d.cell, net, CORNER, tag=f"damage_{d.name}")
        good = _original_cml(d.cell)
        detail = (f"damaged: {bad.details} | swing min {bad.swing_min:.3f} V "
                  f"(original {good['swing_min']:.3f} V, swing_ok={good['swing_ok']})")
        record.damage(d.name, "sim", not bad.logic_ok, good["logic_ok"], detail)
        assert good["logic_ok"], f"{d.cell} original fails its model: {good['details']}"
        assert not bad.logic_ok, f"{d.name} ({d.what}) NOT caught by simulation: {bad.details}"
    else:
        lib = arccheck.lib_path(ROOT)
        bad_ok, bad_sum = _row_arc(d.cell, gds, work / "damaged", lib)
        good_ok, good_sum = _row_arc(d.cell, _source(d), work / "original", lib)
        record.damage(d.name, "sim", not bad_ok, good_ok, f"{bad_sum} | edit: {info}")
        assert good_ok, f"{d.cell} original: {good_sum}"
        assert not bad_ok, f"{d.name} ({d.what}) NOT caught by the arc bench: {bad_sum}"
