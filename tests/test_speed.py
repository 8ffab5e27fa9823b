"""The speed-sizing study (fascil/sizing/points.py, fascil/sim/speed.py): the plans a
design point gives, the netlists written from them, the saturation gate, and the chosen
point's committed figures re-simulated (reports/speed_study.md)."""
from __future__ import annotations

import math
from dataclasses import replace

import pytest

from fascil import spec
from fascil.sim import speed as S
from fascil.sim import stage_net as sn
from fascil.sizing import SizingError
from fascil.sizing import points as P
from fascil.sizing.resistor import resistance
from fascil.tools import require

CHOSEN = P.point(P.CHOSEN)


def report_row(point: str, corner: str) -> dict:
    secs = spec.sections(S.REPORT.read_text())
    rows = [r for t in spec.md_tables(secs["Figures per point and corner"]) for r in t
            if r.get("point") == point and r.get("corner") == corner]
    assert len(rows) == 1, f"{point} {corner}: {len(rows)} rows in {S.REPORT}"
    return rows[0]


# --------------------------------------------------------------------------- plans
@pytest.mark.parametrize("dp", P.POINTS, ids=lambda d: d.name)
def test_plan_follows_the_point(dp):
    """Each device of the plan is the point's density at the tail current (W = I/J,
    rounded up to whole fingers on the 10 nm grid), the load is V_sw / I_tail."""
    for i_tail in (0.5e-3, 1e-3, 2e-3):
        pp = P.plans(dp, i_tail)
        la = pp.latch
        for m, i, j in ((la.m_switch, i_tail / 2, dp.j_pair), (la.m_clk, i_tail, dp.j_clk),
                        (pp.buffer.m_tail, i_tail, dp.j_tail)):
            w = i / (j * 1e-6)
            assert w - 1e-9 <= m.w <= w + m.ng * 0.01 + 1e-9, (m, w)
        assert la.m_latch.w == pytest.approx(la.m_switch.w * dp.latch_ratio, abs=0.01 * la.m_latch.ng)
        r = resistance(la.load.kind, la.load.w, la.load.l, la.load.segments)
        assert r == pytest.approx(dp.v_sw / i_tail, rel=0.01)
        assert la.branch.i_ma == pytest.approx(i_tail * 1e3)
        if pp.clock.kind == "ac":
            n = dp.replica_n
            assert pp.clock.i_cm == pytest.approx(i_tail / n)
            assert pp.clock.m_cm.w == pytest.approx(la.m_clk.w / n, abs=0.01 * pp.clock.m_cm.ng)
            assert pp.clock.m_casc.w == pytest.approx(la.m_switch.w / n, abs=0.01 * pp.clock.m_casc.ng)


@pytest.mark.parametrize("field,value,words", [
    ("j_pair", 400.0, "outside the characterised range"),
    ("j_clk", 0.01, "outside the characterised range"),
    ("v_sw", 1.08, "between 0 and VDD_ss"),
    ("res_type", "rhigh", "rppd or rsil"),
    ("clock", "optical", "ac, ac_stacked or follower"),
])
def test_bad_point_refused(field, value, words):
    with pytest.raises(SizingError, match=words):
        P.plans(replace(CHOSEN, **{field: value}))


def test_unknown_point():
    with pytest.raises(SizingError, match="no design point 'nokit'"):
        P.point("nokit")


def test_spec_rows_read_the_chosen_point():
    """The spec's speed figures and the saturation figure read the rows of
    points.CHOSEN, not of another point."""
    import tomllib
    rows = tomllib.loads(spec.SPEC.read_text())["figure"]
    speed = [f for f in rows if f["id"].startswith("speed.")]
    assert {f["id"] for f in speed} >= {"speed.div_fmax_tt", "speed.div_fmax_ss",
                                         "speed.div_grid", "speed.div_current",
                                         "speed.buf_delay"}
    assert all(f["source"]["match"]["point"] == P.CHOSEN for f in speed)
    sat = next(f for f in rows if f["id"] == "op.saturation")
    assert f"'{P.CHOSEN}'" in sat["source"]["section"]


# --------------------------------------------------------------------------- netlists
def test_latch_topologies():
    """clocked_tail: the sampling pair's tail has its gate on CK and its source on VSS;
    stacked: the clock devices stand on a tail whose gate is V_bias."""
    ct = P.plans(CHOSEN).latch
    lines = sn.latch(ct, "L", "d", "dn", "q", "qn", "ck", "ckn")
    m5 = next(x for x in lines if x.startswith("XML5 "))
    assert m5.split()[1:5] == ["l_a1", "ck", "0", "0"]
    assert not any(x.startswith("XML7 ") for x in lines)
    st = P.plans("stacked").latch
    lines = sn.latch(st, "L", "d", "dn", "q", "qn", "ck", "ckn")
    assert next(x for x in lines if x.startswith("XML5 ")).split()[1:4] == ["l_a1", "ck", "l_b"]
    assert next(x for x in lines if x.startswith("XML7 ")).split()[1:4] == ["l_b", "nbias", "0"]
    with pytest.raises(ValueError, match="not a latch"):
        sn.latch(P.plans(CHOSEN).buffer, "L", "d", "dn", "q", "qn", "ck", "ckn")


