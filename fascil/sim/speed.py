"""The speed-sizing study: every design point of :mod:`fascil.sizing.points` as a
schematic buffer, D-latch and static divider at tt and ss (and its DC states at tt, ss
and ff), on the kit's schematic view (pre_layout=1) with the point's wiring budget on
every node (:class:`fascil.sizing.points.WiringBudget`).

Benches (netlists from the plans, :mod:`fascil.sim.stage_net`):

* **op** (tt, ss, ff): DC operating points of the buffer (IN=1, IN=0; driven by an
  identical buffer) and of the latch in track (CK high, D=1 from a driver buffer) and in
  hold (CK low, Q held high), the clock at the levels the library's clock driver
  delivers (**levels**); per device VDS - VDSAT (PSP ``vdss``); the must-saturate
  devices are the conducting ones (I_D > 10 % of I_tail) and the tails; the device
  capacitance on each latch output (PSP operating-point capacitances: drains
  ``cjd + cgdol + cdd``, gates ``cgg + cgsol + cgdol``, the fan-out gate included).
* **levels** (tt, ss, ff): the clock the driver delivers: its high and low at the clock
  inputs of a divider over a 0.5 GHz input, the input at the data levels the library's
  buffer delivers at that corner (from **op**).
* **delay** (tt, ss): the buffer at fan-out one (driver buffer -> DUT -> load buffer,
  wiring on each output); the 50 % delay of V(OUTP) - V(OUTN), rising and falling.
* **rate**: the highest 1010 bit rate at which the DUT output still swings 90 % of its
  DC swing (single-ended peak-to-peak), driver and load as in **delay**.
* **regen**: the latch held (clock at its hold levels), released from 10 mV of
  differential imbalance; the regeneration time constant from 20 mV to 200 mV.
* **divider** (tt, ss): master-slave divide-by-2 (two latches, its own supply; one
  buffer load on the output), clocked by the library's clock driver fed with a sine at
  the data levels and amplitude a library buffer delivers at that corner: fmax
  (bisection), every grid frequency from 0.5 GHz up to fmax, the supply current at fmax
  against the design current (2 I_tail); judged by :func:`fascil.sim.divider.judge`
  (the output toggles at f/2, locked, reaching half the design swing).
* **sensitivity** (tt, ss): the driver's buffer replaced by an ideal sine (the coupling
  network or the followers kept): the smallest amplitude at the clock inputs that
  divides, per grid frequency.

``python -m fascil.sim.speed [--points a,b] [--jobs N]`` (``make speed-study``) runs
everything into build/speed/ and writes reports/speed_study.md and
reports/img/speed_sensitivity.png; ``--report-only`` rewrites them from build/speed/.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from ..paths import ROOT
from ..sizing import points as P
from . import ngspice as ng
from . import stage_net as sn
from .decks import psp
from .divider import judge
from .progress import Progress
from .steps import Steps, growths, halvings, log_halvings

OUT = ROOT / "build" / "speed"
REPORT = ROOT / "reports" / "speed_study.md"
PLOT = ROOT / "reports" / "img" / "speed_sensitivity.png"

TRAN_CORNERS = ("tt", "ss")
OP_CORNERS = ("tt", "ss", "ff")
MUST_SAT = 0.10            # a device carrying more than this share of I_tail conducts
MARGIN_MIN = 0.050         # V: required saturation margin of every must-saturate device
SWING_FRAC = 0.5           # divider: the output must reach this share of V_sw
RATE_FRAC = 0.90           # buffer rate: share of the DC swing still reached
F_START, F_GROW, F_REL = 4e9, 1.25, 0.02
F_LIMIT = 40e9
GRID = (0.5e9, 1e9, 2e9, 3e9, 4e9, 5e9, 6e9, 7e9, 8e9, 9e9, 10e9, 11e9, 12e9, 13e9, 14e9)
A_MAX, A_RES = 1.2, 0.01   # sensitivity: source amplitude range and resolution (V)
R_START, R_LIMIT, R_REL = 5e9, 100e9, 0.02
T_PRE = 12e-9              # the clock's common-mode loop settles before the window
LEVELS_F = 2e9             # the clock levels: a square input at this frequency
N_SETTLE, N_COUNT = 8, 16  # divider: settling and counted input periods (judge)
STEP_MAX = 4e-12           # largest transient step


class SpeedError(RuntimeError):
    pass


# --------------------------------------------------------------------------- decks
def _header(title: str, corner: str) -> str:
    c = ng.CORNERS[corner]
    return (ng.header(title, c) + f".lib cornerCAP.lib {sn.CAP_SECTION[corner]}\n"
            + ".option klu\n")


def _ctl(t_step: float, t_stop: float, vectors: list[str], saves: list[str]) -> str:
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            "option numdgt=8\n" + "".join(f"save {' '.join(saves[i:i + 8])}\n"
                                           for i in range(0, len(saves), 8))
            + f"tran {t_step:.4g} {t_stop:.6g} 0 {t_step:.4g}\n"
            + f"wrdata out.dat {' '.join(vectors)}\n.endc\n.end\n")


def _sine(node: str, cm: float, amp: float, f: float, sign: str = "+") -> str:
    """Ideal sine, ``amp`` single-ended peak-to-peak."""
    return f"B{node} {node} 0 V={cm:.6g}{sign}{amp / 2:.6g}*sin(2*3.14159265358979*{f:.8g}*time)"


def divider_deck(pp: P.PointPlans, corner: str, f: float, *, data: tuple[float, float],
                 source: str = "driver", amp: float | None = None, t_stop: float) -> str:
    """Divider bench.  ``source`` "driver": the library's clock driver, its buffer fed a
    sine between the data levels ``data`` (high, low); "sine": an ideal sine of
    single-ended peak-to-peak ``amp`` into the coupling network / followers."""
    c = ng.CORNERS[corner]
    lp, dr = pp.latch, pp.clock
    hi, lo = data
    lines = [f"VDUT vdut 0 dc {c.vdd:g}", f"VAUX vdd 0 dc {c.vdd:g}"]
    lines += sn.bias(lp)
    lines += sn.latch(lp, "M", "sqn", "sq", "mq", "mqn", "ck", "ckn", vdd="vdut")
    lines += sn.latch(lp, "S", "mq", "mqn", "sq", "sqn", "ckn", "ck", vdd="vdut")
    lines += sn.buffer(pp.buffer, "L", "sq", "sqn", "lp", "ln")
    if source == "driver":
        a = hi - lo if amp is None else amp
        cm = (hi + lo) / 2
        lines += [_sine("ci", cm, a, f), _sine("cin", cm, a, f, "-")]
        lines += sn.clock_driver(dr, "ci", "cin", "ck", "ckn", c_clock=lp.wiring.c_clock)
    elif source == "square":
        T = 1.0 / f
        e = 20e-12
        pts = [(0, lo), (T / 4, lo), (T / 4 + e, hi), (3 * T / 4, hi), (3 * T / 4 + e, lo), (T, lo)]
        pw = " ".join(f"{x:.6g} {v:.6g}" for x, v in pts)
        pn = " ".join(f"{x:.6g} {hi + lo - v:.6g}" for x, v in pts)
        lines += [f"VCI ci 0 PWL({pw}) r=0", f"VCIN cin 0 PWL({pn}) r=0"]
        lines += sn.clock_driver(dr, "ci", "cin", "ck", "ckn", c_clock=lp.wiring.c_clock)
    elif source == "sine":
        cm = (hi + lo) / 2
        lines += [_sine("cs", cm, amp, f), _sine("csn", cm, amp, f, "-")]
        lines += sn.clock_network(dr, "cs", "csn", "ck", "ckn", c_clock=lp.wiring.c_clock)
    else:
        raise ValueError(f"source {source!r}: driver or sine")
    lines.append(f".ic v(sq)={c.vdd:g} v(sqn)={c.vdd - lp.v_sw:g}")
    T = 1.0 / f
    vec = ["v(sq)", "v(sqn)", "i(vdut)", "v(ck)", "v(ckn)"]
    return (_header(f"{lp.point}: divider {source} f={f:.4g}", corner) + "\n".join(lines)
            + "\n" + _ctl(min(T / 40, STEP_MAX), t_stop, vec,
                          ["v(sq)", "v(sqn)", "vdut#branch", "v(ck)", "v(ckn)"]))


def buffer_deck(pp: P.PointPlans, corner: str, *, bits: list[int], ui: float,
                data: tuple[float, float], t_edge: float) -> str:
    """Driver buffer -> DUT buffer -> load buffer; the driver's input a PWL bit
    sequence (unit interval ``ui``, edges ``t_edge``) between the data levels."""
    c = ng.CORNERS[corner]
    b = pp.buffer
    hi, lo = data
    pts_p, pts_n = [], []
    t, prev = 0.0, bits[0]
    pts_p.append((0.0, hi if prev else lo))
    for k, bit in enumerate(bits[1:], 1):
        t = k * ui
        if bit != prev:
            pts_p += [(t, hi if prev else lo), (t + t_edge, hi if bit else lo)]
            prev = bit
    pts_n = [(x, hi + lo - v) for x, v in pts_p]
    pwl = lambda pts: " ".join(f"{x:.6g} {v:.6g}" for x, v in pts)  # noqa: E731
    lines = [f"VAUX vdd 0 dc {c.vdd:g}", f"VIP din 0 PWL({pwl(pts_p)})",
             f"VIN dinn 0 PWL({pwl(pts_n)})"]
    lines += sn.bias(b)
    lines += sn.buffer(b, "D", "din", "dinn", "bi", "bin")
    lines += sn.buffer(b, "B", "bi", "bin", "bo", "bon")
    lines += sn.buffer(b, "L", "bo", "bon", "lo", "lon")
    t_stop = len(bits) * ui
    vec = ["v(bi)", "v(bin)", "v(bo)", "v(bon)"]
    return (_header(f"{b.point}: buffer ui={ui:.4g}", corner) + "\n".join(lines) + "\n"
            + _ctl(min(ui / 50, STEP_MAX / 2), t_stop, vec, vec))


def latch_hold_deck(pp: P.PointPlans, corner: str, clk: tuple[float, float], t_stop: float
                    ) -> str:
    """The latch held (CK at ``clk[1]`` = low, CKN at ``clk[0]`` = high), outputs
    released 10 mV apart around their balance."""
    c = ng.CORNERS[corner]
    lp = pp.latch
    vcm = c.vdd - lp.v_sw / 2
    lines = [f"VAUX vdd 0 dc {c.vdd:g}", f"VCK ck 0 dc {clk[1]:.6g}", f"VCKN ckn 0 dc {clk[0]:.6g}",
             f"VD d 0 dc {vcm:.6g}", f"VDN dn 0 dc {vcm:.6g}"]
    lines += sn.bias(lp)
    lines += sn.latch(lp, "H", "d", "dn", "q", "qn", "ck", "ckn")
    lines.append(f".ic v(q)={vcm + 0.005:.6g} v(qn)={vcm - 0.005:.6g}")
    return (_header(f"{lp.point}: latch regeneration", corner) + "\n".join(lines) + "\n"
            + _ctl(0.05e-12, t_stop, ["v(q)", "v(qn)"], ["v(q)", "v(qn)"]))


# --------------------------------------------------------------------------- op
OP_PARAMS = ("ids", "vds", "vdss", "vgs", "cgg", "cgsol", "cgdol", "cjd", "cdd")


def _op_deck(pp: P.PointPlans, corner: str, cell: str, state: str,
             clk: tuple[float, float] | None) -> tuple[str, list[str]]:
    """DC bench of one state.  buffer / clockbuf: IN=1 or IN=0, driven by an identical
    buffer; latch: "balanced" (CK high, D at its common mode, an operating point) or
    any other state: the track -> hold continuation sweep below (track at its first
    point, hold at its last); a second latch on Q is the fan-out."""
    c = ng.CORNERS[corner]
    lines = [f"VDD vdd 0 dc {c.vdd:g}"] + sn.bias(pp.latch)
    b = pp.clock.buffer if cell == "clockbuf" else pp.buffer
    one, zero = (c.vdd, c.vdd - b.v_sw), (c.vdd - b.v_sw, c.vdd)
    if cell in ("buffer", "clockbuf"):
        a, z = one if state == "IN=1" else zero
        lines += [f"VDP dp 0 dc {a:.6g}", f"VDN dn 0 dc {z:.6g}"]
        lines += sn.buffer(b, "D", "dp", "dn", "inp", "inn")
        lines += sn.buffer(b, "L", "inp", "inn", "q", "qn")
        return _op_text(pp, corner, cell, state, lines, ["XML1", "XML2", "XML3"])
    lp = pp.latch
    ckh, ckl = clk
    hi, lo = one
    if state == "balanced":
        a = c.vdd - b.v_sw / 2
        lines += [f"VCK ck 0 dc {ckh:.6g}", f"VCKN ckn 0 dc {ckl:.6g}",
                  f"VDP dp 0 dc {a:.6g}", f"VDN dn 0 dc {a:.6g}"]
        analysis = "op"
    else:
        # one DC continuation sweep of s: 0 -> 1 moves the clock from track to hold with
        # D=1, 1 -> 2 then moves D to 0 while holding; s=0 is the track state, s=2 the
        # hold state reached from it (the stored Q=1 is the one the latch keeps)
        x, y = "min(V(s),1)", "max(V(s)-1,0)"
        lines += ["Vs s 0 dc 0",
                  f"BCK ck 0 V={ckh:.6g}-{x}*{ckh - ckl:.6g}",
                  f"BCKN ckn 0 V={ckl:.6g}+{x}*{ckh - ckl:.6g}",
                  f"BDP dp 0 V={hi:.6g}-{y}*{hi - lo:.6g}",
                  f"BDN dn 0 V={lo:.6g}+{y}*{hi - lo:.6g}"]
        analysis = "dc Vs 0 2 0.02"
    lines += sn.buffer(b, "D", "dp", "dn", "d", "dn_")
    lines += sn.latch(lp, "L", "d", "dn_", "q", "qn", "ck", "ckn")
    lines += sn.latch(lp, "F", "q", "qn", "fq", "fqn", "ckn", "ck")
    n = 7 if lp.topology == "stacked" else 6
    return _op_text(pp, corner, cell, state, lines,
                    [f"XML{k}" for k in range(1, n + 1)] + ["XMF1"], analysis)


def _op_text(pp, corner, cell, state, lines, devs, analysis="op") -> tuple[str, list[str]]:
    vec = ["v(q)", "v(qn)"] + [psp(d, p) for d in devs for p in OP_PARAMS]
    return (_header(f"{pp.point.name}: {cell} {state}", corner) + "\n".join(lines) + "\n"
            + ng.control_block(analysis, vec)), devs


def op_state(pp: P.PointPlans, corner: str, cell: str, state: str, clk=None) -> dict:
    """One DC state: output levels, and per device its operating point; must-saturate
    are the devices of the stage (not the fan-out) carrying more than MUST_SAT of its
    tail current."""
    sweep = cell == "latch" and state in ("track", "hold")
    deck, devs = _op_deck(pp, corner, cell, "sweep" if sweep else state, clk)
    r = ng.run(deck, f"speed/{pp.point.name}/op_{cell}_"
               f"{'sweep' if sweep else state.replace('=', '')}_{corner}", reuse=True)
    row = -1 if state == "hold" else 0
    i_tail = pp.clock.buffer.i_tail if cell == "clockbuf" else pp.latch.i_tail
    out = {"q": float(r["v(q)"][row]), "qn": float(r["v(qn)"][row]), "devices": {}}
    for d in devs:
        v = {p: float(r[psp(d, p).lower()][row]) for p in OP_PARAMS}
        must = not d.startswith("XMF") and v["ids"] > MUST_SAT * i_tail
        out["devices"][d] = dict(v, must_sat=bool(must), margin=v["vds"] - v["vdss"])
    musts = [x["margin"] for x in out["devices"].values() if x["must_sat"]]
    out["worst_margin"] = min(musts) if musts else float("nan")
    out["swing"] = abs(out["q"] - out["qn"])
    if cell != "latch":
        tails = {"XML3"}
    else:
        tails = {"XML7"} if pp.latch.topology == "stacked" else {"XML5", "XML6"}
    out["i_tail"] = sum(v["ids"] for d, v in out["devices"].items() if d in tails)
    return out


def margin_violations(ops: dict, limit: float = MARGIN_MIN) -> list[str]:
    """Every must-saturate device whose VDS - VDSAT is below ``limit`` in a DC state:
    ``ops`` maps a label (e.g. "tt latch hold") to an :func:`op_state` result; the
    balanced state is a bias point, not a logic state, and is not judged."""
    bad = []
    for label, op in ops.items():
        if label.endswith("balanced"):
            continue
        for d, v in op["devices"].items():
            if v["must_sat"] and not v["margin"] >= limit:
                bad.append(f"{label}: {d} VDS - VDSAT = {v['margin'] * 1e3:+.1f} mV "
                           f"< {limit * 1e3:.0f} mV")
    return bad


def node_caps(op: dict) -> dict:
    """Device capacitance on Q (fF) from a balanced-state op: the drains of the
    sampling (M2) and latching (M4) devices on Q, the latching gate on Q (M3), and the
    fan-out's sampling gate (F1)."""
    d = op["devices"]

    def drain(x):
        return (d[x]["cjd"] + d[x]["cgdol"] + abs(d[x]["cdd"])) * 1e15

    def gate(x):
        return (d[x]["cgg"] + d[x]["cgsol"] + d[x]["cgdol"]) * 1e15
    own = drain("XML2") + drain("XML4") + gate("XML3")
    return {"own": own, "fanout": gate("XMF1"), "total": own + gate("XMF1")}


