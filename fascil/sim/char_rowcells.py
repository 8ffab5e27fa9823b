"""Liberty characterisation of the CMOS row cells.

For each logic cell: the netlist kpex (klayout-pex, 2.5D engine, mode CC) extracts
from the cell's layout (flattened between two tap cells, the way it is LVS-checked);
if kpex fails for a cell the characterisation stops with an error (no fallback to the
schematic: a Liberty file always describes the extracted layout).  ngspice benches (fascil.sim.ngspice.run) at each corner measure, per input
slew x output load:

* cell_rise / cell_fall (50 % input to 50 % output) and rise/fall_transition
  (20-80 % of the output, reported as measured: slew thresholds 20/80, derate 1),
* rise/fall_power: internal energy per output transition (supply energy minus the
  energy stored in / taken from the load), in pJ,
* input pin capacitance from the charge the input source delivers over a full swing,
* leakage power per input state (DC operating point).

The latch (fascil_dlatch_x1, transparent while CLK is high) gets a ``latch`` group
and, on the same extracted netlist:

* D -> Q (combinational, positive unate) measured transparent (CLK held high), and
  CLK -> Q (rising_edge): D set while opaque, CLK rises; slew x load tables as above,
  internal energy per output edge;
* setup_falling / hold_falling of D against the falling CLK, rise and fall, over CLK
  slew x D slew (CSLEWS), each by bisection to 1 ps.  Criterion (CRIT = 10 %):
  setup is the latest D edge before CLK's 50 % point whose new value Q reaches within
  10 % of VDD and keeps; hold is the earliest D edge after it (negative: before) that
  never moves the held Q by 10 % of VDD;
* CLK pin capacitance (clock source charge), internal power of CLK edges that leave
  Q alone and of D edges while opaque, leakage in six states (one transient, the
  held states reached by closing the latch).

The flip-flop (fascil_dff_x1, positive edge) gets an ``ff`` group and, by the same
benches extended (a set-up clock pulse first stores a known Q):

* CLK -> Q (rising_edge) slew x load tables, internal energy per output edge;
* setup_rising / hold_rising of D against the rising CLK over CSLEWS x CSLEWS, by
  bisection to 1 ps with the latch's criterion, setup also bounded by a CLK -> Q
  push-out of PUSHOUT (10 %) over the delay with D long settled;
* D and CLK pin capacitance, internal power of CLK edges that leave Q alone and of D
  edges while CLK is low, leakage in the eight D / CLK / Q states.

``--trip`` prints the inverter trip point of the latch's P/N sizing (make latch-trip).

Run by ``make char-rowcells`` (writes lib/fascil_rowcells_{tt,ss,ff}.lib, one file per
corner of fascil.sim.ngspice.CORNERS, each by the same code); it takes a few minutes
per corner.  Decks and waveforms go to build/sim/rowcells/ (fascil.sim.ngspice.work_dir).
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import tech as t
from ..cmos.rowcells import LOGIC, SPECS, TAP
from . import ngspice as ng
from .steps import halvings

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "rowcells"
LIB_DIR = ROOT / "lib"
#: the corners a Liberty file is written for (lib/fascil_rowcells_<corner>.lib):
#: ss for setup, ff for hold, tt for the typical figures
LIB_CORNERS = ("tt", "ss", "ff")

#: table indices: input transition (ns, 20-80 %) and output load (pF) per drive
SLEWS = (0.01, 0.04, 0.1, 0.25, 0.6)
LOADS = {1: (0.0005, 0.002, 0.005, 0.012, 0.03), 4: (0.002, 0.008, 0.02, 0.048, 0.12)}
LO, HI = 0.2, 0.8
FUNCTION = {"fascil_inv_x1": "!A", "fascil_inv_x4": "!A", "fascil_buf_x1": "A",
            "fascil_buf_x4": "A", "fascil_tiehi": "1", "fascil_tielo": "0",
            "fascil_dlatch_x1": "IQ", "fascil_dff_x1": "IQ"}
#: sequential cells: the latch group (state IQ), its enable and data pins
LATCHES = {"fascil_dlatch_x1": {"enable": "CLK", "data": "D"}}
#: flip-flops: the ff group (state IQ), its clock and data pins (positive edge)
FLOPS = {"fascil_dff_x1": {"clock": "CLK", "data": "D"}}
#: inputs held at a fixed level (fraction of VDD) while another input is switched:
#: the latch's D -> Q arc is measured transparent (CLK high)
HELD = {"fascil_dlatch_x1": {"CLK": 1.0}}


def drive(cell: str) -> int:
    return 4 if cell.endswith("_x4") else 1


# --- netlists ---------------------------------------------------------------------------
@dataclass
class Netlist:
    cell: str
    path: Path
    source: str     # "kpex 2.5D CC (klayout-pex)"


def extract(cell: str) -> Netlist:
    from ..cmos.assemble import between_taps
    from ..verify.pex import PexError
    from ..verify.pex import extract as kpex_extract

    work = BUILD / "pex" / cell
    work.mkdir(parents=True, exist_ok=True)
    gds = between_taps(cell, work / f"{cell}.gds", flat_name=cell)
    cdl = ROOT / "cdl" / f"{cell}.cdl"
    try:
        out = kpex_extract(cell, gds, work, "CC", schematic=cdl, pre_layout=None)
    except PexError as exc:
        # no fall-back to the schematic: a Liberty must come from the extracted layout
        raise RuntimeError(f"{cell}: kpex extraction failed: {exc}") from exc
    return Netlist(cell, out, "kpex 2.5D CC (klayout-pex)")


def ports(net: Netlist) -> list[str]:
    """Port order of the cell's .SUBCKT line (kpex orders them its own way)."""
    text = net.path.read_text().replace("\n+", " ")
    for ln in text.splitlines():
        f = ln.split()
        if len(f) > 1 and f[0].upper() == ".SUBCKT" and f[1] == net.cell:
            return f[2:]
    raise ValueError(f"no .SUBCKT {net.cell} in {net.path}")


def instance(net: Netlist, conn: dict[str, str]) -> str:
    return f"XDUT {' '.join(conn[p] for p in ports(net))} {net.cell}\n"


# --- benches ----------------------------------------------------------------------------
def _pins(cell: str) -> tuple[str | None, str]:
    spec = SPECS[cell]
    return (spec.inputs[0] if spec.inputs else None), spec.output


