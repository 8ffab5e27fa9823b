"""The library's clock driver for any divider netlist (fascil/sim/divclock.py): the
driver rule shared with the design points (fascil.sizing.points.clock_drive), the
bench deck, the searches on a stand-in point, and the schematic cml_div2_1000u at tt
(a few seconds a transient)."""
from __future__ import annotations

from dataclasses import replace

import pytest

from fascil.sim import divclock as DC
from fascil.sim import speed as S
from fascil.sizing import SizingError, catalogue
from fascil.sizing import points as P
from fascil.tools import require

CELL = "cml_div2_1000u"
#: frequencies of the schematic cml_div2_1000u at tt with the chosen point's driver:
#: fmax measured 4.93 GHz (first failure 5.00 GHz, swing below 150 mV); at 2 GHz it
#: divides with 276 mV reached, at 10 GHz the output does not toggle (0 transitions)
F_PASS, F_FAIL = 2e9, 10e9

#: the clock drivers every design point's plan held when the speed study
#: (reports/speed_study.md) was run, at 1 mA: kind, clock buffer (tail mA, V_sw, pair W,
#: tail W, load ohm), coupling C (fF), bias R (ohm), replica m_cm W, i_cm (A), cascode W,
#: replica resistor (ohm), follower and sink W (um)
DRIVERS = {
    "today": ("ac", 2.0, 0.42, 50.0, 90.65, 208.82, 800.0, 9999.53, 11.4, 0.00025, 8.88,
              None, None, None),
    "stacked_sf": ("follower", 2.0, 0.4, 20.0, 66.69, 201.03, None, None, None, None, None,
                   None, 16.73, 16.73),
    "stacked": ("ac_stacked", 2.0, 0.42, 50.0, 66.69, 208.82, 800.0, 9999.53, 12.5, 0.00025,
                None, 1048.98, None, None),
    "dense": ("ac", 2.0, 0.42, 50.0, 66.69, 208.82, 800.0, 9999.53, 3.14, 0.00025, 2.28,
              None, None, None),
    "mid": ("ac", 2.0, 0.42, 50.0, 66.69, 208.82, 800.0, 9999.53, 3.14, 0.00025, 3.14,
            None, None, None),
    "fit": ("ac", 2.0, 0.42, 50.0, 66.69, 208.82, 800.0, 9999.53, 8.4, 0.00025, 5.7,
            None, None, None),
}


def _figures(d) -> tuple:
    b = d.buffer
    r2 = lambda x: None if x is None else round(x.r, 2)  # noqa: E731
    w = lambda m: None if m is None else m.w  # noqa: E731
    return (d.kind, round(b.i_tail * 1e3, 3), b.v_sw, b.m_switch.w, b.m_tail.w,
            round(b.load.r, 2), d.c_couple, r2(d.r_bias), w(d.m_cm), d.i_cm, w(d.m_casc),
            r2(d.r_replica), w(d.m_follow), w(d.m_sink))


# --------------------------------------------------------------------------- the rule
@pytest.mark.parametrize("dp", P.POINTS, ids=lambda d: d.name)
def test_clock_drive_is_the_rule_of_plans(dp):
    """clock_drive of a point's own latch is the driver plans() gives it, for every
    point, tail current and load type; the 1 mA drivers are those the speed study was
    run with."""
    for res in ("rppd", "rsil"):
        d = replace(dp, res_type=res)
        for i_tail in (0.5e-3, 1e-3, 2e-3):
            pp = P.plans(d, i_tail)
            got = P.clock_drive(pp.latch, d)
            assert got == pp.clock
            assert repr(got) == repr(pp.clock)
    assert _figures(P.plans(dp).clock) == DRIVERS[dp.name]