# --------------------------------------------------------------------------- transients
def _run(deck: str, name: str) -> dict:
    return ng.run(deck, name, reuse=True)


def tran_stop(f: float) -> float:
    """Stop time of a divider transient at clock frequency ``f``: T_PRE for the clock's
    common-mode loop, the settling periods of :func:`fascil.sim.divider.judge` (at least
    2 ns) and N_COUNT + 3 periods."""
    T = 1.0 / f
    return T_PRE + max(N_SETTLE * T, 2e-9) + (N_COUNT + 3) * T


def measure(d: dict, f: float, s_min: float, q: str = "v(sq)", qn: str = "v(sqn)") -> dict:
    """A divider transient's verdict and figures: :func:`fascil.sim.divider.judge` on
    ``q`` / ``qn`` and the DUT's supply current ``i(vdut)`` after T_PRE with the required
    swing ``s_min``; the clock at ``v(ck)`` over the second half (high / low extremes,
    peak-to-peak, and the means of its upper and lower halves)."""
    m = d["time"] >= T_PRE
    t = d["time"][m] - T_PRE
    ok, why, swing, idd, f_out = judge(t, d[q][m], d[qn][m], -d["i(vdut)"][m], f, s_min)
    w = t > t[-1] / 2
    ck = d["v(ck)"][m][w]
    mid = (ck.max() + ck.min()) / 2
    return dict(ok=bool(ok), why=why, swing=swing, i_ma=idd * 1e3,
                ck_high=float(ck.max()), ck_low=float(ck.min()), ck_pp=float(np.ptp(ck)),
                ck_mean_high=float(ck[ck > mid].mean()), ck_mean_low=float(ck[ck <= mid].mean()))