def tran_deck(net: Netlist, corner: ng.Corner, slew: float, load: float) -> tuple[str, float]:
    """Input rises at t1 and falls at t2; returns (deck, t2)."""
    inp, out = _pins(net.cell)
    ramp = slew / (HI - LO)              # 0-100 % time of the input ramp
    period = 2.0 + 25 * slew + 60 * load / drive(net.cell) * 1e0
    t1 = 0.2
    t2 = t1 + period
    tend = t2 + period
    v = corner.vdd
    held = HELD.get(net.cell, {})
    deck = ng.header(f"{net.cell} tran slew={slew}ns load={load}pF", corner, resistors=False)
    deck += (f".include {net.path}\n"
             f"VDD vdd 0 {v}\nVSS vss 0 0\n"
             f"VIN in 0 PWL(0 0 {t1}n 0 {t1 + ramp:.6g}n {v} {t2}n {v} "
             f"{t2 + ramp:.6g}n 0)\n"
             + "".join(f"VH{p} h{p.lower()} 0 {f * v:g}\n" for p, f in held.items())
             + instance(net, {inp: "in", out: "out", "VDD": "vdd", "VSS": "vss",
                              **{p: f"h{p.lower()}" for p in held}}) +
             f"CL out 0 {load}p\n"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "option numdgt=8\n"
             f"tran 0.5p {tend:.6g}n\n"
             "wrdata tran.dat v(in) v(out) i(VDD) i(VIN)\n.endc\n.end\n")
    return deck, t2


class NoEdge(RuntimeError):
    """A waveform of a bench that ran does not cross ``level`` (V) in the direction
    asked after ``after`` (ns): ``signal`` names it ("input A", "output Y"; "" when the
    caller did not say), ``span`` is the (min, max) it stayed within after ``after``."""

    def __init__(self, signal: str, level: float, after: float, rising: bool,
                 span: tuple[float, float]):
        self.signal, self.level, self.after, self.rising = signal, level, after, rising
        self.span = span
        super().__init__(f"{signal + ': ' if signal else ''}no "
                         f"{'rising' if rising else 'falling'} crossing of {level:g} V "
                         f"after {after:g} ns (stays within {span[0]:.3f}..{span[1]:.3f} V)")

    @property
    def output(self) -> bool:
        return self.signal.startswith("output")


def _cross(tm, y, level, after, rising, signal: str = ""):
    idx = np.where(tm >= after)[0]
    for i in idx[:-1]:
        a, b = y[i], y[i + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return tm[i] + (level - a) * (tm[i + 1] - tm[i]) / (b - a)
    rest = y[idx] if len(idx) else y[-1:]
    raise NoEdge(signal, level, after, rising, (float(np.min(rest)), float(np.max(rest))))


def _integ(tm, y, a, b):
    m = (tm >= a) & (tm <= b)
    return float(np.trapezoid(y[m], tm[m]))


def measure(net: Netlist, corner: ng.Corner, slew: float, load: float) -> dict:
    deck, t2 = tran_deck(net, corner, slew, load)
    name = f"rowcells/{net.cell}_{corner.name}_s{slew:g}_l{load:g}"
    d = ng.run(deck, name, datafile="tran.dat")
    tm = d["time"] * 1e9
    vin, vout = d["v(in)"], d["v(out)"]
    ivdd, iin = d["i(VDD)"], d["i(VIN)"]
    inp, out = _pins(net.cell)
    v = corner.vdd
    inverting = FUNCTION[net.cell].startswith("!")
    res = {}
    t1 = 0.2
    for edge, t0, in_rise in (("r", t1, True), ("f", t2, False)):
        out_rise = in_rise != inverting
        tin = _cross(tm, vin, v / 2, t0, in_rise, f"input {inp}")
        tout = _cross(tm, vout, v / 2, t0, out_rise, f"output {out}")
        lo = _cross(tm, vout, LO * v, t0, out_rise, f"output {out}")
        hi = _cross(tm, vout, HI * v, t0, out_rise, f"output {out}")
        key = "rise" if out_rise else "fall"
        res[f"cell_{key}"] = tout - tin
        res[f"{key}_transition"] = abs(hi - lo)
        # supply energy (pJ) from this input edge to the end of its half period
        end = t2 if edge == "r" else tm[-1]
        res[f"e_sup_{key}"] = -v * _integ(tm, ivdd, t0, end) * 1e-9 * 1e12
        # input charge over the swing (pC): the input source's current
        q_in = abs(_integ(tm, iin, t0, end)) * 1e-9 * 1e12
        res[f"cin_{'rise' if in_rise else 'fall'}"] = q_in / v
    # internal energy of a full cycle: all the supply gave minus what the load took
    # (C V^2), split evenly between the output's rise and fall
    e_int = res.pop("e_sup_rise") + res.pop("e_sup_fall") - load * v * v
    res["rise_power"] = res["fall_power"] = e_int / 2
    return res


def leakage(net: Netlist, corner: ng.Corner) -> dict[str, float]:
    """Leakage (W) per input state, by DC operating point."""
    inp, out = _pins(net.cell)
    states = [("", None)] if inp is None else [(f"!{inp}", 0.0), (inp, corner.vdd)]
    outv = {}
    for when, vin in states:
        deck = ng.header(f"{net.cell} leakage {when}", corner, resistors=False)
        deck += f".include {net.path}\nVDD vdd 0 {corner.vdd}\nVSS vss 0 0\n"
        if inp:
            deck += f"VIN in 0 {vin}\n"
        deck += instance(net, {inp: "in", out: "out", "VDD": "vdd", "VSS": "vss"})
        deck += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                 "op\nwrdata op.dat i(VDD) v(out)\n.endc\n.end\n")
        name = f"rowcells/{net.cell}_{corner.name}_leak{'_' + when.replace('!', 'n') if when else ''}"
        d = ng.run(deck, name, datafile="op.dat")
        outv[when] = (float(-d["i(VDD)"][0] * corner.vdd), float(d["v(out)"][0]))
    return outv


# --- latch benches ------------------------------------------------------------------------
#: setup / hold tables: CLK (related pin) slew x D (constrained pin) slew, ns
CSLEWS = (0.01, 0.1, 0.6)
#: constraint criterion: the captured value reaches within CRIT x VDD of its rail and
#: stays there; the held value never moves by CRIT x VDD or more
CRIT = 0.1
#: bisection resolution of setup / hold (ns; a fixed number of halvings of the trial
#: range, fascil.sim.steps.halvings); time step of the trials (ps): a trial
#: is pass / fail on the settled Q, the edges themselves are PWL breakpoints
CRES = 0.001
CSTEP = 2.0
#: D slew (ns) where D is not the timed input (CLK -> Q, CLK power)
D_SLEW = 0.1


def _pwl(levels: list[tuple[float, float]], v: float, t_end: float) -> str:
    """PWL text: ``levels[0]`` = (0, initial level 0/1), then (ramp start (ns), new
    level, 0-100 % ramp time (ns)) per step."""
    pts = [(0.0, levels[0][1] * v)]
    for t0, lev, ramp in levels[1:]:
        pts += [(t0, pts[-1][1]), (t0 + ramp, lev * v)]
    pts.append((t_end + 1.0, pts[-1][1]))    # past the end: no breakpoint at tstop
    return "PWL(" + " ".join(f"{a:.6g}n {b:g}" for a, b in pts) + ")"


