"""1:2 DEMUX of clocked-tail SCFL latches ("High-Speed MOS ICs for a Signal
Processor Input Interface ...", 3.4.2 1:2 DEMUX Test Chip, Fig. 3.18).

A master-slave flip-flop and a master-slave-slave flip-flop share the data input D/DN
and the clock CK/CKN:

* branch 1, MS (latches A1, A2): A1 transparent while CK is high, A2 while CK is low;
  A1 closes at the falling CK edge, so Q1 takes the bit at the falling edge and shows
  it from that edge on;
* branch 0, MSS (latches B1, B2, B3): B1 transparent while CK is low, B2 while CK is
  high, B3 while CK is low; B1 closes at the rising edge (the bit one half clock period
  earlier), B2 holds it from the falling edge on and the extra latch B3 passes it
  during CK low: Q0 changes at the falling edge too, aligned with Q1.

With a half-rate clock whose rising edges sample the even bits b[2k] and whose falling
edges sample the odd bits b[2k+1], after each falling edge (Q0, Q1) = (b[2k], b[2k+1]).

Layout: the five latch stages of :func:`fascil.cells.cml._latch_stage` in one template
row, A1 A2 B1 B2 B3 from the left, each with its loads to its right.  Consecutive
stages of a branch are joined as in the flip-flop (two Metal1 jumpers in the gap,
clock buses straight across under the upright rppd loads); every stage keeps CKN and CK
on the same two gate-bus levels, so the clock buses run through all five.  D/DN reach
B1 on two Metal3 tracks (:data:`DATA_TRACKS`, a free track between them: less D-DN
coupling) over A1 and A2, from via stacks left of A1 to via stacks left of B1.  rppd loads only (the rsil fold fills
the height the clock buses pass under; no rsil DEMUX is needed).
"""
from __future__ import annotations

from .. import tech as t
from ..layout import Canvas, snap, snap_up
from ..pcells import PCellDef, register
from ..primitives.mosrow import M1_BUS_W, MosRow
from ..template import M1_WIDE_SPACE
from . import schematic as _schem
from .cml import res_param, tail_param
from .cml import (BUS_TOP, JUMPER_PITCH, RES_MARGIN, Devices, _Builder, _close, _drain_pin,
                  _first_x, _gate_pin, _latch_stage, check_params, rppd_pad_bottom, stage_plan)

#: (stage, transparent while CK is high, input net, output net); the inverted nets
#: carry an N suffix.  Drawing order left to right.
STAGES = (("A1", True, "D", "A1"), ("A2", False, "A1", "Q1"),
          ("B1", False, "D", "B1"), ("B2", True, "B1", "B2"), ("B3", False, "B2", "Q0"))
PINS = ("D", "DN", "CK", "CKN", "Q0", "Q0N", "Q1", "Q1N")
#: Metal3 tracks (tech LEF pitch 0.42 um) of DN and D from A1 to B1
DATA_TRACKS = (13, 15)


def stage_nets(tag: str, ck_high: bool, d: str, q: str) -> tuple[dict, tuple[str, str]]:
    """Net map and clock-bus order of one latch stage for :func:`_latch_stage`.
    Either kind puts CKN on the fifth and CK on the sixth gate-bus level."""
    n = {"D": d, "DN": d + "N", "Q": q, "QN": q + "N", "S1": f"S1{tag}", "S2": f"S2{tag}"}
    if ck_high:               # sampling tail on CK (the flip-flop's slave)
        n.update(CK="CK", CKN="CKN")
        return n, ("CKN", "CK")
    n.update(CK="CKN", CKN="CK")  # sampling tail on CKN (the flip-flop's master)
    return n, ("CK", "CKN")


def _probe_jumper_off() -> float:
    """Distance from a row's diffusion left edge back to its left jumper x."""
    probe = MosRow("sg13_lv_nmos", 1.0, [])
    probe.active = (0.0, 0.0, 0.0, 0.0)
    return -probe.jumper_x("left")


def _check_clock_room(b: _Builder, row: MosRow) -> None:
    """The clock buses pass under the row's upright rppd loads (M1.e to their pads)."""
    pad = min(rppd_pad_bottom(b.load_plan.total_l), b.load_m1_bottom)
    for net in ("CK", "CKN"):
        top = row.gate_bus_y[net] + M1_BUS_W / 2 + M1_WIDE_SPACE
        if pad < top - 1e-9:
            raise ValueError(f"{net}: the rppd load ({b.load_plan.total_l} um) reaches "
                             f"down to y={pad:.2f} um, into the clock bus crossing under "
                             f"it (needs {top:.2f} um, M1.e)")