def divider_point(pp, corner, f, data, source="driver", amp=None, tag="drv") -> dict:
    key = f"{f / 1e9:.4f}G" + (f"_a{amp:.4f}" if amp is not None else "")
    d = _run(divider_deck(pp, corner, f, data=data, source=source, amp=amp,
                          t_stop=tran_stop(f)),
             f"speed/{pp.point.name}/{tag}_{corner}/{key}")
    return dict(f=f, **measure(d, f, SWING_FRAC * pp.latch.v_sw))


def fmax_search(point: Callable[[float], dict], what: str, log) -> dict:
    """Bisection on the clock frequency of a divider bench: grow from F_START by F_GROW
    until a failure (or shrink until a pass), then to F_REL.  ``point(f)`` simulates
    the bench at ``f`` and returns at least ``f``, ``ok``, ``why`` and ``i_ma``
    (:func:`divider_point`); ``what`` names the bench in the log and the step limit."""
    steps = Steps(growths(F_START, F_LIMIT, F_GROW) + growths(0.1e9, F_START, F_GROW)
                  + log_halvings(F_GROW, F_REL) + 2, f"{what} fmax")
    f = F_START
    r = point(f)
    lo = hi = None
    if r["ok"]:
        lo = r
        while True:
            steps()
            f *= F_GROW
            r = point(f)
            if not r["ok"]:
                hi = r
                break
            lo = r
    else:
        hi = r
        while f > 0.2e9:
            steps()
            f /= F_GROW
            r = point(f)
            if r["ok"]:
                lo = r
                break
            hi = r
    if lo is None:
        log(f"{what}: divides at no frequency down to {f / 1e9:.2f} GHz")
        return dict(fmax=0.0, first_fail=hi["f"], at_fmax=None, fail=hi)
    while hi["f"] / lo["f"] - 1 > F_REL:
        steps()
        m = math.sqrt(lo["f"] * hi["f"])
        r = point(m)
        if r["ok"]:
            lo = r
        else:
            hi = r
    log(f"{what}: fmax {lo['f'] / 1e9:.2f} GHz (fails {hi['f'] / 1e9:.2f}: "
        f"{hi['why']}), I {lo['i_ma']:.2f} mA")
    return dict(fmax=lo["f"], first_fail=hi["f"], at_fmax=lo, fail=hi)