def _latch_deck(net: Netlist, corner: ng.Corner, title: str, d: list, clk: list,
                load: float, tend: float, extra: str = "", tstep: float = 0.5) -> str:
    """tstep (ps): also ngspice's largest time step.  The stop time is rounded up to
    0.1 ns (a stop time a hair after a breakpoint can end in 'timestep too small')."""
    tend = math.ceil(tend * 10 - 1e-9) / 10
    v = corner.vdd
    deck = ng.header(f"{net.cell} {title}", corner, resistors=False)
    deck += (f".include {net.path}\nVDD vdd 0 {v}\nVSS vss 0 0\n"
             f"VD d 0 {_pwl(d, v, tend)}\nVCLK clk 0 {_pwl(clk, v, tend)}\n"
             + instance(net, {"D": "d", "CLK": "clk", "Q": "out", "VDD": "vdd",
                              "VSS": "vss"}) +
             f"CL out 0 {load}p\n{extra}"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "option numdgt=8\n"
             f"tran {tstep:g}p {tend:.6g}n\n"
             "wrdata tran.dat v(d) v(clk) v(out) i(VDD) i(VD) i(VCLK)\n.endc\n.end\n")
    return deck


def _ramp(slew: float) -> float:
    return slew / (HI - LO)


def _run_latch(net, corner, tag: str, deck: str) -> dict:
    """Run a latch deck; ngspice 45 now and then stops one step short of tstop with
    'timestep too small' (seen with a 2 ps step): then once more with half the step."""
    name = f"rowcells/{net.cell}_{corner.name}_{tag}"
    try:
        d = ng.run(deck, name, datafile="tran.dat")
    except ng.NgspiceError:
        log = (ng.work_dir(name) / "ngspice.log").read_text()
        m = re.search(r"^tran (\S+)p ", deck, re.M)
        if "Timestep too small" not in log or not m:
            raise
        half = float(m[1]) / 2
        deck = deck.replace(m[0], f"tran {half:g}p ", 1)
        d = ng.run(deck, name, datafile="tran.dat")
    d["t"] = d["time"] * 1e9
    return d


def latch_clk_q(net: Netlist, corner: ng.Corner, slew: float, load: float) -> dict:
    """CLK -> Q (rising edge of CLK opens the latch): D changes while the latch is
    opaque, CLK rises, Q follows; once to Q high, once to Q low.  Internal energy per
    output edge (supply energy of that half minus C V^2 for a rising Q), CLK pin
    capacitance from the clock source's charge."""
    v, rc, rd = corner.vdd, _ramp(slew), _ramp(D_SLEW)
    period = 2.0 + 25 * slew + 60 * load
    ta = 0.5                        # CLK falls: opaque, Q = 0
    tb = ta + rc + 0.3              # D rises
    tc = tb + rd + 0.5              # CLK rises: Q rises
    td = tc + period                # CLK falls
    te = td + rc + 0.3              # D falls
    tf = te + rd + 0.5              # CLK rises: Q falls
    tend = tf + period
    deck = _latch_deck(net, corner, f"CLK->Q slew={slew}ns load={load}pF",
                       [(0, 0), (tb, 1, rd), (te, 0, rd)],
                       [(0, 1), (ta, 0, rc), (tc, 1, rc), (td, 0, rc), (tf, 1, rc)],
                       load, tend)
    d = _run_latch(net, corner, f"clkq_s{slew:g}_l{load:g}", deck)
    tm, vc, vo = d["t"], d["v(clk)"], d["v(out)"]
    res = {}
    for key, t0, t1, rising in (("rise", tc, td, True), ("fall", tf, tend, False)):
        if abs(vo[tm <= t0][-1] - (0.0 if rising else v)) > CRIT * v:
            raise RuntimeError(f"{net.cell} {corner.name}: Q changed while opaque "
                               f"(CLK->Q bench, slew {slew}, load {load})")
        tin = _cross(tm, vc, v / 2, t0, True, "input CLK")
        tout = _cross(tm, vo, v / 2, t0, rising, "output Q")
        lo = _cross(tm, vo, LO * v, t0, rising, "output Q")
        hi = _cross(tm, vo, HI * v, t0, rising, "output Q")
        res[f"cell_{key}"] = tout - tin
        res[f"{key}_transition"] = abs(hi - lo)
        e = -v * _integ(tm, d["i(VDD)"], t0, t1) * 1e-9 * 1e12
        res[f"{key}_power"] = e - (load * v * v if rising else 0.0)
        res[f"cclk_{key}"] = abs(_integ(tm, d["i(VCLK)"], t0, t1)) * 1e-9 * 1e12 / v
    return res


def latch_input_power(net: Netlist, corner: ng.Corner, pin: str, slew: float) -> dict:
    """Internal energy (pJ) of input edges that leave Q unchanged: CLK toggling with
    D = Q, or D toggling while the latch is opaque (CLK low); a full cycle's supply
    energy split evenly between the rising and the falling edge."""
    v, r = corner.vdd, _ramp(slew)
    half = 1.5 + 3 * r
    t1, t2 = 0.5, 0.5 + half
    tend = t2 + half
    if pin == "CLK":     # D = 0 = Q throughout
        d_steps, clk_steps = [(0, 0)], [(0, 1), (t1, 0, r), (t2, 1, r)]
    else:                # opaque from 0.2 ns: D rises and falls, Q stays 0
        d_steps, clk_steps = [(0, 0), (t1, 1, r), (t2, 0, r)], [(0, 1), (0.2, 0, 0.01)]
    deck = _latch_deck(net, corner, f"{pin} power slew={slew}ns", d_steps, clk_steps,
                       LOADS[1][0], tend)
    d = _run_latch(net, corner, f"pw{pin.lower()}_s{slew:g}", deck)
    tm, vo = d["t"], d["v(out)"]
    if float(np.max(np.abs(vo[tm > t1]))) > CRIT * v:
        raise RuntimeError(f"{net.cell} {corner.name}: Q moved in the {pin} power bench")
    # the cycle's supply energy, half per edge (an edge alone can return charge to
    # the supply through the gate-drain capacitances)
    e = -v * _integ(tm, d["i(VDD)"], t1, tend) * 1e-9 * 1e12
    return {"rise_power": e / 2, "fall_power": e / 2}


def _constraint_pass(net, corner, kind: str, d_rise: bool, s_clk: float, s_d: float,
                     offset: float, tag: str) -> bool:
    """One trial.  The latch is transparent with D at the old value, CLK falls (50 %
    at tc) and D moves to the new value with its 50 % point at tc - offset (setup) or
    tc + offset (hold).  setup passes when Q ends within CRIT x VDD of the new value
    (also 1 ns before the end); hold passes when Q never moves CRIT x VDD or more from
    the old value."""
    v, rc, rd = corner.vdd, _ramp(s_clk), _ramp(s_d)
    tc = 3.0
    tend = tc + 3.0 + rc
    t_d = tc - offset if kind == "setup" else tc + offset
    old, new = (0, 1) if d_rise else (1, 0)
    deck = _latch_deck(net, corner, f"{kind} D {'rise' if d_rise else 'fall'} "
                       f"CLK slew={s_clk} D slew={s_d} offset={offset:.4f}ns",
                       [(0, old), (t_d - rd / 2, new, rd)],
                       [(0, 1), (tc - rc / 2, 0, rc)], LOADS[1][1], tend, tstep=CSTEP)
    d = _run_latch(net, corner, tag, deck)
    tm, vo = d["t"], d["v(out)"]
    if kind == "setup":
        want = new * v
        return (abs(vo[-1] - want) < CRIT * v
                and abs(vo[tm <= tend - 1.0][-1] - want) < CRIT * v)
    return float(np.max(np.abs(vo[tm > 0.5] - old * v))) < CRIT * v


