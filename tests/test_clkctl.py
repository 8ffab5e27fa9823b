"""Clock-control cells: the hand CDL carries the sizing's devices, the PCells
refuse what they cannot draw, the replica bias holds the buffers' swing across corners,
and the extracted chain divider -> phase shifter -> EXOR gives the four phases.

Needs build/gds (make cells); extraction goes to build/pex/, benches to build/sim/.
"""
import math
import re

import numpy as np
import pytest

from conftest import BUILD
from fascil.catalog import CELLS, by_name
from fascil.cells import clkctl, cml, replica_bias as rb
from fascil.sim import clkctl as cc
from fascil.sim import replica
from fascil.tools import require


def _cdl(path):
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^(M\w+)\s+(.*?)\s+(sg13_lv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)",
                     line)
        if m:
            out[m.group(1)] = (m.group(3), float(m.group(4)), float(m.group(5)),
                               int(m.group(6)))
    return out


def _nmos(size):
    return ("sg13_lv_nmos", size.w, size.l, size.ng)


TWO_PAIR = [e for e in CELLS if e.pcell in clkctl.KINDS]


def test_catalogue_has_the_clock_control_cells():
    assert {e.pcell for e in TWO_PAIR} == set(clkctl.KINDS)
    assert by_name("cml_div2_iq_1000u").cdl and by_name("cml_replica_bias_500u").cdl


@pytest.mark.parametrize("entry", TWO_PAIR, ids=lambda e: e.name)
def test_two_pair_cdl_follows_the_sizing(entry):
    """Pairs and tails as the latch row's (clocked-tail finger count), switches as
    clkctl draws them (two pass fingers, one pull-down finger)."""
    dev = cml.Devices.of(cml.stage_plan(entry.params["i_tail_ua"] * 1e-6, "rppd", "latch"))
    got = _cdl(entry.cdl_path)
    sw = ("sg13_lv_nmos", clkctl.SWITCH_W * clkctl.PASS_FINGERS, clkctl.SWITCH_L,
          clkctl.PASS_FINGERS)
    pd = ("sg13_lv_nmos", clkctl.SWITCH_W, clkctl.SWITCH_L, 1)
    want = {**{f"M{i}": _nmos(dev.switch) for i in range(1, 5)},
            "M5": _nmos(dev.tail), "M6": _nmos(dev.tail),
            "MWA": sw, "MWC": sw, "MWB": pd, "MWD": pd}
    assert got == want


def test_div2_iq_cdl_is_the_divider():
    """cml_div2_iq_1000u is cml_div2_1000u with the master's outputs as pins: the same
    devices, the ports two more."""
    a, b = by_name("cml_div2_iq_1000u").cdl_path, by_name("cml_div2_1000u").cdl_path
    assert _cdl(a) == _cdl(b) and len(_cdl(a)) == 12
    ports = re.search(r"^\.SUBCKT \S+ (.*)$", a.read_text(), re.M).group(1).split()
    assert ports == ["VDD", "VSS", "VB", "CK", "CKN", "Q", "QN", "QM", "QMN"]


