"""The DRC and LVS drivers on layouts the tests draw (tests/cases/verify_cases.py):
a clean cell, a planted Metal1 spacing fault, a matching and a swapped schematic,
and runs that must count as broken rather than clean."""
from pathlib import Path

import pytest

import verify_cases
from fascil.verify.drc import DRC_SWITCHES, run_drc
from fascil.verify.lvs import LVS_SWITCHES, run_lvs


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return verify_cases.build(tmp_path_factory.mktemp("cases"))


def test_no_rule_skipping_switches():
    banned = {"--disable_extra_rules", "--no_feol", "--no_beol", "--no_offgrid",
              "--no_angle", "--no_recommended", "--precheck_drc", "--table"}
    assert set(DRC_SWITCHES) == {"--no_density"}
    assert not banned & set(DRC_SWITCHES)
    assert "--ignore_top_ports_mismatch" not in LVS_SWITCHES
    assert "--run_mode=deep" in LVS_SWITCHES


def test_drc_clean_case(cases, tmp_path):
    res = run_drc(cases["clean"], run_dir=tmp_path, topcell="nmos_tap")
    assert res.problems == []
    assert res.clean, res.summary()


def test_drc_planted_spacing_is_reported(cases, tmp_path):
    res = run_drc(cases["m1space"], run_dir=tmp_path, topcell="nmos_tap")
    assert res.problems == [], res.summary()
    assert not res.clean
    assert res.violations["M1.b"] >= 1, res.summary()
    # only the planted fault: everything else in the copy is the clean layout
    assert set(res.violations) == {"M1.b"}, res.summary()


def test_drc_broken_run_is_not_clean(tmp_path):
    bad = tmp_path / "not_a.gds"
    bad.write_bytes(b"this is no GDS stream")
    res = run_drc(bad, run_dir=tmp_path / "run")
    assert not res.clean
    assert res.problems, "a run on a corrupt file must be reported as broken"


def test_lvs_match(cases, tmp_path):
    res = run_lvs(cases["clean"], cases["cdl"], topcell="nmos_tap", run_dir=tmp_path)
    assert res.problems == [], res.summary()
    assert res.clean, res.summary()


def test_lvs_swapped_net_does_not_match(cases, tmp_path):
    res = run_lvs(cases["clean"], cases["cdl_swapped"], topcell="nmos_tap", run_dir=tmp_path)
    assert res.problems == [], res.summary()
    assert not res.matched
    assert not res.clean


def test_lvs_missing_reference_is_a_failure(cases, tmp_path):
    res = run_lvs(cases["clean"], tmp_path / "none.cdl", topcell="nmos_tap",
                  run_dir=tmp_path)
    assert not res.clean and res.problems