def latch_constraint(net: Netlist, corner: ng.Corner, kind: str, d_rise: bool,
                     s_clk: float, s_d: float) -> float:
    """Smallest passing offset (ns) by bisection to CRES: setup = CLK-fall 50 % minus
    D 50 %; hold = D 50 % minus CLK-fall 50 % (negative: D may change before)."""
    lo, hi = (-0.5, 1.5) if kind == "setup" else (-1.5, 0.5)
    tag = f"{kind}_{'r' if d_rise else 'f'}_c{s_clk:g}_d{s_d:g}"
    run = lambda off: _constraint_pass(net, corner, kind, d_rise, s_clk, s_d, off, tag)
    if not run(hi) or run(lo):
        raise RuntimeError(f"{net.cell} {corner.name} {tag}: no pass/fail boundary in "
                           f"[{lo}, {hi}] ns")
    for _ in range(halvings(hi - lo, CRES)):      # bisection steps to CRES
        mid = (lo + hi) / 2
        if run(mid):
            hi = mid
        else:
            lo = mid
    return hi


#: leakage states of the latch: (when, D, CLK) in sequence; Q follows from history
LATCH_STATES = (("!D&CLK", 0, 1), ("D&CLK", 1, 1), ("D&!CLK&Q", 1, 0),
                ("!D&!CLK&Q", 0, 0), ("!D&CLK", 0, 1), ("!D&!CLK&!Q", 0, 0),
                ("D&!CLK&!Q", 1, 0))


def latch_leakage(net: Netlist, corner: ng.Corner,
                  states: tuple = LATCH_STATES) -> dict[str, tuple[float, float]]:
    """Leakage (W) and Q (V) per state: one transient walks through ``states``
    (fast edges, 4 ns each; the held states are reached by closing the latch), the
    supply current is averaged over the last 0.5 ns of each state (tight abstol).
    A state whose ``when`` is None only sets the cell up (DFF_STATES) and is not
    reported."""
    v, step, r = corner.vdd, 4.0, 0.01
    d_steps, clk_steps = [(0, states[0][1])], [(0, states[0][2])]
    for i, (_, dv, cv) in enumerate(states[1:], 1):
        t0 = i * step
        if cv != clk_steps[-1][1]:
            clk_steps.append((t0, cv, r))
        if dv != d_steps[-1][1]:
            d_steps.append((t0 + 0.5, dv, r))   # D after the clock has closed
    tend = len(states) * step
    deck = _latch_deck(net, corner, "leakage states", d_steps, clk_steps, 0, tend,
                       extra=".option abstol=1e-15 reltol=1e-5\n")
    deck = deck.replace("CL out 0 0p\n", "")
    d = _run_latch(net, corner, "leak", deck)
    tm = d["t"]
    out = {}
    for i, (when, _, _) in enumerate(states):
        m = (tm >= (i + 1) * step - 0.5) & (tm <= (i + 1) * step - 0.01)
        p = float(-np.mean(d["i(VDD)"][m]) * v)
        q = float(np.mean(d["v(out)"][m]))
        if when is None or when in out:
            continue        # a state visited twice (to reach another) counts once
        out[when] = (p, q)
    return out


def characterise_latch(net: Netlist, corner: ng.Corner, workers: int) -> dict:
    """Everything of the latch besides the D -> Q tables (measured by `measure`)."""
    cell = net.cell
    clkq_jobs = [(s, l) for s in SLEWS for l in LOADS[1]]
    cons_jobs = [(k, r, sc, sd) for k in ("setup", "hold") for r in (True, False)
                 for sc in CSLEWS for sd in CSLEWS]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        f_leak = ex.submit(latch_leakage, net, corner)
        f_clkq = [ex.submit(latch_clk_q, net, corner, s, l) for s, l in clkq_jobs]
        f_pw = {(p, s): ex.submit(latch_input_power, net, corner, p, s)
                for p in ("CLK", "D") for s in SLEWS}
        f_cons = [ex.submit(latch_constraint, net, corner, *j) for j in cons_jobs]
        n = len(f_cons)
        cons = []
        for i, f in enumerate(f_cons, 1):
            cons.append(f.result())
            print(f"  {cell} {corner.name}: constraint {i}/{n}", flush=True)
        clkq = [f.result() for f in f_clkq]
        pw = {k: f.result() for k, f in f_pw.items()}
        leak = f_leak.result()
    nl = len(LOADS[1])
    tabs = {key: [[clkq[i * nl + j][key] for j in range(nl)] for i in range(len(SLEWS))]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                        "rise_power", "fall_power")}
    nc = len(CSLEWS)
    constraints = {}
    for idx, (k, r, _, _) in enumerate(cons_jobs[::nc * nc]):
        vals = cons[idx * nc * nc:(idx + 1) * nc * nc]
        constraints[(k, r)] = [vals[i * nc:(i + 1) * nc] for i in range(nc)]
    for when, (_, q) in leak.items():
        want = 1 if ("Q" in when.split("&") or "D&CLK" == when) else 0
        if abs(q - want * corner.vdd) > CRIT * corner.vdd:
            raise RuntimeError(f"{cell} {corner.name}: state {when}: Q = {q:.3f} V")
    return {"clkq": tabs, "constraints": constraints, "leakage": leak,
            "cclk_rise": float(np.mean([c["cclk_rise"] for c in clkq])),
            "cclk_fall": float(np.mean([c["cclk_fall"] for c in clkq])),
            "pin_power": {p: {key: [pw[(p, s)][key] for s in SLEWS]
                              for key in ("rise_power", "fall_power")}
                          for p in ("CLK", "D")}}


# --- flip-flop benches ----------------------------------------------------------------------
#: the DFF's set-up clock pulse before a measurement: CLK rises at DFF_INIT[0] and falls
#: at DFF_INIT[1] (fast edges), so Q holds the initial D; DFF_SETTLE: from then on Q
#: is settled (checked)
DFF_INIT = (0.2, 1.2)
DFF_SETTLE = 1.6
_FAST = 0.01