def test_wiring_budget_on_every_node():
    pp = P.plans(CHOSEN)
    lines = sn.latch(pp.latch, "L", "d", "dn", "q", "qn", "ck", "ckn")
    caps = {x.split()[1]: x.split()[3] for x in lines if x.startswith("C")}
    assert caps == {"q": f"{pp.latch.wiring.c_out:g}f", "qn": f"{pp.latch.wiring.c_out:g}f"}
    lines = sn.clock_driver(pp.clock, "i", "in", "ck", "ckn", c_clock=20.0)
    assert {x.split()[1] for x in lines if x.startswith("C")} >= {"ck", "ckn"}


def test_cmim_size():
    """A coupling capacitor of C fF is a square kit MIM of C / 1.5 fF/um^2."""
    line = sn.cmim("XC1", "a", "b", 600.0)
    side = float(line.split("w=")[1].split("u")[0])
    assert side ** 2 * sn.CMIM_FF_UM2 == pytest.approx(600.0, rel=1e-3)


# --------------------------------------------------------------------------- the gate
def _ops(margins: dict) -> dict:
    return {label: {"devices": {"XML5": {"must_sat": True, "margin": m},
                                "XML1": {"must_sat": False, "margin": -1.0}}}
            for label, m in margins.items()}


@pytest.mark.parametrize("worst,ok", [(0.050, True), (0.0499, False), (-0.2, False)])
def test_margin_gate_at_its_limit(worst, ok):
    ops = _ops({"tt latch track": 0.2, "ss latch hold": worst, "ff buffer IN=1": 0.2})
    bad = S.margin_violations(ops)
    assert (not bad) == ok
    if not ok:
        assert len(bad) == 1 and bad[0].startswith("ss latch hold: XML5")


def test_margin_gate_single_corner_each_side():
    """One corner fails (tt, then ff) while the others pass; an off device is never
    judged; the balanced bias point is not a logic state."""
    for bad_label in ("tt latch track", "ff latch hold"):
        m = {"tt latch track": 0.1, "ss latch hold": 0.1, "ff latch hold": 0.1}
        m[bad_label] = 0.049
        assert [b.split(":")[0] for b in S.margin_violations(_ops(m))] == [bad_label]
    assert S.margin_violations(_ops({"ss latch balanced": -0.5})) == []


# --------------------------------------------------------------------------- simulated
@pytest.fixture(scope="module")
def chosen():
    require("ngspice")
    return P.plans(CHOSEN)


@pytest.mark.xdist_group("speed_ss")
def test_chosen_point_saturated_at_ss(chosen):
    """The chosen point at ss: every must-saturate device of the latch (track, hold),
    buffer and clock buffer 50 mV from VDSAT; a point with 14 % denser pairs and
    denser clocked tails (J 25 / 35 uA/um) is caught by the same gate."""
    data = S.data_levels(chosen, "ss")
    clk = S.clock_levels(chosen, "ss", data)
    ops = {f"ss {c} {s}": S.op_state(chosen, "ss", c, s, clk)
           for c, s in (("latch", "track"), ("latch", "hold"), ("buffer", "IN=1"),
                        ("clockbuf", "IN=1"))}
    assert S.margin_violations(ops) == []
    worst = min(o["worst_margin"] for o in ops.values())
    row = report_row(CHOSEN.name, "ss")
    assert worst * 1e3 == pytest.approx(float(row["worst margin (mV)"]), abs=1.0)
    denser = P.plans(replace(CHOSEN, name="denser", j_pair=25.0, j_clk=35.0))
    d_clk = S.clock_levels(denser, "ss", S.data_levels(denser, "ss"))
    d_ops = {f"ss latch {s}": S.op_state(denser, "ss", "latch", s, d_clk)
             for s in ("track", "hold")}
    bad = S.margin_violations(d_ops)
    assert bad and all("< 50 mV" in b for b in bad)


@pytest.mark.parametrize("corner", S.TRAN_CORNERS)
def test_chosen_fmax_bracket(chosen, corner):
    """The committed fmax still divides and the committed first failing frequency still
    fails, with the library's clock driver; the supply current at fmax is the committed
    one (its ratio to 2 I_tail is a figure of the spec)."""
    row = report_row(CHOSEN.name, corner)
    data = S.data_levels(chosen, corner)
    f_ok, f_bad = float(row["fmax (GHz)"]) * 1e9, float(row["first fail (GHz)"]) * 1e9
    assert f_bad > f_ok and f_bad / f_ok - 1 < 2 * S.F_REL
    ok = S.divider_point(chosen, corner, f_ok, data)
    bad = S.divider_point(chosen, corner, f_bad, data)
    assert ok["ok"], ok["why"]
    assert not bad["ok"]
    assert ok["i_ma"] == pytest.approx(float(row["I at fmax (mA)"]), abs=0.01)
    assert ok["i_ma"] / (2 * chosen.latch.i_tail * 1e3) == pytest.approx(
        float(row["I / design"]), abs=0.002)


def test_chosen_buffer_delay(chosen):
    """The buffer's delay at fan-out one at tt is the committed figure."""
    data = S.data_levels(chosen, "tt")
    d = S.buffer_delay(chosen, "tt", data)
    assert d["tpd"] == pytest.approx(float(report_row(CHOSEN.name, "tt")["delay (ps)"]), abs=0.1)
    assert d["rise"] > 0 and d["fall"] > 0 and math.isfinite(d["tpd"])
