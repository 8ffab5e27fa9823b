"""Sizing method and DC operating point.

Runs ngspice with the IHP SG13G2 kit models; the whole file takes a few
seconds to a minute on 2 cores.
"""

from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from fascil.sim import decks
from fascil.sim.ngspice import CORNERS, run
from fascil.sizing import SizingError, size_cml
from fascil.sizing import nmos_table
from fascil.sizing.oppoint import VARIANTS, simulate, violations
from fascil.sizing.resistor import geometry, resistance
from fascil.sizing.rules import (MAX_FINGER_W, MOS_MIN_L, MOS_MIN_W, RES_MIN_L,
                                 RES_MIN_W)

DEFAULT = dict(i_tail=1.0e-3, v_sw=0.30, gain=1.5, res_type="rppd")


@pytest.fixture(scope="module")
def default_sizes():
    return size_cml(**DEFAULT)


@pytest.fixture(scope="module")
def default_ops(default_sizes):
    return simulate(default_sizes, tag="pytest_default")


# ---------------------------------------------------------------- kit data
@pytest.mark.parametrize("kind", ["rppd", "rsil"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_resistor_model_matches_kit_subckt(kind, corner):
    c = CORNERS[corner]
    geoms = [(0.5, 0.5), (0.7, 0.55), (1.0, 2.0), (2.0, 10.0), (0.5, 7.95)]
    deck, vec = decks.resistor_deck(c, kind, geoms)
    res = run(deck, f"pytest/res_{kind}_{corner}")
    for (w, l), v in zip(geoms, vec):
        r_sim = -0.01 / res[v][0]
        r_py = resistance(kind, w, l, 1, c.res, c.temp)
        assert r_py == pytest.approx(r_sim, rel=0.01), (kind, corner, w, l)


def test_table_is_what_the_kit_gives():
    """Spot-check the committed CSV against a fresh simulation."""
    tab = nmos_table.load()
    c = CORNERS["tt"]
    deck, vec = decks.nmos_char_deck(c, 0.13, 0.40, 0.0, nmos_table.CHAR_W,
                                     nmos_table.CHAR_NG, vgs_max=c.vdd)
    res = run(deck, "pytest/char_tt")
    j = res[vec[0]] / nmos_table.CHAR_W * 1e6
    gm_id = res[vec[1]] / res[vec[0]]
    for jj in (1.0, 10.0, 50.0, 150.0):
        q = tab.at("tt", 0.13, jj, vsb=0.0)
        assert q["vgs"] == pytest.approx(np.interp(np.log(jj), np.log(j), res["v-sweep"]), abs=2e-3)
        assert q["gm_id"] == pytest.approx(np.interp(np.log(jj), np.log(j), gm_id), rel=0.01)


# ---------------------------------------------------------------- sizing
def test_sizes_respect_rules(default_sizes):
    sz = default_sizes
    for m in (sz.m_switch, sz.m_latch, sz.m_clk, sz.m_tail, sz.m_ref):
        assert m.l >= MOS_MIN_L
        assert MOS_MIN_W <= m.wf <= MAX_FINGER_W
    for r in (sz.load, sz.r_ref) if sz.r_ref else (sz.load,):
        assert r.w >= RES_MIN_W and r.l >= RES_MIN_L
    assert sz.load.r == pytest.approx(DEFAULT["v_sw"] / DEFAULT["i_tail"], rel=0.01)
    # sized at the supply the tt benches simulate
    assert sz.vdd == CORNERS["tt"].vdd
    with pytest.raises(dataclasses.FrozenInstanceError):
        sz.vbias = 0.0


def test_method_gain_relation(default_sizes):
    """The chosen density meets gm/W = A (2J/V_sw + gds/W) at its crossing."""
    sz = default_sizes
    tab = nmos_table.load()
    from fascil.sizing.method import SWITCH_L, vsb_solve
    _, q = vsb_solve(tab, "tt", SWITCH_L, sz.j_switch, sz.vcm_data)
    rhs = sz.gain * (2 * sz.j_switch / sz.v_sw + q["gds_w"])
    # finger rounding only lowers J, so the gain can only be met with margin
    assert q["gm_w"] >= rhs * 0.999
    assert q["gm_w"] <= rhs * 1.05


@pytest.mark.parametrize("var", VARIANTS, ids=lambda v: f"{v['i_tail'] * 1e3:g}mA_{v['res_type']}")
def test_round_trip_swing_and_gain_tt(var):
    sz = size_cml(**var)
    tag = f"pytest_rt_{sz.i_tail * 1e3:g}mA_{sz.res_type}"
    out = simulate(sz, corners=("tt",), tag=tag)
    assert out["ops"], "no operating points"
    for o in out["ops"]:
        assert o.swing == pytest.approx(var["v_sw"], rel=0.10), (o.cell, o.state, o.swing)
    assert out["gain"]["tt"] == pytest.approx(var["gain"], rel=0.10)


def test_swing_above_supply_limit():
    with pytest.raises(SizingError, match="above what the supply allows"):
        size_cml(1e-3, 0.6, 1.5, "rppd")
    with pytest.raises(SizingError, match="above the supply"):
        size_cml(1e-3, 1.2, 1.5, "rppd")


def test_rsil_swing_limit_from_temperature_coefficient():
    # rsil's +3100 ppm/K at 125 C plus res_wcs push the ss swing ~1.5x up
    with pytest.raises(SizingError, match="above what the supply allows"):
        size_cml(1e-3, 0.30, 1.5, "rsil")


def test_density_beyond_characterised_range():
    with pytest.raises(SizingError, match="beyond the characterised"):
        size_cml(1e-3, 0.3, 4.0, "rppd")      # needs gm/ID above the table
    with pytest.raises(SizingError, match="beyond the characterised"):
        size_cml(1e-3, 0.3, 0.2, "rppd")      # crossing above the top density
    tab = nmos_table.load()
    hi = tab.j_range("tt", 0.13)[1]
    with pytest.raises(SizingError, match="outside the characterised model range"):
        tab.at("tt", 0.13, 1.5 * hi)


def test_resistor_shorter_than_rule():
    with pytest.raises(SizingError, match=r"minimum length 0.5 um"):
        size_cml(2e-3, 0.3, 1.5, "rppd", res_w=0.5)   # 150 ohm at w = 0.5 um
    with pytest.raises(SizingError, match=r"minimum length 0.5 um"):
        geometry("rsil", 10.0, w=1.0)
    with pytest.raises(SizingError, match=r"minimum width 0.5 um"):
        geometry("rppd", 300.0, w=0.4)


def test_bad_resistor_type():
    with pytest.raises(SizingError, match="rppd' or 'rsil"):
        size_cml(1e-3, 0.3, 1.5, "rhigh")


# ---------------------------------------------------------------- op point
def test_op_point_all_saturated(default_ops):
    ops = default_ops["ops"]
    assert {(o.cell, o.corner.name) for o in ops} == {
        (c, k) for c in ("buffer", "latch") for k in ("tt", "ss", "ff")}
    assert len(ops) == 12
    assert violations(ops) == []
    for o in ops:
        assert any(d.must_sat for d in o.devs if "tail" in d.role)
        # the latch must hold Q=1 in hold with D=0 (full swing, not metastable)
        assert o.swing > 0.5 * DEFAULT["v_sw"], (o.cell, o.state, o.corner.name)
        if o.cell == "latch":
            assert o.nodes["q"] > o.nodes["qb"]


def test_op_check_flags_a_triode_device(default_sizes):
    """Negative control: loads 2.5x too long push the conducting switch into
    the linear region; the check must report it."""
    sz = default_sizes
    big = dataclasses.replace(sz.load, l=sz.load.l * 2.5,
                              r=resistance(sz.load.kind, sz.load.w, sz.load.l * 2.5))
    bad = dataclasses.replace(sz, load=big)
    out = simulate(bad, corners=("ss",), tag="pytest_bad", gain=False)
    v = violations(out["ops"])
    assert v, "oversized loads were not flagged"
    assert any("pair" in s for s in v)


# ---------------------------------------------------------------- clocked tails as drawn
def test_clocked_tail_count_is_the_simulated_minimum():
    """The catalogue's 1 mA rppd latch: with the tail count from data/latch_tail_fit.csv
    (fascil.sizing.tailfit, what the cells and their CDL use), clocked as from a CML
    driver, it swings at least as much as the sized latch in track and hold at tt and
    ss; one finger less does not.  The old rule (the sizing's width in whole fingers)
    falls short by tens of mV."""
    from fascil.sizing import catalogue, tailfit

    sz, sw = tailfit.latch_sizing(1e-3, "rppd")
    n = catalogue.plan(1e-3, "rppd", "latch").m_clk.ng
    old = round(sz.m_tail.w / sw.wf)
    variants = [("ref", sz)] + [(f"n{k}", tailfit.drawn(sz, sw, k)) for k in (n, n - 1, old)]
    ops = tailfit.latch_ops(variants, where="pytest",
                            delivered=tuple(v for v, _s in variants if v != "ref"))
    assert tailfit.margin(ops, f"n{n}") >= 0
    assert tailfit.margin(ops, f"n{n - 1}") < 0
    assert tailfit.margin(ops, f"n{old}") < -0.03
    # the conducting clocked tail carries I_tail within +-10 % at tt and ss
    for cn in tailfit.FIT_CORNERS:
        for o in ops[(f"n{n}", cn)]:
            i = max(d.ids for d in o.devs if "clocked tail" in d.role)
            assert i == pytest.approx(1e-3, rel=0.10), (cn, o.state, i)


def test_clocked_tail_fit_refuses_what_it_does_not_cover():
    from fascil.sizing import tailfit
    with pytest.raises(SizingError, match="outside the clocked-tail fit"):
        tailfit.tail_fingers(3e-3, "rppd", 130.0, 0.95)
    with pytest.raises(SizingError, match="no clocked-tail fit"):
        tailfit.tail_fingers(1e-3, "rhigh", 45.0, 0.95)