def dff_clk_q(net: Netlist, corner: ng.Corner, slew: float, load: float) -> dict:
    """CLK -> Q of the flip-flop (rising edge): a set-up pulse stores D = 0, then D
    rises while CLK is low and CLK rises (Q rises), CLK falls, D falls, CLK rises (Q
    falls).  Internal energy per output edge (supply energy from the rising CLK edge to
    the next falling one, minus C V^2 for a rising Q), CLK pin capacitance from the
    clock source's charge, as the latch's CLK -> Q bench."""
    v, rc, rd = corner.vdd, _ramp(slew), _ramp(D_SLEW)
    period = 2.0 + 25 * slew + 60 * load
    tb = DFF_INIT[1] + 0.5          # D rises (master transparent)
    tc = tb + rd + 0.5              # CLK rises: Q rises
    td = tc + period                # CLK falls
    te = td + rc + 0.3              # D falls
    tf = te + rd + 0.5              # CLK rises: Q falls
    tend = tf + period
    deck = _latch_deck(net, corner, f"DFF CLK->Q slew={slew}ns load={load}pF",
                       [(0, 0), (tb, 1, rd), (te, 0, rd)],
                       [(0, 0), (DFF_INIT[0], 1, _FAST), (DFF_INIT[1], 0, _FAST),
                        (tc, 1, rc), (td, 0, rc), (tf, 1, rc)], load, tend)
    d = _run_latch(net, corner, f"clkq_s{slew:g}_l{load:g}", deck)
    tm, vc, vo = d["t"], d["v(clk)"], d["v(out)"]
    res = {}
    for key, t0, t1, rising, since in (("rise", tc, td, True, DFF_SETTLE),
                                       ("fall", tf, tend, False, td)):
        before = vo[(tm >= since) & (tm <= t0)]
        if np.max(np.abs(before - (0.0 if rising else v))) > CRIT * v:
            raise RuntimeError(f"{net.cell} {corner.name}: Q changed before the clock "
                               f"edge (CLK->Q bench, slew {slew}, load {load})")
        tin = _cross(tm, vc, v / 2, t0, True, "input CLK")
        tout = _cross(tm, vo, v / 2, t0, rising, "output Q")
        lo = _cross(tm, vo, LO * v, t0, rising, "output Q")
        hi = _cross(tm, vo, HI * v, t0, rising, "output Q")
        res[f"cell_{key}"] = tout - tin
        res[f"{key}_transition"] = abs(hi - lo)
        e = -v * _integ(tm, d["i(VDD)"], t0, t1) * 1e-9 * 1e12
        res[f"{key}_power"] = e - (load * v * v if rising else 0.0)
        res[f"cclk_{key}"] = abs(_integ(tm, d["i(VCLK)"], t0, t1)) * 1e-9 * 1e12 / v
    return res


def dff_input_power(net: Netlist, corner: ng.Corner, pin: str, slew: float) -> dict:
    """Internal energy (pJ) of input edges that leave Q unchanged (Q = D = 0 stored by
    the set-up pulse): CLK toggling with D = 0, or D toggling while CLK is low (the
    master follows D, the slave holds); a full cycle's supply energy split evenly
    between the rising and the falling edge.  For D also its pin capacitance (the
    source's charge over each edge / VDD)."""
    v, r = corner.vdd, _ramp(slew)
    half = 1.5 + 3 * r
    t1 = DFF_SETTLE + 0.4
    t2 = t1 + half
    tend = t2 + half
    init = [(0, 0), (DFF_INIT[0], 1, _FAST), (DFF_INIT[1], 0, _FAST)]
    if pin == "CLK":     # D = 0 = Q throughout
        d_steps, clk_steps = [(0, 0)], init + [(t1, 1, r), (t2, 0, r)]
    else:                # CLK low from DFF_INIT[1]: D rises and falls, Q stays 0
        d_steps, clk_steps = [(0, 0), (t1, 1, r), (t2, 0, r)], init
    deck = _latch_deck(net, corner, f"DFF {pin} power slew={slew}ns", d_steps, clk_steps,
                       LOADS[1][0], tend)
    d = _run_latch(net, corner, f"pw{pin.lower()}_s{slew:g}", deck)
    tm, vo = d["t"], d["v(out)"]
    if float(np.max(np.abs(vo[tm > DFF_SETTLE]))) > CRIT * v:
        raise RuntimeError(f"{net.cell} {corner.name}: Q moved in the {pin} power bench")
    e = -v * _integ(tm, d["i(VDD)"], t1, tend) * 1e-9 * 1e12
    res = {"rise_power": e / 2, "fall_power": e / 2}
    if pin == "D":
        res["cin_rise"] = abs(_integ(tm, d["i(VD)"], t1, t2)) * 1e-9 * 1e12 / v
        res["cin_fall"] = abs(_integ(tm, d["i(VD)"], t2, tend)) * 1e-9 * 1e12 / v
    return res


#: the flip-flop's setup also bounds the clock-to-Q push-out: the captured value's
#: 50 % point may come at most PUSHOUT later (relative) than with D long settled.
#: With the latch's level criterion alone the setup and hold of a flip-flop meet at one
#: point (measured: setup + hold = 1 ps, the bisection's step, everywhere at tt), where
#: CLK -> Q grows without bound (metastability)
PUSHOUT = 0.10


def _dff_constraint_trial(net, corner, kind: str, d_rise: bool, s_clk: float, s_d: float,
                          offset: float, tag: str) -> tuple[bool, float | None]:
    """One trial: (pass by the level criterion, CLK -> Q delay of the new value (ns)
    or None).  A set-up pulse stores the old D (Q = old), CLK low (master
    transparent), CLK rises (50 % at tc) and stays high; D moves to the new value
    with its 50 % point at tc - offset (setup) or tc + offset (hold).  setup passes
    when Q ends within CRIT x VDD of the new value (also 1 ns before the end); hold
    passes when Q never moves CRIT x VDD or more from the old value."""
    v, rc, rd = corner.vdd, _ramp(s_clk), _ramp(s_d)
    tc = 4.0
    tend = tc + 3.0 + rc
    t_d = tc - offset if kind == "setup" else tc + offset
    old, new = (0, 1) if d_rise else (1, 0)
    deck = _latch_deck(net, corner, f"DFF {kind} D {'rise' if d_rise else 'fall'} "
                       f"CLK slew={s_clk} D slew={s_d} offset={offset:.4f}ns",
                       [(0, old), (t_d - rd / 2, new, rd)],
                       [(0, 0), (DFF_INIT[0], 1, _FAST), (DFF_INIT[1], 0, _FAST),
                        (tc - rc / 2, 1, rc)], LOADS[1][1], tend, tstep=CSTEP)
    d = _run_latch(net, corner, tag, deck)
    tm, vo = d["t"], d["v(out)"]
    if kind == "setup":
        want = new * v
        ok = (abs(vo[-1] - want) < CRIT * v
              and abs(vo[tm <= tend - 1.0][-1] - want) < CRIT * v)
        try:
            delay = _cross(tm, vo, v / 2, tc - rc / 2, bool(new)) - tc
        except RuntimeError:
            delay = None
        return ok, delay
    return float(np.max(np.abs(vo[tm > DFF_SETTLE] - old * v))) < CRIT * v, None