def fmax(pp, corner, data, log, tag: str = "drv") -> dict:
    """:func:`fmax_search` on the driver-clocked divider of point ``pp``."""
    return fmax_search(lambda f: divider_point(pp, corner, f, data, tag=tag),
                       f"{pp.point.name} {corner}", log)


def grid_check(pp, corner, data, f_top) -> list[dict]:
    return [divider_point(pp, corner, f, data) for f in GRID if f <= f_top]


def sensitivity_search(point: Callable[[float, float], dict], what: str, f_top: float,
                       grid=GRID) -> list[dict]:
    """Per frequency of ``grid``: the smallest ideal sine amplitude (bisection between
    0 and A_MAX to A_RES) at which ``point(f, amp)`` divides, and the amplitude it gives
    at the clock inputs (``ck_pp``); the curve ends after two frequencies above
    ``f_top`` in a row that fail even at A_MAX."""
    rows, misses = [], 0
    for f in grid:
        if misses >= 2:
            break
        top = point(f, A_MAX)
        if not top["ok"]:
            rows.append(dict(f=f, a_min=None, a_pin=None))
            misses += f > f_top
            continue
        misses = 0
        lo, hi = 0.0, A_MAX
        best = top
        steps = Steps(halvings(A_MAX, A_RES) + 1, f"{what} sensitivity")
        while hi - lo > A_RES:
            steps()
            m = round((lo + hi) / 2, 4)
            r = point(f, m)
            if r["ok"]:
                hi, best = m, r
            else:
                lo = m
        rows.append(dict(f=f, a_min=hi, a_pin=best["ck_pp"]))
    return rows


