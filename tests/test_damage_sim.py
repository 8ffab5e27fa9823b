"""Planted layout damage caught by extracted simulation: the
damaged copy (fascil.verify.damage) is extracted with kpex and simulated; the bench
must run on it and show the planted fault (``Damage.sees["sim"]``), and pass on the
original's extraction.  Judged by fascil.verify.verdict: a bench that did not run
(ngspice failed, kpex failed, any exception) is a bench error, never a catch.

* current-mode cells: the functional bench (fascil.sim.functional.check_cell, tt):
  "caught" means the bench ran (``Result.ran``) and at least one sample of the outputs
  differs from the Verilog model, while the original's follow it.  The swing is
  reported too, but it is not what catches a latch damage (the original latch's own
  swing margin is small: reports/extracted.md).
* row cells: the characterisation bench of the Liberty arc (fascil.verify.arccheck
  .check_gds): "caught" means the bench ran, the input switched and the output did not
  (gate_contact: Y does not follow A), while the original's arc is within 10 % of the
  table.
"""
from dataclasses import asdict

import pytest

from conftest import BUILD, ROOT
from fascil.sim import functional as fn
from fascil.verify import arccheck, damage, record, verdict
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


def original_cml(cell: str) -> verdict.Original:
    """The original's functional bench at CORNER, run once per cell and layout for all
    damages (parallel workers share it)."""
    def run():
        net = catalogue_netlist(cell, "CC", build=BUILD)
        return asdict(verdict.Original.of_functional(
            verdict.attempt(fn.check_cell, cell, net, CORNER, tag="gate_original")))
    return verdict.Original(**record.cached(f"sim_{cell}_{CORNER}_original",
                                            BUILD / "gds" / f"{cell}.gds", run))


def damaged_cml(cell: str, gds, work, tag: str):
    """The functional bench on the kpex extraction of ``gds`` (a Result, or a
    verdict.Crashed when extraction or the bench raised)."""
    def run():
        net = extract(cell, gds, work, "CC")
        return fn.check_cell(cell, net, CORNER, tag=tag)
    return verdict.attempt(run)


def row_arc(cell: str, gds, work):
    """The arc bench on ``gds`` (arccheck.check_gds: an ArcResult, or a
    verdict.Crashed when the bench did not run)."""
    import shutil
    if work.exists():
        shutil.rmtree(work)
    return verdict.attempt(arccheck.check_gds, cell, gds, work, arccheck.lib_path(ROOT),
                           CORNER)


@pytest.mark.parametrize("d", SIM, ids=[d.name for d in SIM])
def test_damage_caught_by_simulation(d):
    gds = CI / "damage" / f"{d.name}.gds"
    info = d.edit(_source(d), gds)
    work = CI / "damage_sim" / d.name
    if d.cell in CML:
        bad = damaged_cml(d.cell, gds, work, f"damage_{d.name}")
        v = verdict.functional(bad, original_cml(d.cell), d.sees["sim"])
        swing = ("" if isinstance(bad, verdict.Crashed) or not bad.ran else
                 f"swing min {bad.swing_min:.3f} V")
        verdict.settle(d.name, "sim", v, "; ".join(x for x in (swing, f"edit: {info}") if x))
        assert bad.ran and bad.mismatches, v.detail()
    else:
        bad = row_arc(d.cell, gds, work / "damaged")
        good = verdict.Original.of_check(row_arc(d.cell, _source(d), work / "original"))
        v = verdict.arc(bad, good, d.sees["sim"])
        verdict.settle(d.name, "sim", v, f"edit: {info}")
        from fascil.cmos.rowcells import SPECS
        assert bad.output_stuck.startswith(f"output {SPECS[d.cell].output}:"), v.detail()