def _clock_through(prev: MosRow, row: MosRow, cv: Canvas) -> None:
    """Stretch the previous stage's CK/CKN buses to this stage's first clock gates."""
    for net in ("CK", "CKN"):
        if abs(prev.gate_bus_y[net] - row.gate_bus_y[net]) > 1e-9:
            raise AssertionError(f"{net}: consecutive stages' gate buses on different levels")
        prev.extend_gate_bus(cv, net, min(g for g, f in zip(row.gate_x, row.gates)
                                          if f.gate == net))


def check_demux12(i_tail_ua, res) -> None:
    """cml_demux12's parameter check: :func:`fascil.cells.cml.check_params`, then rppd
    loads only (ValueError names the parameter)."""
    check_params(i_tail_ua, res)
    if res != "rppd":
        raise ValueError(f"res={res!r}: cml_demux12 is drawn with rppd loads only (the "
                         f"clock buses pass under its upright loads; a folded rsil load "
                         f"fills that height)")


def cml_demux12(i_tail_ua: int = 500, res: str = "rppd", name: str | None = None) -> Canvas:
    """1:2 DEMUX (MS + MSS flip-flops): after each falling CK edge Q0 holds the bit
    taken at the rising edge before it, Q1 the bit taken at that falling edge."""
    check_demux12(i_tail_ua, res)
    plan = stage_plan(i_tail_ua * 1e-6, res, "latch")
    dev = Devices.of(plan)
    name = name or f"cml_demux12_{i_tail_ua}u"
    b = _Builder(name, list(PINS))
    cv = b.cv
    off = _probe_jumper_off()
    rows: dict[str, MosRow] = {}
    x0 = _first_x(2)
    prev = None
    for tag, ck_high, d, q in STAGES:
        nets, clocks = stage_nets(tag, ck_high, d, q)
        joined = prev is not None and d == prev[1]
        if prev is not None:
            x1 = snap(prev[2] + RES_MARGIN + M1_BUS_W / 2)   # outer jumper / via stack
            x2 = snap(x1 + JUMPER_PITCH)
            x0 = snap_up(x2 + JUMPER_PITCH + off)
        row, _heads, right = _latch_stage(b, dev, x0, nets, tag, clocks=clocks)
        rows[tag] = row
        if prev is not None:
            prow = rows[prev[0]]
            _check_clock_room(b, prow)
            _clock_through(prow, row, cv)
            if joined:
                # previous output to this input: the net on the higher gate bus (D,
                # level 0) on the inner jumper
                prow.jumper(cv, d, x2, row)
                prow.jumper(cv, d + "N", x1, row)
        prev = (tag, q, right)
    _close(b, prev[2])
    _route_data(b, rows["A1"], rows["B1"])
    a1 = rows["A1"]
    for net in ("D", "DN", "CKN", "CK"):
        _gate_pin(cv, a1, net)
    for net, tag in (("Q1", "A2"), ("Q1N", "A2"), ("Q0", "B3"), ("Q0N", "B3")):
        _drain_pin(cv, rows[tag], net)
    cv.cell.devices = dev
    cv.cell.plan = plan
    cv.cell.em = b.em
    return cv


def _route_data(b: _Builder, a1: MosRow, b1: MosRow) -> None:
    """D/DN from A1's gate buses to B1's on two Metal3 tracks: at each end a via
    stack (Via1, Metal2, Via2) left of the row, DN (level 2) on the inner position and
    the lower track, D (level 0) on the outer position and the upper track."""
    cv = b.cv
    ext2 = t.Via2.width / 2 + t.enclosure(t.Via2, t.Metal3, top=True)[1]
    ends = []
    for row in (a1, b1):
        inner = row.jumper_x("left")
        ends.append({"DN": inner, "D": snap(inner - JUMPER_PITCH)})
    for net, track in (("DN", DATA_TRACKS[0]), ("D", DATA_TRACKS[1])):
        y3 = snap(track * 0.42)
        if y3 + t.Metal3.min_width / 2 > BUS_TOP + 1e-9:
            raise AssertionError(f"{net}: Metal3 track {track} above {BUS_TOP} um")
        for row, xs in zip((a1, b1), ends):
            b.via_stack(net, xs[net], row.gate_bus_y[net], y3, to_m3=True)
            row.extend_gate_bus(cv, net, xs[net])
        xa, xb = ends[0][net], ends[1][net]
        cv.rect(net, t.Metal3, xa - ext2, y3 - t.Metal3.min_width / 2, xb + ext2,
                y3 + t.Metal3.min_width / 2)


register(PCellDef("cml_demux12", "SCFL 1:2 DEMUX, MS + MSS flip-flops (7.56 um template)",
                  (tail_param(500, res_kinds=("rppd",)), res_param(("rppd",))),
                  cml_demux12, schematic=_schem.cml_demux12))