def sensitivity(pp, corner, data, f_top) -> list[dict]:
    """:func:`sensitivity_search` on point ``pp``'s divider, an ideal sine into the
    coupling network / followers, over GRID."""
    return sensitivity_search(lambda f, a: divider_point(pp, corner, f, data, "sine", a, "sens"),
                              f"{pp.point.name} {corner}", f_top)


def _diff_crossings(t, v):
    s = np.sign(v)
    idx = np.where(s[1:] != s[:-1])[0]
    return [(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]), 1 if v[i + 1] > v[i] else -1)
            for i in idx]


def buffer_delay(pp, corner, data) -> dict:
    ui = 400e-12
    bits = [0, 0, 1, 1, 0, 0]
    d = _run(buffer_deck(pp, corner, bits=bits, ui=ui, data=data, t_edge=10e-12),
             f"speed/{pp.point.name}/delay_{corner}")
    t = d["time"]
    xi = _diff_crossings(t, d["v(bi)"] - d["v(bin)"])
    xo = _diff_crossings(t, d["v(bo)"] - d["v(bon)"])
    out = {}
    for sense, key in ((1, "rise"), (-1, "fall")):
        ti = [x for x, s in xi if s == sense]
        to = [x for x, s in xo if s == sense]
        if not ti or not to:
            raise SpeedError(f"{pp.point.name} {corner}: no {key} edge at the buffer")
        out[key] = (to[0] - ti[0]) * 1e12
    out["tpd"] = (out["rise"] + out["fall"]) / 2
    return out