def test_clock_drive_of_a_catalogue_latch():
    """The chosen point's driver for a drawn latch: its replica copies the latch's own
    clocked tails and pair (1/4), the buffer carries 2 I_tail, loads and resistors of
    the latch's type; a buffer plan has no clocked devices to drive."""
    for i_tail, res in ((1e-3, "rppd"), (0.75e-3, "rsil")):
        la = catalogue.plan(i_tail, res, "latch")
        d = P.clock_drive(la)
        assert d == P.clock_drive(la, P.CHOSEN)
        assert d.kind == "ac" and d.i_cm == pytest.approx(i_tail / 4)
        assert d.m_cm.w == pytest.approx(la.m_clk.w / 4, abs=0.01 * d.m_cm.ng)
        assert d.m_casc.w == pytest.approx(la.m_switch.w / 4, abs=0.01 * d.m_casc.ng)
        assert d.buffer.i_tail == pytest.approx(2 * i_tail)
        assert d.buffer.v_sw == P.point(P.CHOSEN).clock_v_sw
        assert d.buffer.load.kind == d.r_bias.kind == res
    with pytest.raises(SizingError, match="no clocked devices"):
        P.clock_drive(catalogue.plan(1e-3, "rppd", "buf"))


# --------------------------------------------------------------------------- the deck
def _netlist(tmp_path, ports=("CKN", "CK", "QN", "Q", "VDD", "VSS", "VB")):
    """A stand-in divider netlist with the ports in the order an extraction writes
    them (the deck is only written, never simulated)."""
    p = tmp_path / "div.spice"
    p.write_text(f".SUBCKT {CELL} {' '.join(ports)}\nR1 Q QN 1k\n.ENDS {CELL}\n")
    return p


def test_deck(tmp_path):
    net = _netlist(tmp_path)
    plan = catalogue.plan(1e-3, "rppd", "latch")
    deck = DC.deck(net, CELL, plan, "ss", 4e9, t_stop=20e-9)
    lines = deck.splitlines()
    dut = [ln for ln in lines if ln.startswith("XDUT ")]
    assert dut == [f"XDUT ckn ck qn q vdut 0 nbias {CELL}"]
    assert f".include {net.resolve()}" in lines
    assert "set num_threads=1" in lines
    assert ".lib cornerCAP.lib cap_bcs" in lines and ".lib cornerMOSlv.lib mos_ss" in lines
    names = {ln.split()[0] for ln in lines if ln[:1] in "XIBV"}
    # the clock network: coupling caps, bias resistors, the replica with its current
    assert {"XCK1", "XCK2", "XCKCM", "XMKC", "XMKR1", "XMKR2", "IKCM"} <= names
    assert any(ln.startswith("XRKG1") for ln in lines)
    assert next(ln for ln in lines if ln.startswith("XCK1 ")).split()[1:3] == ["k_o", "ck"]
    # the clock buffer on its own reference, fed by the data buffer fed by the sine
    assert {"XMKB1", "XMKB2", "XMKB3", "IREFK", "XMD1", "XMD2", "XMD3", "IREFD",
            "Bci", "Bcin", "XML1", "XML2", "XML3", "IREF", "VDUT", "VAUX"} <= names
    assert next(ln for ln in lines if ln.startswith("XMKB3 ")).split()[2] == "nbias_k"
    assert next(ln for ln in lines if ln.startswith("XMKB1 ")).split()[2] == "di"
    assert next(ln for ln in lines if ln.startswith("XML1 ")).split()[2] == "q"
    # ck_bias "dut": the clock buffer's tail on the DUT's reference
    dut_bias = DC.deck(net, CELL, plan, "tt", 4e9, t_stop=20e-9, ck_bias="dut").splitlines()
    assert next(ln for ln in dut_bias if ln.startswith("XMKB3 ")).split()[2] == "nbias"
    assert not any(ln.startswith("IREFK") for ln in dut_bias)
    # the sensitivity bench: a sine straight into the coupling network
    sine = DC.deck(net, CELL, plan, "tt", 4e9, t_stop=20e-9, source="sine", amp=0.5)
    sn_names = {ln.split()[0] for ln in sine.splitlines() if ln[:1] in "XB"}
    assert {"Bcs", "Bcsn", "XCK1", "XMKR1"} <= sn_names
    assert not sn_names & {"XMKB1", "XMD1"}
    assert "0.25*sin" in sine