def dff_constraint(net: Netlist, corner: ng.Corner, kind: str, d_rise: bool,
                   s_clk: float, s_d: float) -> float:
    """Smallest passing offset (ns) by bisection to CRES: setup = CLK-rise 50 % minus
    D 50 %; hold = D 50 % minus CLK-rise 50 % (negative: D may change before).  A
    setup trial passes by the level criterion and when its CLK -> Q delay is at most
    (1 + PUSHOUT) times the one with D settled 1.5 ns ahead (the range's pass end)."""
    lo, hi = (-0.5, 1.5) if kind == "setup" else (-1.5, 0.5)
    tag = f"{kind}_{'r' if d_rise else 'f'}_c{s_clk:g}_d{s_d:g}"
    trial = lambda off: _dff_constraint_trial(net, corner, kind, d_rise, s_clk, s_d, off, tag)
    ok_ref, d_ref = trial(hi)
    if kind == "setup" and (not ok_ref or d_ref is None or d_ref <= 0):
        raise RuntimeError(f"{net.cell} {corner.name} {tag}: no clean capture with D "
                           f"{hi} ns ahead (CLK -> Q {d_ref})")

    def run(off):
        ok, delay = trial(off)
        if kind == "setup":
            ok = ok and delay is not None and delay <= (1 + PUSHOUT) * d_ref
        return ok
    if not run(hi) or run(lo):
        raise RuntimeError(f"{net.cell} {corner.name} {tag}: no pass/fail boundary in "
                           f"[{lo}, {hi}] ns")
    for _ in range(halvings(hi - lo, CRES)):      # bisection steps to CRES
        mid = (lo + hi) / 2
        if run(mid):
            hi = mid
        else:
            lo = mid
    return hi


#: leakage states of the flip-flop: (when, D, CLK) in sequence, Q from history; the
#: first state (None) only sets up; every D / CLK / Q combination once
DFF_STATES = ((None, 0, 0), ("!D&CLK&!Q", 0, 1), ("D&CLK&!Q", 1, 1),
              ("D&!CLK&!Q", 1, 0), ("!D&!CLK&!Q", 0, 0), (None, 1, 0),
              ("D&CLK&Q", 1, 1), ("!D&CLK&Q", 0, 1), ("!D&!CLK&Q", 0, 0),
              ("D&!CLK&Q", 1, 0))


def characterise_dff(net: Netlist, corner: ng.Corner, workers: int) -> dict:
    """Everything of the flip-flop: CLK -> Q tables, setup / hold against the rising
    CLK, pin capacitances, internal power, leakage per state."""
    cell = net.cell
    clkq_jobs = [(s, l) for s in SLEWS for l in LOADS[1]]
    cons_jobs = [(k, r, sc, sd) for k in ("setup", "hold") for r in (True, False)
                 for sc in CSLEWS for sd in CSLEWS]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        f_leak = ex.submit(latch_leakage, net, corner, DFF_STATES)
        f_clkq = [ex.submit(dff_clk_q, net, corner, s, l) for s, l in clkq_jobs]
        f_pw = {(p, s): ex.submit(dff_input_power, net, corner, p, s)
                for p in ("CLK", "D") for s in SLEWS}
        f_cons = [ex.submit(dff_constraint, net, corner, *j) for j in cons_jobs]
        n = len(f_cons)
        cons = []
        for i, f in enumerate(f_cons, 1):
            cons.append(f.result())
            print(f"  {cell} {corner.name}: constraint {i}/{n}", flush=True)
        clkq = [f.result() for f in f_clkq]
        pw = {k: f.result() for k, f in f_pw.items()}
        leak = f_leak.result()
    nl = len(LOADS[1])
    tabs = {key: [[clkq[i * nl + j][key] for j in range(nl)] for i in range(len(SLEWS))]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                        "rise_power", "fall_power")}
    nc = len(CSLEWS)
    constraints = {}
    for idx, (k, r, _, _) in enumerate(cons_jobs[::nc * nc]):
        vals = cons[idx * nc * nc:(idx + 1) * nc * nc]
        constraints[(k, r)] = [vals[i * nc:(i + 1) * nc] for i in range(nc)]
    for when, (_, q) in leak.items():
        want = 1 if "Q" in when.split("&") else 0
        if abs(q - want * corner.vdd) > CRIT * corner.vdd:
            raise RuntimeError(f"{cell} {corner.name}: state {when}: Q = {q:.3f} V")
    cin_rise = float(np.mean([pw[("D", s)]["cin_rise"] for s in SLEWS]))
    cin_fall = float(np.mean([pw[("D", s)]["cin_fall"] for s in SLEWS]))
    return {"clkq": tabs, "constraints": constraints, "leakage": leak,
            "cin_rise": cin_rise, "cin_fall": cin_fall, "cin": (cin_rise + cin_fall) / 2,
            "cclk_rise": float(np.mean([c["cclk_rise"] for c in clkq])),
            "cclk_fall": float(np.mean([c["cclk_fall"] for c in clkq])),
            "pin_power": {p: {key: [pw[(p, s)][key] for s in SLEWS]
                              for key in ("rise_power", "fall_power")}
                          for p in ("CLK", "D")}}


# --- inverter trip point (P/N sizing of the latch) -------------------------------------------
def inverter_trip(corner: ng.Corner, wn: float, wp: float) -> float:
    """Switching threshold (V) of an inverter of sg13_lv devices wn / wp (um, L = 0.13):
    the input voltage where V(out) = V(in), from a 1 mV DC sweep."""
    deck = ng.header(f"inverter trip wn={wn} wp={wp}", corner, resistors=False)
    deck += (f"VDD vdd 0 {corner.vdd}\nVIN in 0 0\n"
             f"XN out in 0 0 sg13_lv_nmos w={wn}u l=0.13u ng=1 m=1\n"
             f"XP out in vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng=1 m=1\n"
             ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             f"dc VIN 0 {corner.vdd} 0.001\nwrdata dc.dat v(in) v(out)\n.endc\n.end\n")
    d = ng.run(deck, f"rowcells/trip_{corner.name}_n{wn:g}_p{wp:g}", datafile="dc.dat")
    diff = d["v(out)"] - d["v(in)"]
    i = int(np.where(diff <= 0)[0][0])
    a, b = diff[i - 1], diff[i]
    return float(d["v(in)"][i - 1] + a / (a - b) * (d["v(in)"][i] - d["v(in)"][i - 1]))