def _rate_swing(pp, corner, data, rate) -> float:
    ui = 1.0 / rate
    bits = [0, 1] * 12
    d = _run(buffer_deck(pp, corner, bits=bits, ui=ui, data=data, t_edge=min(10e-12, ui / 4)),
             f"speed/{pp.point.name}/rate_{corner}/{rate / 1e9:.3f}")
    m = d["time"] > len(bits) * ui / 2
    return float(np.ptp(d["v(bo)"][m]))


def buffer_rate(pp, corner, data, dc_swing, log) -> dict:
    need = RATE_FRAC * dc_swing
    steps = Steps(growths(R_START, R_LIMIT, 1.5) + log_halvings(1.5, R_REL) + 2,
                  f"{pp.point.name} {corner} rate")
    lo, hi, r = None, None, R_START
    while r <= R_LIMIT:
        steps()
        if _rate_swing(pp, corner, data, r) >= need:
            lo = r
            r *= 1.5
        else:
            hi = r
            break
    if lo is None:
        return dict(rate=0.0, need=need)
    if hi is None:
        return dict(rate=lo, need=need, capped=True)
    while hi / lo - 1 > R_REL:
        steps()
        m = math.sqrt(lo * hi)
        if _rate_swing(pp, corner, data, m) >= need:
            lo = m
        else:
            hi = m
    return dict(rate=lo, first_fail=hi, need=need)