def test_replica_cdl_is_a_copy_of_the_buffer():
    """The replica's tail and switches are the buffer's fingers divided by k, its loads
    k of the buffer's load strips each; the other devices as the module draws them."""
    e = by_name("cml_replica_bias_500u")
    k, buf = rb.replica_ratio(e.params["i_tail_ua"])
    got = _cdl(e.cdl_path)
    wf = buf.switch.wf
    n = ("sg13_lv_nmos",)
    assert got["MRT"] == n + (round(wf * buf.tail.ng / k, 6), buf.tail.l, buf.tail.ng // k)
    assert got["MSN"] == got["MSF"] == n + (round(wf * buf.switch.ng / k, 6), buf.switch.l,
                                              buf.switch.ng // k)
    assert got["MD"] == n + (rb.N2_WF * rb.N2["MD"], 0.13, rb.N2["MD"])
    assert got["MA"] == got["MB"] == n + (rb.N2_WF * rb.N2["PAIR"], rb.PAIR_L, rb.N2["PAIR"])
    assert got["MP"] == ("sg13_lv_pmos", rb.P_WF * rb.P["MP"], rb.P_L, rb.P["MP"])
    assert got["MPC"] == ("sg13_lv_pmos", rb.P_WF * rb.P["PC"], rb.PC_L, rb.P["PC"])
    res = re.findall(r"^R\w+ .* rppd w=([\d.]+)u l=([\d.]+)u", e.cdl_path.read_text(), re.M)
    assert res == [(f"{buf.res_w:g}", f"{buf.res_l:g}")] * (2 * k)


@pytest.mark.parametrize("fn", [clkctl.cml_sel, clkctl.cml_phase, clkctl.cml_xor,
                                clkctl.cml_div2_iq, rb.cml_replica_bias])
@pytest.mark.parametrize("i, match", [(199, "below 200 uA"), (2001, "above 2000 uA"),
                                      (500.5, "must be an integer")])
def test_pcells_refuse_tails_out_of_range(fn, i, match):
    with pytest.raises(ValueError, match=match):
        fn(i)


def test_replica_refuses_a_buffer_it_cannot_copy():
    """The 1 mA buffer's tail (19 fingers) and pair (15) share no ratio: no exact copy."""
    with pytest.raises(ValueError, match="no common ratio"):
        rb.cml_replica_bias(1000)
    with pytest.raises(ValueError, match="kind='cml_mux'"):
        clkctl.two_pair_cell("cml_mux")


def test_ring_gaps_merge():
    """Strap gaps closer than a ring piece of minimum area become one gap."""
    assert rb.merge_gaps([(1.0, 1.3), (1.5, 1.8), (10.0, 10.3)]) == [(1.0, 1.8), (10.0, 10.3)]


# --- the phase measurement on synthetic waveforms ------------------------------------------
def _synthetic(f_in, shifts_deg, vsw=0.3, div_deg=(0.0, 0.0, 0.0, 0.0)):
    """Clock, the divider's in-phase output QM (shifted by ``div_deg`` in each setting
    window against the input) and an ideal output shifted by ``shifts_deg`` against
    the input."""
    t_in, t_out = 1 / f_in, 2 / f_in
    tl = cc.timeline(f_in)
    t = np.arange(0, tl[-1][2], 1e-12)
    ck = np.sin(2 * np.pi * t / t_in - np.pi / 2)          # rising zero crossings at k T_in
    out, qm = np.zeros_like(t), np.zeros_like(t)
    for (t_sw, _w0, w1), sh, dv in zip(tl, shifts_deg, div_deg):
        m = (t >= t_sw) & (t <= w1)
        out[m] = vsw * np.sign(np.sin(2 * np.pi * (t[m] / t_out - sh / 360.0) + 1e-9))
        qm[m] = vsw * np.sign(np.sin(2 * np.pi * (t[m] / t_out - dv / 360.0) + 1e-9))
    return {"time": t, "v(outp)": out / 2, "v(outn)": -out / 2, "v(qm)": qm / 2,
            "v(qmn)": -qm / 2, "v(dut_ck)": ck / 2, "v(dut_ckn)": -ck / 2,
            "i(vdut)": -np.ones_like(t) * 1e-3}


def test_measure_recovers_the_phases():
    d = _synthetic(4e9, [30.0, 125.0, 212.0, 297.0])
    s, _i = cc.measure(d, 4e9, 0.3)
    assert [x.error for x in s] == pytest.approx([0.0, 5.0, 2.0, -3.0], abs=0.5)
    assert [x.div for x in s] == pytest.approx([0.0] * 4, abs=0.5)
    assert all(x.passed for x in s)
    # a phase shifter with its inputs swapped: 90 and 270 come out 180 degrees off
    d = _synthetic(4e9, [30.0, 300.0, 210.0, 120.0])
    s, _i = cc.measure(d, 4e9, 0.3)
    assert [x.passed for x in s] == [True, False, True, False]


def test_measure_separates_a_divider_state_change():
    """The divider changes state before setting 3 (its output and the rotator's move by
    180 degrees against the input): the phases against QM stay right, div says 180."""
    d = _synthetic(4e9, [30.0, 120.0, 30.0, 120.0], div_deg=(0.0, 0.0, 180.0, 180.0))
    s, _i = cc.measure(d, 4e9, 0.3)
    assert [x.error for x in s] == pytest.approx([0.0] * 4, abs=0.5)
    assert [x.div for x in s] == pytest.approx([0.0, 0.0, 180.0, 180.0], abs=0.5)
    assert all(x.passed for x in s)


# --- simulations ---------------------------------------------------------------------------
def test_replica_bias_holds_the_swing():
    """Extracted replica bias on the 0.5 mA buffer: at tt/ss/ff the swing stays within
    5 % of V_sw and spreads less than with a fixed VB (reports/replica_bias.md)."""
    require("ngspice")
    from fascil.verify.pex import catalogue_netlist
    buf = "cml_buf_500u"
    nets = {replica.CELL: catalogue_netlist(replica.CELL, "CC", build=BUILD),
            buf: replica.netlist_for(buf, "schematic")}
    _s, vb_tt = replica.swing("mirror", "tt", nets)
    sw = {m: [replica.swing(m, c, nets, vb_tt)[0] for c in replica.CORNERS]
          for m in ("fixed", "replica")}
    assert all(abs(s - 0.30) < 0.05 * 0.30 for s in sw["replica"]), sw
    assert np.ptp(sw["replica"]) < np.ptp(sw["fixed"]) / 3, sw


def test_clock_control_chain_gives_four_phases():
    """Reduced `make clock-control`: extracted chain, tt, 2 GHz input, 1 ns of settling
    after each switch and 3 output periods measured, 5 ps step: every setting's output
    present with its nominal phase within PHASE_TOL."""
    require("ngspice")
    r = cc.run("tt", 2e9, "extracted", n_meas=3, t_switch=1e-9, tstep=5e-12, tag="_ci")
    assert not r.error, r.error
    assert len(r.settings) == 4
    for s in r.settings:
        assert s.passed, (s, r)
    assert max(abs(s.error) for s in r.settings) < cc.PHASE_TOL
    assert not math.isnan(r.i_ma) and r.i_ma > 1.0