def test_deck_refuses(tmp_path):
    plan = catalogue.plan(1e-3, "rppd", "latch")
    net = _netlist(tmp_path, ("CK", "CKN", "Q", "QN", "VDD", "VSS", "VB", "SUB"))
    with pytest.raises(DC.DivClockError, match="SUB"):
        DC.deck(net, CELL, plan, "tt", 4e9, t_stop=1e-9)
    net = _netlist(tmp_path)
    with pytest.raises(ValueError, match="source"):
        DC.deck(net, CELL, plan, "tt", 4e9, t_stop=1e-9, source="square")
    with pytest.raises(ValueError, match="amplitude"):
        DC.deck(net, CELL, plan, "tt", 4e9, t_stop=1e-9, source="sine")


# --------------------------------------------------------------------------- the searches
def _stand_in(monkeypatch, f_lim, a_lim):
    """point() replaced: the driver divides up to f_lim; a sine of amplitude a at f
    divides when a >= a_lim(f)."""
    calls = []

    def point(netlist, cell, plan, corner, f, *, source="driver", amp=None, **kw):
        calls.append((f, source, amp))
        ok = f <= f_lim if source == "driver" else amp >= a_lim(f)
        return dict(f=f, ok=ok, why="stand-in", i_ma=1.7, ck_pp=0.5 * (amp or 0))
    monkeypatch.setattr(DC, "point", point)
    return calls


def test_searches_on_a_stand_in(monkeypatch):
    plan = catalogue.plan(1e-3, "rppd", "latch")
    calls = _stand_in(monkeypatch, 6.1e9, lambda f: 0.1 + f / 20e9)
    fm = DC.fmax("net", CELL, plan, "tt", log=lambda s: None)
    assert fm["fmax"] <= 6.1e9 < fm["first_fail"]
    assert fm["first_fail"] / fm["fmax"] - 1 <= S.F_REL
    assert all(s == "driver" for _, s, _ in calls)
    one = DC.sensitivity("net", CELL, plan, "tt", fm["fmax"], jobs=1)
    two = DC.sensitivity("net", CELL, plan, "tt", fm["fmax"], jobs=2)
    assert one == two
    assert [r["f"] for r in one] == [f for f in S.GRID if f <= fm["fmax"]]
    for r in one:
        need = 0.1 + r["f"] / 20e9
        assert need <= r["a_min"] <= need + S.A_RES


# --------------------------------------------------------------------------- simulated
@pytest.fixture(scope="module")
def schematic():
    require("ngspice")
    from fascil.sim.functional import schematic_netlist
    return schematic_netlist(CELL), catalogue.plan(1e-3, "rppd", "latch")


@pytest.mark.xdist_group("divclock")
def test_schematic_divides_below_fmax_not_above(schematic):
    net, plan = schematic
    ok = DC.point(net, CELL, plan, "tt", F_PASS)
    assert ok["ok"], ok["why"]
    assert ok["s_min"] == pytest.approx(S.SWING_FRAC * plan.v_sw)
    assert ok["swing_reached"] >= ok["s_min"]
    assert 0 < ok["i_ma"] < 2 * plan.i_tail * 1e3 * 1.2
    bad = DC.point(net, CELL, plan, "tt", F_FAIL)
    assert not bad["ok"]


@pytest.mark.xdist_group("divclock")
def test_required_swing_at_its_limit(schematic):
    """The passing point judged with a required swing 1 mV above the swing it reached
    fails, 1 mV below passes (the same waveform, reused)."""
    net, plan = schematic
    reached = DC.point(net, CELL, plan, "tt", F_PASS)["swing_reached"]
    above = DC.point(net, CELL, plan, "tt", F_PASS, s_min=reached + 1e-3)
    below = DC.point(net, CELL, plan, "tt", F_PASS, s_min=reached - 1e-3)
    assert not above["ok"] and "swing below" in above["why"], above["why"]
    assert below["ok"], below["why"]