def regeneration(pp, corner, clk) -> dict:
    d = _run(latch_hold_deck(pp, corner, clk, 300e-12), f"speed/{pp.point.name}/regen_{corner}")
    t, vd = d["time"], np.abs(d["v(q)"] - d["v(qn)"])
    t1 = t[np.argmax(vd >= 0.02)] if np.any(vd >= 0.02) else None
    t2 = t[np.argmax(vd >= 0.2)] if np.any(vd >= 0.2) else None
    if t1 is None or t2 is None or t2 <= t1:
        return dict(tau_ps=None, why=f"|Q-QN| reached {vd.max() * 1e3:.0f} mV only")
    return dict(tau_ps=(t2 - t1) / math.log(10) * 1e12)


# --------------------------------------------------------------------------- the study
@dataclass
class CornerResult:
    corner: str
    data: tuple[float, float] = (0.0, 0.0)
    clock: tuple[float, float] | None = None
    ops: dict = field(default_factory=dict)
    caps: dict = field(default_factory=dict)
    delay: dict | None = None
    rate: dict | None = None
    regen: dict | None = None
    fmax: dict | None = None
    grid: list = field(default_factory=list)
    sens: list = field(default_factory=list)


def data_levels(pp, corner) -> tuple[float, float]:
    """What a library buffer delivers at the corner: its DC output high and low."""
    op = op_state(pp, corner, "buffer", "IN=1")
    return max(op["q"], op["qn"]), min(op["q"], op["qn"])


def clock_levels(pp, corner, data) -> tuple[float, float]:
    """The clock the driver delivers at the clock inputs for a square input (20 ps
    edges) at the data levels, at LEVELS_F: the mean of V(CK) over its high half-periods
    and over its low ones."""
    r = divider_point(pp, corner, LEVELS_F, data, source="square", tag="levels")
    return r["ck_mean_high"], r["ck_mean_low"]