def trip_report(wn: float, wps: tuple[float, ...], corners=("tt", "ss")) -> str:
    """Markdown table: trip point (V and fraction of VDD) per PMOS width and corner."""
    rows = ["| wn / wp (um) | P/N | " + " | ".join(
        f"trip {c} (V, % of {ng.CORNERS[c].vdd:g} V)" for c in corners) + " |",
        "|---|---|" + "---|" * len(corners)]
    for wp in wps:
        cells = []
        for c in corners:
            v = inverter_trip(ng.CORNERS[c], wn, wp)
            cells.append(f"{v:.4f} ({100 * v / ng.CORNERS[c].vdd:.1f} %)")
        rows.append(f"| {wn:g} / {wp:g} | {wp / wn:.2f} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


# --- liberty ------------------------------------------------------------------------------
def _fmt_row(vals) -> str:
    return '"' + ", ".join(f"{v:.5f}" for v in vals) + '"'


def _area(cell: str) -> float:
    from ..cmos.rowcells import rowcell
    from ..template import HEIGHT
    b = rowcell(cell).cell.gds_extra[t.gds_layers["prBoundary"]][0]
    return round((b[2] - b[0]) * HEIGHT, 4)


def _table(key: str, template: str, tab, indent: str = "        ") -> list[str]:
    """A Liberty table group: 2-D (list of rows) or 1-D (list of values)."""
    rows = tab if isinstance(tab[0], (list, tuple)) else [tab]
    return [f"{indent}{key} ({template}) {{", f"{indent}  values ( \\",
            *[f"{indent}    {_fmt_row(r)}{', ' if i < len(rows) - 1 else ''}\\"
              for i, r in enumerate(rows)],
            f"{indent}  );", f"{indent}}}"]


def _latch_data_pin(dd: dict, latch: dict) -> list[str]:
    """Setup and hold of the data pin against the closing (falling) enable edge, and
    its internal power while the latch is opaque."""
    out = []
    for kind in ("setup", "hold"):
        out += ["      timing () {", f'        related_pin : "{latch["enable"]}";',
                f"        timing_type : {kind}_falling;"]
        for d_rise, key in ((True, "rise_constraint"), (False, "fall_constraint")):
            out += _table(key, "constraint", dd["constraints"][(kind, d_rise)])
        out.append("      }")
    pw = dd["pin_power"][latch["data"]]
    out += ["      internal_power () {", f'        when : "!{latch["enable"]}";',
            *_table("rise_power", "passive", pw["rise_power"]),
            *_table("fall_power", "passive", pw["fall_power"]), "      }"]
    return out


def _latch_enable_pin(dd: dict, latch: dict) -> list[str]:
    pw = dd["pin_power"][latch["enable"]]
    cin = (dd["cclk_rise"] + dd["cclk_fall"]) / 2
    return [f'    pin ({latch["enable"]}) {{', "      direction : input;", "      clock : true;",
            '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
            f"      capacitance : {cin:.5f};",
            f"      rise_capacitance : {dd['cclk_rise']:.5f};",
            f"      fall_capacitance : {dd['cclk_fall']:.5f};",
            f"      max_transition : {SLEWS[-1]:g};",
            "      internal_power () {",
            *_table("rise_power", "passive", pw["rise_power"]),
            *_table("fall_power", "passive", pw["fall_power"]), "      }", "    }"]


def _flop_data_pin(dd: dict, flop: dict) -> list[str]:
    """Setup and hold of the data pin against the rising clock edge, and its internal
    power while the clock is low (the master follows D, Q holds)."""
    out = []
    for kind in ("setup", "hold"):
        out += ["      timing () {", f'        related_pin : "{flop["clock"]}";',
                f"        timing_type : {kind}_rising;"]
        for d_rise, key in ((True, "rise_constraint"), (False, "fall_constraint")):
            out += _table(key, "constraint", dd["constraints"][(kind, d_rise)])
        out.append("      }")
    pw = dd["pin_power"][flop["data"]]
    out += ["      internal_power () {", f'        when : "!{flop["clock"]}";',
            *_table("rise_power", "passive", pw["rise_power"]),
            *_table("fall_power", "passive", pw["fall_power"]), "      }"]
    return out


def _flop_cell(cell: str, dd: dict, flop: dict) -> list[str]:
    """The pins of a flip-flop cell: ff group, D (setup / hold), CLK (clock), Q
    (rising_edge arc from CLK)."""
    inp, out = flop["data"], SPECS[cell].output
    dr = drive(cell)
    L = ['    ff (IQ, IQN) {', f'      next_state : "{inp}";',
         f'      clocked_on : "{flop["clock"]}";', '    }',
         f"    pin ({inp}) {{", "      direction : input;",
         '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
         f"      capacitance : {dd['cin']:.5f};",
         f"      rise_capacitance : {dd['cin_rise']:.5f};",
         f"      fall_capacitance : {dd['cin_fall']:.5f};",
         *_flop_data_pin(dd, flop), "    }",
         *_latch_enable_pin(dd, {"enable": flop["clock"]}),
         f"    pin ({out}) {{", "      direction : output;",
         '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
         f'      function : "{FUNCTION[cell]}";',
         f"      max_capacitance : {LOADS[dr][-1]:g};",
         f"      max_transition : {SLEWS[-1]:g};",
         "      timing () {", f'        related_pin : "{flop["clock"]}";',
         "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        L += _table(key, f"delay_x{dr}", dd["clkq"][key])
    L += ["      }", "      internal_power () {", f'        related_pin : "{flop["clock"]}";']
    for key in ("rise_power", "fall_power"):
        L += _table(key, f"power_x{dr}", dd["clkq"][key])
    L += ["      }", "    }"]
    return L


def liberty(corner: ng.Corner, data: dict, sources: dict[str, str]) -> str:
    name = f"fascil_rowcells_{corner.name}"
    kp = sorted(set(sources.values()))
    L = [f"/* {name}: Fascil CMOS row cells, corner {corner.name} "
         f"({corner.mos}, VDD={corner.vdd:g} V, {corner.temp:g} C).",
         " * Written by fascil/sim/char_rowcells.py (make char-rowcells) from ngspice",
         " * benches on the netlists below; do not edit by hand.",
         *[f" *   {c}: {s}" for c, s in sorted(sources.items())],
         " */",
         f"library ({name}) {{",
         '  delay_model : table_lookup;', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
         '  leakage_power_unit : "1nW";', '  capacitive_load_unit (1, pf);',
         f"  nom_process : 1;", f"  nom_voltage : {corner.vdd:g};",
         f"  nom_temperature : {corner.temp:g};",
         f"  operating_conditions ({corner.name}) {{ process : 1; voltage : {corner.vdd:g}; "
         f"temperature : {corner.temp:g}; }}",
         f"  default_operating_conditions : {corner.name};",
         f'  voltage_map (VDD, {corner.vdd:g});', '  voltage_map (VSS, 0);',
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         f"  slew_lower_threshold_pct_rise : {LO * 100:g};",
         f"  slew_lower_threshold_pct_fall : {LO * 100:g};",
         f"  slew_upper_threshold_pct_rise : {HI * 100:g};",
         f"  slew_upper_threshold_pct_fall : {HI * 100:g};",
         "  slew_derate_from_library : 1;",
         "  default_max_transition : 0.6;", "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.001;", "  default_input_pin_cap : 0.001;",
         "  default_output_pin_cap : 0;", "  default_cell_leakage_power : 0;",
         "  default_leakage_power_density : 0;"]
    for d in (1, 4):
        L += [f"  lu_table_template (delay_x{d}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(f"{s:g}" for s in SLEWS)}");',
              f'    index_2 ("{", ".join(f"{c:g}" for c in LOADS[d])}");', "  }",
              f"  power_lut_template (power_x{d}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(f"{s:g}" for s in SLEWS)}");',
              f'    index_2 ("{", ".join(f"{c:g}" for c in LOADS[d])}");', "  }"]
    if any(c in data for c in (*LATCHES, *FLOPS)):
        L += ["  lu_table_template (constraint) {", "    variable_1 : related_pin_transition;",
              "    variable_2 : constrained_pin_transition;",
              f'    index_1 ("{", ".join(f"{s:g}" for s in CSLEWS)}");',
              f'    index_2 ("{", ".join(f"{s:g}" for s in CSLEWS)}");', "  }",
              "  power_lut_template (passive) {", "    variable_1 : input_transition_time;",
              f'    index_1 ("{", ".join(f"{s:g}" for s in SLEWS)}");', "  }"]
    for cell, spec in SPECS.items():
        L += [f"  cell ({cell}) {{", f"    area : {_area(cell):g};"]
        if spec.kind == "tap":
            L.append("    is_physical_only : true;")
        if spec.kind == "fill":
            L.append("    is_physical_only : true;")
        if cell in data:
            dd = data[cell]
            leak = dd["leakage"]
            L.append(f"    cell_leakage_power : {np.mean([p for p, _ in leak.values()]) * 1e9:.4f};")
            for when, (p, _) in leak.items():
                if when:
                    L += ["    leakage_power () {", f'      when : "{when}";',
                          f"      value : {p * 1e9:.4f};", "    }"]
        L += ['    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }',
              '    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }']
        if cell not in data:
            L.append("  }")
            continue
        dd = data[cell]
        if cell in FLOPS:
            L += _flop_cell(cell, dd, FLOPS[cell]) + ["  }"]
            continue
        inp, out = _pins(cell)
        dr = drive(cell)
        latch = LATCHES.get(cell)
        if latch:
            L += ['    latch (IQ, IQN) {', f'      enable : "{latch["enable"]}";',
                  f'      data_in : "{latch["data"]}";', '    }']
        if inp:
            cin = dd["cin"]
            L += [f"    pin ({inp}) {{", "      direction : input;",
                  '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
                  f"      capacitance : {cin:.5f};",
                  f"      rise_capacitance : {dd['cin_rise']:.5f};",
                  f"      fall_capacitance : {dd['cin_fall']:.5f};"]
            if latch:
                L += _latch_data_pin(dd, latch)
            L.append("    }")
        if latch:
            L += _latch_enable_pin(dd, latch)
        L += [f"    pin ({out}) {{", "      direction : output;",
              '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
              f'      function : "{FUNCTION[cell]}";']
        if inp:
            L += [f"      max_capacitance : {LOADS[dr][-1]:g};",
                  f"      max_transition : {SLEWS[-1]:g};",
                  "      timing () {", f'        related_pin : "{inp}";',
                  f"        timing_sense : {'negative_unate' if FUNCTION[cell].startswith('!') else 'positive_unate'};",
                  "        timing_type : combinational;"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(key, f"delay_x{dr}", dd["tables"][key])
            L.append("      }")
            if latch:
                L += ["      timing () {", f'        related_pin : "{latch["enable"]}";',
                      "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
                for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    L += _table(key, f"delay_x{dr}", dd["clkq"][key])
                L.append("      }")
            L += ["      internal_power () {", f'        related_pin : "{inp}";']
            for key in ("rise_power", "fall_power"):
                L += _table(key, f"power_x{dr}", dd["tables"][key])
            L.append("      }")
            if latch:
                L += ["      internal_power () {", f'        related_pin : "{latch["enable"]}";']
                for key in ("rise_power", "fall_power"):
                    L += _table(key, f"power_x{dr}", dd["clkq"][key])
                L.append("      }")
        L += ["    }", "  }"]
    L.append("}")
    return "\n".join(L) + "\n"


def characterise(corner: ng.Corner, nets: dict[str, Netlist], workers: int) -> dict:
    jobs = [(c, s, l) for c in LOGIC if SPECS[c].inputs and c not in FLOPS
            for s in SLEWS for l in LOADS[drive(c)]]
    comb = [c for c in LOGIC if c not in LATCHES and c not in FLOPS]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        results = list(ex.map(lambda j: measure(nets[j[0]], corner, j[1], j[2]), jobs))
        leaks = dict(zip(comb, ex.map(lambda c: leakage(nets[c], corner), comb)))
    print(f"{corner.name}: combinational arcs done", flush=True)
    seq = {c: characterise_latch(nets[c], corner, workers) for c in LATCHES}
    seq.update({c: characterise_dff(nets[c], corner, workers) for c in FLOPS})
    data: dict[str, dict] = {}
    for c in LOGIC:
        if c in seq:
            data[c] = {**seq[c]}
        else:
            data[c] = {"leakage": leaks[c]}
        if not SPECS[c].inputs or c in FLOPS:
            continue
        rs = [r for (cc, _, _), r in zip(jobs, results) if cc == c]
        n = len(LOADS[drive(c)])
        tabs = {}
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                    "rise_power", "fall_power"):
            tabs[key] = [[rs[i * n + j][key] for j in range(n)] for i in range(len(SLEWS))]
        data[c]["tables"] = tabs
        data[c]["cin_rise"] = float(np.mean([r["cin_rise"] for r in rs]))
        data[c]["cin_fall"] = float(np.mean([r["cin_fall"] for r in rs]))
        data[c]["cin"] = (data[c]["cin_rise"] + data[c]["cin_fall"]) / 2
    # sanity: tie cells hold their level, functions hold in DC
    for c in ("fascil_tiehi", "fascil_tielo"):
        vout = list(data[c]["leakage"].values())[0][1]
        want = corner.vdd if FUNCTION[c] == "1" else 0.0
        if abs(vout - want) > 0.05 * corner.vdd:
            raise RuntimeError(f"{c} at {corner.name}: output {vout:.3f} V, want {want} V")
    return data


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=list(LIB_CORNERS),
                    choices=sorted(ng.CORNERS))
    ap.add_argument("--out", type=Path, default=LIB_DIR)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--trip", action="store_true",
                    help="only print the inverter trip point of the latch's P/N sizing")
    a = ap.parse_args(argv)
    if a.trip:
        from ..cmos.rowcells import DLATCH_WN, DLATCH_WP
        wps = sorted({DLATCH_WN, 0.9, 0.95, DLATCH_WP, 1.05, 1.12, 2 * DLATCH_WN})
        print(f"latch devices: wn = {DLATCH_WN} um, wp = {DLATCH_WP} um")
        print(trip_report(DLATCH_WN, tuple(wps)), end="")
        return 0
    nets = {}
    for c in LOGIC:
        nets[c] = extract(c)
        print(f"{c}: {nets[c].source}", flush=True)
    a.out.mkdir(parents=True, exist_ok=True)
    for cn in a.corners:
        corner = ng.CORNERS[cn]
        data = characterise(corner, nets, a.jobs)
        path = a.out / f"fascil_rowcells_{cn}.lib"
        path.write_text(liberty(corner, data, {c: n.source for c, n in nets.items()}))
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
