"""A crash planted into the damage checks: a bench that errors is a
failure of the check, never a caught damage.  Each test feeds a bench that cannot run
through the code the damage tests use (fascil.verify.verdict on the result of
fascil.sim.functional.check_cell, fascil.verify.arccheck.check_gds or
fascil.verify.lvs.run_lvs) and sees the verdict "bench error", the CI result
(fascil.verify.record.damage) "bench error" and verdict.settle raise BenchError, where
the old rule (the check fails on the damaged copy and passes on the original) said
"caught".  The results go to a temporary build folder (FASCIL_BUILD), not to the CI
summary's."""
import json

import pytest

from conftest import BUILD, ROOT
from fascil.catalog import by_name
from fascil.sim import functional as fn
from fascil.verify import arccheck, damage, record, verdict
from fascil.verify.lvs import run_lvs

#: the cells of the simulation damages: the current-mode ones and gate_contact's
CML = "cml_dlatch_1000u"
ROW = "fascil_inv_x1"


@pytest.fixture
def results(tmp_path, monkeypatch):
    monkeypatch.setenv("FASCIL_BUILD", str(tmp_path / "build"))
    return record.results_dir()


def _status(results, name, check):
    return json.loads((results / f"damage__{name}__{check}.json").read_text())


def test_record_never_writes_caught_for_a_bench_error(results):
    record.damage("crash_probe", "sim", True, True, "x", bench_error="ngspice failed")
    r = _status(results, "crash_probe", "sim")
    assert r["status"] == "bench error" and r["detail"].startswith("bench error: ngspice")
    record.damage("crash_probe", "sim", True, True, "x")
    assert _status(results, "crash_probe", "sim")["status"] == "caught"
    assert record.DAMAGE_STATUS == ("caught", "not caught", "bench error")


def test_ngspice_deck_error_in_the_functional_bench_is_not_a_catch(results, tmp_path):
    """The latch's netlist with one device's model renamed to a subcircuit that does not
    exist: ngspice errors on the deck ("unknown subckt")."""
    net = fn.schematic_netlist(CML)
    crash = tmp_path / f"{CML}_unknown_subckt.spice"
    text = net.read_text()
    assert text.count("sg13_lv_nmos") >= 2
    crash.write_text(text.replace("sg13_lv_nmos", "no_such_subckt", 1))
    bad = verdict.attempt(fn.check_cell, CML, crash, "tt", tag="crash_unknown_subckt")
    good = fn.check_cell(CML, net, "tt", tag="crash_original")
    # check_cell returns (the datasheet's rate searches rely on it), and says it did not run
    assert isinstance(bad, fn.Result), bad
    assert not bad.ran and bad.samples == 0, bad.details
    assert "ngspice failed" in bad.details and "unknown subckt" in bad.details, bad.details
    # the old rule's "caught": the damaged copy fails on logic, the original passes
    assert not bad.logic_ok and good.ran and good.logic_ok, good.details
    v = verdict.functional(bad, verdict.Original.of_functional(good))
    assert v.status == verdict.BENCH_ERROR and not v.caught and not v.damaged_fails, v
    assert "unknown subckt" in v.error
    with pytest.raises(verdict.BenchError, match="unknown subckt"):
        verdict.settle("crash_probe", "sim", v)
    assert _status(results, "crash_probe", "sim")["status"] == "bench error"


def test_ngspice_deck_error_in_the_arc_bench_is_not_a_catch(results, tmp_path):
    """The inverter (its LVS layout) covered with ThickGateOx: kpex extracts
    sg13_hv_nmos / sg13_hv_pmos, which the arc bench's lv deck does not load, and ngspice
    errors on the deck.  The arc check raises (never a result), the verdict is a bench
    error; the original on the same path passes."""
    src = BUILD / "gds" / f"{ROW}_intap_flat.gds"
    assert src.is_file(), f"{src} missing: run `make cells`"
    gds = tmp_path / f"{ROW}_hv.gds"
    damage.cover(src, gds, "ThickGateOx", top=ROW)
    lib = arccheck.lib_path(ROOT)
    bad = verdict.attempt(arccheck.check_gds, ROW, gds, tmp_path / "damaged", lib)
    good = verdict.attempt(arccheck.check_gds, ROW, src, tmp_path / "original", lib)
    assert isinstance(bad, verdict.Crashed), bad
    assert bad.error.startswith("NgspiceError") and "sg13_hv_nmos" in bad.error, bad.error
    assert isinstance(good, arccheck.ArcResult) and good.clean, good
    v = verdict.arc(bad, verdict.Original.of_check(good))
    assert v.status == verdict.BENCH_ERROR and not v.caught, v
    with pytest.raises(verdict.BenchError, match="sg13_hv_nmos"):
        verdict.settle("crash_probe", "sim", v)
    assert _status(results, "crash_probe", "sim")["status"] == "bench error"


def test_broken_lvs_run_is_not_a_catch(results, tmp_path):
    """LVS against a reference that does not exist: the run reports a problem, the
    verdict is a bench error (the old rule: not clean, so "caught")."""
    src = BUILD / "gds" / f"{ROW}_intap_flat.gds"
    assert src.is_file(), f"{src} missing: run `make cells`"
    d = damage.by_name("gate_contact")
    bad = verdict.attempt(run_lvs, src, tmp_path / "missing.cdl", topcell=ROW,
                          run_dir=tmp_path / "lvs")
    good = verdict.attempt(run_lvs, src, by_name(ROW).cdl_path, topcell=ROW,
                           run_dir=tmp_path / "lvs_original")
    assert not bad.clean and bad.problems, bad.summary()
    assert good.clean, good.summary()
    v = verdict.lvs(bad, verdict.Original.of_check(good), d.sees["lvs"])
    assert v.status == verdict.BENCH_ERROR, v
    with pytest.raises(verdict.BenchError, match="no reference CDL"):
        verdict.settle("crash_probe", "lvs", v)
    assert _status(results, "crash_probe", "lvs")["status"] == "bench error"