def study_corner(pp: P.PointPlans, corner: str, log, full: bool = True) -> CornerResult:
    res = CornerResult(corner)
    res.data = data_levels(pp, corner)
    res.clock = clock_levels(pp, corner, res.data)
    for cell, states in (("buffer", ("IN=1", "IN=0")), ("clockbuf", ("IN=1",)),
                         ("latch", ("track", "hold", "balanced"))):
        for s in states:
            res.ops[f"{cell} {s}"] = op_state(pp, corner, cell, s, res.clock)
    res.caps = node_caps(res.ops["latch balanced"])
    log(f"{pp.point.name} {corner}: op done, worst margin "
        f"{min(o['worst_margin'] for k, o in res.ops.items() if k != 'latch balanced') * 1e3:+.0f} mV")
    if corner not in TRAN_CORNERS:
        return res
    res.delay = buffer_delay(pp, corner, res.data)
    dc = res.ops["buffer IN=1"]["swing"]
    res.rate = buffer_rate(pp, corner, res.data, dc, log)
    res.regen = regeneration(pp, corner, res.clock)
    res.fmax = fmax(pp, corner, res.data, log)
    res.grid = grid_check(pp, corner, res.data, res.fmax["fmax"])
    if full:
        res.sens = sensitivity(pp, corner, res.data, res.fmax["fmax"])
    log(f"{pp.point.name} {corner}: delay {res.delay['tpd']:.1f} ps, rate "
        f"{res.rate['rate'] / 1e9:.1f} Gb/s, grid {sum(not g['ok'] for g in res.grid)} failing")
    return res


#: latch-output wiring (fF) of the chosen point's wiring sweep
WIRING_SWEEP = (0.0, 5.0, 10.0, 15.0, 20.0)


def wiring_sweep(name: str, corner: str, log) -> list[dict]:
    """fmax of point ``name`` with each latch-output wiring of WIRING_SWEEP (the other
    budgets unchanged)."""
    rows = []
    data = data_levels(P.plans(name), corner)     # the buffer's levels: no latch wiring
    for c_out in WIRING_SWEEP:
        pp = P.plans(name, wiring=P.WiringBudget(latch_out=c_out))
        r = fmax(pp, corner, data, log, tag=f"wire{c_out:g}")
        rows.append(dict(c_out=c_out, fmax=r["fmax"], first_fail=r["first_fail"]))
    return rows


def result_path(name: str, corner: str) -> Path:
    return OUT / f"{name}_{corner}.json"


def run(names: list[str], jobs: int, log=print, full: bool = True) -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    tasks = [(n, c) for n in names for c in OP_CORNERS]

    def one(task):
        n, c = task
        pp = P.plans(n)
        r = study_corner(pp, c, log, full)
        result_path(n, c).write_text(json.dumps(asdict(r), indent=1, default=float))
        return task
    def sweep(task):
        n, c = task
        rows = wiring_sweep(n, c, log)
        (OUT / f"{n}_{c}_wiring.json").write_text(json.dumps(rows, indent=1))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        list(ex.map(one, tasks))
        if P.CHOSEN in names:
            list(ex.map(sweep, [(P.CHOSEN, c) for c in TRAN_CORNERS]))


def load(name: str, corner: str) -> dict:
    p = result_path(name, corner)
    if not p.is_file():
        raise SpeedError(f"no result {p}: run `make speed-study`")
    return json.loads(p.read_text())


def load_wiring(name: str, corner: str) -> list[dict]:
    p = OUT / f"{name}_{corner}_wiring.json"
    if not p.is_file():
        raise SpeedError(f"no result {p}: run `make speed-study`")
    return json.loads(p.read_text())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--points", default=",".join(p.name for p in P.POINTS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report-only", action="store_true")
    ap.add_argument("--quick", action="store_true", help="no sensitivity curves")
    a = ap.parse_args(argv)
    names = [n for n in a.points.split(",") if n]
    for n in names:
        P.point(n)
    t0 = time.monotonic()
    if not a.report_only:
        run(names, a.jobs, Progress(), full=not a.quick)
        print(f"speed study: {(time.monotonic() - t0) / 60:.1f} min")
    from .speed_report import write
    write(names)
    return 0


if __name__ == "__main__":
    sys.exit(main())
