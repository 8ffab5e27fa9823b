"""Static divide-by-2 measurements: the way the thesis measures its divider chips
("High-Speed MOS ICs for a Signal Processor Input Interface ...", 3.4.1 Static
Frequency Divider Test Chip, 3.5.5 Simulation and Test Results, 3.7.1 Ultra High Speed
Circuit Simulation Results), on ngspice benches.

For every tail-current variant of ``cml_div2`` (catalogue cells cml_div2_<I>u), corner
(tt, ss) and view (``extracted``: klayout-pex 2.5D CC netlist from
:func:`fascil.verify.pex.catalogue_netlist`, MOS with pre_layout=0; ``schematic``: the
hand-written CDL, MOS with the kit default pre_layout=1):

* maximum toggle rate ``fmax``: the highest sine clock frequency at which the output is
  the correct f/2 with the stated swing at the top clock amplitude :data:`A_MAX` of the
  sensitivity search (the upper end of the sensitivity curve, as the thesis reads it),
  found by bisection on :func:`judge`.  (At the designed clock common mode the nominal
  amplitude A_NOM = V_clk divides at no grid frequency: at the clock crossing the four
  clocked tails together carry only about a quarter of their designed current, too little
  for the latches to hold their state, as we read it; see reports/divider.md);
* self-oscillation: clock inputs at the balanced DC level (amplitude 0);
* supplementary: fmax at A_NOM and self-oscillation with the clock common mode raised to
  V(nbias) (:data:`CM_SHIFT_ALT`);
* input sensitivity: at each frequency of the grid, the smallest clock amplitude that
  still divides correctly (bisection on :func:`judge`);
* output swing and DUT supply current at every simulated point.

Bench (:func:`deck`): the divider is supplied from its own source (its current is the
one reported); each output pair drives the input of a schematic ``cml_buf`` of the same
tail current (fan-out of one); that buffer's VB and the clock level come from the sizing's
1:4 mirror reference (``decks.bias_net``), so they follow the corner.  Clocks:
CK/CKN = V(nbias) - V_clk/2 +/- (A/2) sin(2 pi f t): ``A`` is the differential peak
amplitude (= each input's single-ended peak-to-peak); at ``A = V_clk`` a clock input swings
between the designed clock high V(nbias) and low V(nbias) - V_clk.

Pass criterion (:func:`judge`; independent of the state the divider starts in): after
``N_SETTLE`` input periods (at least ``T_SETTLE``), over ``N_COUNT`` input periods, with
the differential output vd = V(Q) - V(QN) and hysteresis thresholds +/- S_MIN/2:

1. exactly N_COUNT/2 rising and N_COUNT/2 falling output transitions (the window
   starts T/2 before the first rising transition after the settling time, so its edges
   fall between the transitions of a locked output whatever its phase);
2. every output period (rising to rising) within 2T (1 +/- PERIOD_TOL);
3. the rising transitions hold one phase against the input: the circular mean resultant
   of their phases modulo 2T is at least PHASE_R (an output near f/2 but not locked
   drifts and fails here);
4. between consecutive transitions |vd| reaches S_MIN (= SWING_FRAC x V_sw): the output
   reaches the stated swing.

Run by ``make char-div`` (mk/chardiv.mk): writes reports/divider.md and
reports/img/divider_sensitivity.png; decks, waveforms and per-task results in
build/sim/divider/ and build/divider/.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..catalog import CELLS, CDL_DIR, ROOT
from ..sizing import catalogue
from ..verify.pex import subckt_ports
from . import decks
from . import ngspice as ng
from .steps import MARGIN, Steps, growths, halvings, log_halvings

BUILD = ROOT / "build"
OUT = BUILD / "divider"
REPORT = ROOT / "reports" / "divider.md"
PLOT = ROOT / "reports" / "img" / "divider_sensitivity.png"

VIEWS = ("extracted", "schematic")
#: nominal clock amplitude: the designed clock swing (clock high - low = V_clk = V_sw)
A_NOM = catalogue.V_SW
#: clock common mode of the supplementary runs: V(nbias) (V_clk/2 above the designed)
CM_SHIFT_ALT = catalogue.V_SW / 2
#: sensitivity search range of the clock amplitude A (V, differential peak)
A_MAX = 0.60
A_RES = 0.005            # absolute resolution of the amplitude search (V)
A_RES_REL = 0.05         # ... or relative to the amplitude, whichever is larger
#: pass criterion
SWING_FRAC = 0.5         # S_MIN = SWING_FRAC * V_sw (single-ended p-p, = vd peak)
N_SETTLE = 8
T_SETTLE = 2e-9
N_COUNT = 16
PERIOD_TOL = 0.05
PHASE_R = 0.99
#: fmax search: start, growth until failure, relative resolution of the bisection
F_START = 1e9
F_GROW = 1.5
F_REL = 0.02
F_LIMIT = 80e9
#: self-oscillation run
T_OSC = 30e-9
T_OSC_SETTLE = 10e-9
OSC_HYST = 0.01
#: sensitivity grid (Hz): 0.5 GHz, 1 GHz, then 1 GHz steps to past the largest fmax
GRID_STEP = 1e9
#: keep every point's waveform (build/sim/divider/<bench>/<point>/out.dat)
KEEP_WAVES = bool(os.environ.get("FASCIL_KEEP_WAVES"))


class DividerError(RuntimeError):
    pass


# --- variants and netlists ---------------------------------------------------------------
def variants() -> list[int]:
    """Tail currents (uA) of the catalogue's rppd cml_div2 cells (cml_div2_<I>u; the rsil
    divider, cml_div2_1000u_rsil, is not a tail-current variant)."""
    return sorted(e.params["i_tail_ua"] for e in CELLS
                  if e.pcell == "cml_div2" and e.params.get("res", "rppd") == "rppd")


def cell_name(i_ua: int) -> str:
    name = f"cml_div2_{i_ua}u"
    if name not in {e.name for e in CELLS}:
        raise DividerError(f"no catalogue cell {name}; divider variants: {variants()} uA")
    return name


def sizing(i_ua: int):
    """The plan the ``cml_div2_<I>u`` latches are drawn from (the catalogue's rppd latch
    plan, :func:`fascil.sizing.catalogue.plan`): V_sw, the clock levels, the mirror."""
    return catalogue.plan(i_ua * 1e-6, "rppd", "latch")


def cdl_to_spice(cdl: Path, out: Path) -> Path:
    """The hand-written CDL as an ngspice netlist: the kit's MOS and resistors are
    subcircuits, so CDL ``M``/``R`` instances become ``X`` instances (nothing else
    changes; the MOS keep the kit default pre_layout=1)."""
    lines = []
    for ln in cdl.read_text().splitlines():
        if ln[:1].upper() in ("M", "R") and len(ln.split()) > 4:
            ln = "X" + ln
        lines.append(ln)
    text = "\n".join(lines) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.is_file() and out.read_text() == text:
        return out
    # written aside and renamed: parallel benches include this file while others call
    # here, and must never read a part of it
    tmp = out.with_name(f".{out.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(text)
    tmp.replace(out)
    return out


def schematic_netlist(cell: str) -> Path:
    return cdl_to_spice(CDL_DIR / f"{cell}.cdl", OUT / "net" / f"{cell}.sch.spice")


def netlist(cell: str, view: str) -> Path:
    if view == "schematic":
        return schematic_netlist(cell)
    if view == "extracted":
        from ..verify.pex import catalogue_netlist
        return catalogue_netlist(cell, "CC", pre_layout=0)
    raise ValueError(f"view must be one of {VIEWS}, not {view!r}")


# --- bench -------------------------------------------------------------------------------
@dataclass(frozen=True)
class Bench:
    i_ua: int
    view: str
    corner: str
    net: Path
    cm_shift: float = 0.0     # clock common mode above V(nbias) - V_clk/2 (V)

    @property
    def cell(self) -> str:
        return f"cml_div2_{self.i_ua}u"

    @property
    def tag(self) -> str:
        cm = f"_cm{self.cm_shift * 1e3:+.0f}" if self.cm_shift else ""
        return f"{self.cell}_{self.view}_{self.corner}{cm}"


def deck(b: Bench, f: float, amp: float, t_stop: float, t_max: float) -> str:
    """One transient bench: sine clock of frequency ``f`` (Hz; 0 = DC) and differential
    peak amplitude ``amp`` (V) around V(nbias) - V_clk/2."""
    if amp < 0 or amp > 1.0:
        raise ValueError(f"clock amplitude {amp} V outside 0 .. 1 V")
    if f < 0:
        raise ValueError(f"clock frequency {f} Hz < 0")
    c = ng.CORNERS[b.corner]
    sz = sizing(b.i_ua)
    lv = sz.levels["tt"]
    vclk = lv.clock_high - lv.clock_low
    load = f"cml_buf_{b.i_ua}u"
    load_net = schematic_netlist(load)
    conn = {"VDD": "vddd", "VSS": "0", "VB": "nbias", "CK": "ck", "CKN": "ckn", "Q": "q",
            "QN": "qn"}
    ports = subckt_ports(b.net, b.cell)
    missing = [p for p in ports if p not in conn]
    if missing or set(conn) - set(ports):
        raise DividerError(f"{b.net}: ports {ports}, bench expects {sorted(conn)}")
    lports = subckt_ports(load_net, load)
    lconn = {"VDD": "vdd", "VSS": "0", "VB": "nbias", "INP": "q", "INN": "qn",
             "OUTP": "lp", "OUTN": "ln"}
    sine = f"{amp / 2:.6g}*sin(2*3.14159265358979*{f:.8g}*time)" if f > 0 else "0"
    bias = [d if isinstance(d, str) else (d.line() if isinstance(d, decks.M)
                                           else "\n".join(d.lines()))
            for d in decks.bias_net(sz.bias)]
    vsw = sz.v_sw
    # KLU: the extracted netlists at ss spend ~85 % of the run in the default sparse
    # solver's factorisation (7x slower than KLU for the same time points and result)
    return (ng.header(f"{b.tag}: divide-by-2 bench f={f:.6g} A={amp:.4g}", c)
            + ".option klu\n"
            + f".include {b.net}\n.include {load_net}\n"
            + f"VDDD vddd 0 dc {c.vdd:g}\nVDD vdd 0 dc {c.vdd:g}\n"
            + "\n".join(bias) + "\n"
            + f"BCK ck 0 V=V(nbias)-{vclk / 2 - b.cm_shift:.6g}+{sine}\n"
            + f"BCKN ckn 0 V=V(nbias)-{vclk / 2 - b.cm_shift:.6g}-{sine}\n"
            + f"XDUT {' '.join(conn[p] for p in ports)} {b.cell}\n"
            + f"XLOAD {' '.join(lconn[p] for p in lports)} {load}\n"
            + f".ic v(q)={c.vdd:g} v(qn)={c.vdd - vsw:g}\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + "option numdgt=8\nsave v(q) v(qn) vddd#branch\n"
            + f"tran {t_max / 4:.4g} {t_stop:.6g} 0 {t_max:.4g}\n"
            + "wrdata out.dat v(q) v(qn) i(VDDD)\n.endc\n.end\n")


# --- judging -----------------------------------------------------------------------------
def crossings(t: np.ndarray, v: np.ndarray, h: float) -> tuple[list[float], list[float]]:
    """Rising (through +h, after being below -h) and falling (through -h, after being
    above +h) crossing times of ``v``, linearly interpolated."""
    rise, fall = [], []
    state = 0 if abs(v[0]) < h else (1 if v[0] > 0 else -1)
    for i in range(1, len(v)):
        if state != 1 and v[i - 1] < h <= v[i]:
            if state == -1:
                rise.append(t[i - 1] + (h - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
            state = 1
        elif state != -1 and v[i - 1] > -h >= v[i]:
            if state == 1:
                fall.append(t[i - 1] + (-h - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
            state = -1
    return rise, fall


@dataclass
class Point:
    """One simulated point."""
    f: float                 # input frequency (Hz)
    amp: float               # clock amplitude (V, differential peak)
    ok: bool
    why: str
    swing: float             # mean single-ended output p-p over the window (V)
    idd: float               # mean divider supply current over the window (A)
    f_out: float             # output frequency from the rising transitions (Hz; 0: none)
    seconds: float


def _window(t: np.ndarray, vd_all: np.ndarray, f: float, s_min: float):
    """The counted window of :func:`judge`: its mask on ``t`` and the rising and
    falling transitions of ``vd_all`` (through +/- s_min/2) inside it."""
    T = 1.0 / f
    t0 = max(N_SETTLE * T, T_SETTLE)
    h = s_min / 2
    # the window starts half an input period before the first rising transition after
    # the settling time, so that its edges fall between the transitions of a locked
    # output whatever its phase
    after = t >= t0
    r_all, f_all = crossings(t[after], vd_all[after], h)
    if not r_all or r_all[0] > t0 + 2 * T * (1 + PERIOD_TOL):
        w0 = t0
    else:
        w0 = r_all[0] - T / 2
    w1 = w0 + N_COUNT * T
    if t[-1] < w1 - 1e-15:
        raise DividerError(f"simulation ends at {t[-1]:.4g} s, window needs {w1:.4g} s")
    m = (t >= w0) & (t <= w1)
    if m.sum() < 10:
        raise DividerError(f"only {m.sum()} time points in the window: simulation too short")
    rise = [x for x in r_all if w0 <= x < w1]
    fall = [x for x in f_all if w0 <= x < w1]
    return m, rise, fall


def _peaks(tw: np.ndarray, vd: np.ndarray, edges: list[float]) -> list[float]:
    """max |vd| between each pair of consecutive transitions."""
    return [float(np.max(np.abs(vd[(tw >= a) & (tw <= b_)])))
            for a, b_ in zip(edges[:-1], edges[1:])]


def judge(t: np.ndarray, vq: np.ndarray, vqn: np.ndarray, idd: np.ndarray, f: float,
          s_min: float) -> tuple[bool, str, float, float, float]:
    """The pass criterion of the module docstring.  Returns (ok, why, swing, idd, f_out)."""
    T = 1.0 / f
    vd_all = vq - vqn
    m, rise, fall = _window(t, vd_all, f, s_min)
    tw, vd = t[m], vd_all[m]
    swing = float(np.ptp(vq[m]))
    i_mean = float(np.trapezoid(idd[m], tw) / (tw[-1] - tw[0]))
    f_out = (len(rise) - 1) / (rise[-1] - rise[0]) if len(rise) > 1 else 0.0
    want = N_COUNT // 2
    if len(rise) != want or len(fall) != want:
        return False, f"{len(rise)} rising/{len(fall)} falling transitions, want {want}", \
            swing, i_mean, f_out
    per = np.diff(rise)
    if np.any(np.abs(per - 2 * T) > PERIOD_TOL * 2 * T):
        return False, f"output period {per.min() / T:.3f}..{per.max() / T:.3f} T, want 2T", \
            swing, i_mean, f_out
    r = abs(np.mean(np.exp(2j * np.pi * np.array(rise) / (2 * T))))
    if r < PHASE_R:
        return False, f"not locked (phase R={r:.3f})", swing, i_mean, f_out
    edges = sorted(rise + fall)
    for (a, b_), peak in zip(zip(edges[:-1], edges[1:]), _peaks(tw, vd, edges)):
        if peak < s_min:
            return False, f"swing below {s_min * 1e3:.0f} mV between {a * 1e9:.3f} and " \
                          f"{b_ * 1e9:.3f} ns", swing, i_mean, f_out
    return True, "divides", swing, i_mean, f_out


def swing_reached(t: np.ndarray, vq: np.ndarray, vqn: np.ndarray, f: float,
                  s_min: float) -> float | None:
    """What criterion 4 of :func:`judge` compares with ``s_min``: the smallest peak
    |V(Q) - V(QN)| between consecutive transitions of the counted window (transitions
    through +/- s_min/2); None with fewer than two transitions in the window."""
    vd_all = vq - vqn
    m, rise, fall = _window(t, vd_all, f, s_min)
    edges = sorted(rise + fall)
    if len(edges) < 2:
        return None
    return min(_peaks(t[m], vd_all[m], edges))


class Runner:
    """Runs the benches of one (variant, view, corner), printing a progress line per
    simulation."""
    counter = 0
    lock = threading.Lock()

    def __init__(self, b: Bench, log=print):
        self.b = b
        self.log = log
        self.points: list[Point] = []
        sz = sizing(b.i_ua)
        self.s_min = SWING_FRAC * sz.v_sw

    def _run(self, f: float, amp: float, t_stop: float, t_max: float, name: str) -> dict:
        t_start = time.monotonic()
        run = f"divider/{self.b.tag}/{name}"
        d = ng.run(deck(self.b, f, amp, t_stop, t_max), run)
        if not KEEP_WAVES:
            (ng.work_dir(run) / "out.dat").unlink()
        return d, time.monotonic() - t_start

    def point(self, f: float, amp: float) -> Point:
        T = 1.0 / f
        t_stop = max(N_SETTLE * T, T_SETTLE) + (N_COUNT + 2.5) * T
        d, sec = self._run(f, amp, t_stop, T / 40, f"f{f / 1e9:.4f}_a{amp * 1e3:.1f}")
        ok, why, swing, idd, f_out = judge(d["time"], d["v(q)"], d["v(qn)"], -d["i(VDDD)"],
                                           f, self.s_min)
        p = Point(f, amp, ok, why, swing, idd, f_out, sec)
        self.points.append(p)
        self._progress(f"f={f / 1e9:7.3f} GHz A={amp * 1e3:5.1f} mV: "
                       f"{'pass' if ok else 'FAIL'} ({why}; swing {swing * 1e3:.0f} mV, "
                       f"I {idd * 1e3:.3f} mA)", sec)
        return p

    def _progress(self, msg: str, sec: float):
        with Runner.lock:
            Runner.counter += 1
            k = Runner.counter
        self.log(f"[{k:4d}] {self.b.tag:34s} {msg} [{sec:.1f} s]")

    # -- measurements --
    def fmax(self, amp: float = A_NOM, f_start: float = F_START, f_rel: float = F_REL) -> dict:
        """Bisection on frequency: the last passing and first failing frequency."""
        if f_start <= 0 or not 0 < f_rel < 1:
            raise ValueError(f"f_start {f_start} Hz must be > 0 and f_rel {f_rel} in (0, 1)")
        lo = f_start
        p = self.point(lo, amp)
        if not p.ok:
            return {"fmax": None, "f_fail": lo, "amp": amp, "why": p.why}
        plo, hi, phi = p, None, None
        f = lo
        # bounded by count: growth to F_LIMIT, then the bisection of a factor F_GROW
        step = Steps(growths(lo, F_LIMIT, F_GROW) + log_halvings(F_GROW, f_rel) + MARGIN,
                     f"{self.b.tag} fmax search")
        while hi is None:
            step()
            f *= F_GROW
            if f > F_LIMIT:
                raise DividerError(f"{self.b.tag}: still dividing at {F_LIMIT / 1e9} GHz")
            q = self.point(f, amp)
            if q.ok:
                lo, plo = f, q
            else:
                hi, phi = f, q
        while (hi - lo) / lo > f_rel:
            step()
            mid = math.sqrt(lo * hi)
            q = self.point(mid, amp)
            if q.ok:
                lo, plo = mid, q
            else:
                hi, phi = mid, q
        return {"fmax": lo, "f_fail": hi, "amp": amp, "swing": plo.swing, "idd": plo.idd,
                "why_fail": phi.why}

    def bracket(self, amp: float, f_pass: float | None, f_fail: float) -> dict | None:
        """Re-measure an earlier :meth:`fmax` result (its ``fmax`` and ``f_fail``; ``fmax``
        None: it failed at its start): the same dict when the point at ``f_pass`` still
        divides and the one at ``f_fail`` still does not, else None (the bracket no longer
        holds: search again)."""
        q = self.point(f_fail, amp)
        if q.ok:
            return None
        if f_pass is None:
            return {"fmax": None, "f_fail": f_fail, "amp": amp, "why": q.why}
        p = self.point(f_pass, amp)
        if not p.ok:
            return None
        return {"fmax": f_pass, "f_fail": f_fail, "amp": amp, "swing": p.swing, "idd": p.idd,
                "why_fail": q.why}

    def self_osc(self) -> dict:
        d, sec = self._run(0.0, 0.0, T_OSC, 5e-12, "osc")
        t, vd = d["time"], d["v(q)"] - d["v(qn)"]
        m = t >= T_OSC_SETTLE
        rise, _ = crossings(t[m], vd[m], OSC_HYST)
        swing = float(np.ptp(d["v(q)"][m]))
        idd = float(np.mean(-d["i(VDDD)"][m]))
        if len(rise) >= 3:
            per = np.diff(rise)
            f_osc = 1.0 / float(np.mean(per))
            msg = f"self-oscillation {f_osc / 1e9:.3f} GHz, swing {swing * 1e3:.0f} mV"
        else:
            f_osc = None
            msg = f"no self-oscillation ({len(rise)} transitions in " \
                  f"{(T_OSC - T_OSC_SETTLE) * 1e9:.0f} ns; vd p-p {np.ptp(vd[m]) * 1e3:.1f} mV)"
        self._progress(msg, sec)
        return {"f_osc": f_osc, "swing": swing, "idd": idd}

    def sensitivity(self, f: float) -> dict:
        """Smallest passing amplitude at ``f`` (bisection between a failing lower and a
        passing upper amplitude); None when A_MAX does not divide."""
        top = self.point(f, A_MAX)
        if not top.ok:
            return {"f": f, "a_min": None, "why": top.why}
        lo, hi, phi = 0.0, A_MAX, top
        # bounded by count: halvings of [0, A_MAX] to A_RES (the coarser relative
        # resolution stops it sooner)
        step = Steps(halvings(A_MAX, A_RES), f"{self.b.tag} amplitude search at "
                     f"{f / 1e9:g} GHz")
        while hi - lo > max(A_RES, A_RES_REL * hi):
            step()
            mid = (lo + hi) / 2
            q = self.point(f, mid)
            if q.ok:
                hi, phi = mid, q
            else:
                lo = mid
        return {"f": f, "a_min": hi, "a_fail": lo, "swing": phi.swing, "idd": phi.idd}


def grid(f_top: float) -> list[float]:
    """0.5 GHz, then GRID_STEP steps up to past ``f_top``."""
    fs = [0.5e9]
    f = GRID_STEP
    while f <= f_top * 1.15 + GRID_STEP:
        fs.append(f)
        f += GRID_STEP
    return fs


# --- tasks -------------------------------------------------------------------------------
def task_file(b: Bench) -> Path:
    return OUT / f"{b.tag}.json"


def run_all(vs: list[int], corners: list[str], views: list[str], jobs: int,
            alt: bool = True) -> None:
    """Netlists (extraction when needed), then per bench fmax and self-oscillation, then
    the sensitivity grids (one grid for every bench, to past the largest f_fail); with
    ``alt``, fmax at A_NOM and self-oscillation at the clock common mode V(nbias) too.
    Each bench's results go to build/divider/<tag>.json."""
    print(f"char-div: variants {vs} uA, corners {corners}, views {views}, {jobs} job(s)",
          flush=True)
    nets = {}
    for i in vs:
        for v in views:
            t1 = time.monotonic()
            nets[(i, v)] = netlist(cell_name(i), v)
            print(f"netlist {cell_name(i)} {v}: {nets[(i, v)]} "
                  f"({time.monotonic() - t1:.0f} s)", flush=True)
    main_b = [Bench(i, v, c, nets[(i, v)]) for i in vs for v in views for c in corners]
    alt_b = [Bench(i, v, c, nets[(i, v)], CM_SHIFT_ALT)
             for i in vs for v in views for c in corners] if alt else []
    runners = {b.tag: Runner(b) for b in main_b + alt_b}
    from .datasheet import layout_sha1
    # the layout the results belong to (the datasheet reuses them while it is unchanged)
    shas = {i: layout_sha1(BUILD / "gds" / f"{cell_name(i)}.gds") for i in vs}
    res: dict[str, dict] = {b.tag: {"i_ua": b.i_ua, "view": b.view, "corner": b.corner,
                                    "cm_shift": b.cm_shift, "netlist": str(b.net),
                                    "gds_sha1": shas[b.i_ua]}
                            for b in main_b + alt_b}

    def first(job):
        kind, b = job
        r = runners[b.tag]
        if kind == "fmax":
            res[b.tag]["fmax"] = r.fmax(A_MAX if b.cm_shift == 0 else A_NOM)
        else:
            res[b.tag]["self_osc"] = r.self_osc()

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        list(ex.map(first, [(k, b) for b in main_b + alt_b for k in ("fmax", "osc")]))
    f_top = max(res[b.tag]["fmax"]["f_fail"] for b in main_b)
    fs = grid(f_top)
    print(f"sensitivity grid: {len(fs)} frequencies {fs[0] / 1e9:g} .. {fs[-1] / 1e9:g} GHz",
          flush=True)

    def one(job):
        b, f = job
        return b.tag, runners[b.tag].sensitivity(f)

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        sens = list(ex.map(one, [(b, f) for b in main_b for f in fs]))
    OUT.mkdir(parents=True, exist_ok=True)
    for b in main_b + alt_b:
        r = res[b.tag]
        r["sens"] = sorted((s_ for tag, s_ in sens if tag == b.tag), key=lambda s_: s_["f"])
        r["points"] = [asdict(p) for p in runners[b.tag].points]
        r["sim_seconds"] = sum(p.seconds for p in runners[b.tag].points)
        task_file(b).write_text(json.dumps(r, indent=1))


def load(vs, corners, views, cm_shift=0.0) -> dict[tuple, dict]:
    out = {}
    for i in vs:
        for v in views:
            for c in corners:
                f = task_file(Bench(i, v, c, Path(), cm_shift))
                if f.is_file():
                    out[(i, v, c)] = json.loads(f.read_text())
    return out


# --- report ------------------------------------------------------------------------------
def _ghz(x) -> str:
    return "–" if x is None else f"{x / 1e9:.2f}"


def _mv(x) -> str:
    return "–" if x is None else f"{x * 1e3:.0f}"


def _ma(x) -> str:
    return "–" if x is None else f"{x * 1e3:.2f}"


def plot(data: dict, corners, views, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(corners), figsize=(5.5 * len(corners), 4.2), sharey=True,
                             squeeze=False)
    colors = {}
    for ax, c in zip(axes[0], corners):
        for (i, v, cc), r in sorted(data.items()):
            if cc != c:
                continue
            col = colors.setdefault(i, f"C{len(colors)}")
            pts = [(s_["f"] / 1e9, s_["a_min"] * 1e3) for s_ in r["sens"] if s_["a_min"]]
            if not pts:
                continue
            x, y = zip(*pts)
            ls, mk = ("-", "o") if v == "extracted" else (":", "s")
            ax.plot(x, y, ls, marker=mk, ms=4, color=col, mfc=col if v == "extracted"
                    else "none", label=f"{i} uA, {v}")
            fm = r["fmax"]["fmax"]
            if fm:
                ax.axvline(fm / 1e9, color=col, ls=ls, lw=0.6, alpha=0.5)
        ax.set_title(f"cml_div2 input sensitivity, {c} ({ng.CORNERS[c].mos}/"
                     f"{ng.CORNERS[c].res}, {ng.CORNERS[c].vdd:g} V, {ng.CORNERS[c].temp:g} C)",
                     fontsize=9)
        ax.set_xlabel("input clock frequency (GHz)")
        ax.axhline(A_MAX * 1e3, color="grey", lw=0.6, ls="--")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("min. clock amplitude, differential peak (mV)")
    axes[0][0].legend(fontsize=7, loc="upper left")
    fig.text(0.01, 0.01, "markers: simulated points (lines only join them; equal curves hide "
             "each other); thin vertical "
             f"lines: fmax at {A_MAX * 1e3:.0f} mV; dashed: search limit", fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


def summary(data: dict, alt: dict) -> list[str]:
    """Findings computed from the results (no number typed in)."""
    L = ["## Summary", ""]
    for v in VIEWS:
        fm = [r["fmax"]["fmax"] for (i, vv, c), r in data.items() if vv == v and
              r["fmax"]["fmax"]]
        if fm:
            L.append(f"* fmax ({v}, A = {A_MAX * 1e3:.0f} mV): {min(fm) / 1e9:.2f} to "
                     f"{max(fm) / 1e9:.2f} GHz over the variants and corners.")
    deg = []
    for (i, v, c), r in data.items():
        sch = data.get((i, "schematic", c))
        if v == "extracted" and sch and r["fmax"]["fmax"] and sch["fmax"]["fmax"]:
            deg.append(1 - r["fmax"]["fmax"] / sch["fmax"]["fmax"])
    if deg:
        L.append(f"* Schematic to extracted: fmax {min(deg):.0%} to {max(deg):.0%} lower "
                 "(the thesis saw 20-30 % from simulation to measurement).")
    passing = [(s_["a_min"], s_["f"]) for r in data.values() for s_ in r.get("sens", [])
               if s_["a_min"]]
    if passing:
        a, f = min(passing)
        L.append(f"* No grid point divides at the designed clock amplitude A = "
                 f"{A_NOM * 1e3:.0f} mV at the designed common mode: the smallest passing "
                 f"amplitude is {a * 1e3:.0f} mV (at {f / 1e9:g} GHz)." if a > A_NOM else
                 f"* Smallest passing amplitude: {a * 1e3:.0f} mV at {f / 1e9:g} GHz.")
    ratio = [r["fmax"]["idd"] / (2 * r["i_ua"] * 1e-6) for r in data.values()
             if r["fmax"].get("idd")]
    if ratio:
        L.append(f"* At A = {A_MAX * 1e3:.0f} mV the clock overdrives the clocked tails: the "
                 f"divider draws {min(ratio):.2f} to {max(ratio):.2f} x its designed 2 I_tail "
                 "at fmax.")
    osc = [r["self_osc"] for r in data.values() if r.get("self_osc")]
    if osc and not any(o["f_osc"] for o in osc):
        frac = [r["self_osc"]["idd"] / (2 * r["i_ua"] * 1e-6) for r in data.values()]
        at_nom = [s_["f"] for r in data.values() for s_ in r.get("sens", [])
                  if s_["a_min"] and s_["a_min"] <= A_NOM]
        tail = ("; a sine clock passes that level at every crossing, which is why it needs "
                "more than the designed amplitude." if not at_nom else
                f"; a sine clock passes that level at every crossing, yet the designed "
                f"amplitude A = {A_NOM * 1e3:.0f} mV divides at the grid frequencies up to "
                f"{max(at_nom) / 1e9:g} GHz in some bench (sensitivity tables).")
        L.append("* No self-oscillation at the designed clock common mode in any bench. With "
                 "both clock inputs at V(nbias) − V_clk/2 the divider draws "
                 f"{min(frac):.2f} to {max(frac):.2f} x 2 I_tail (each of the four clocked "
                 "tails a small part of I_tail), too little for the latches to regenerate "
                 "(our reading)" + tail)
    ao = [r["self_osc"]["f_osc"] for r in alt.values() if r.get("self_osc", {}).get("f_osc")]
    if ao:
        L.append(f"* With the clock common mode at V(nbias) the dividers self-oscillate "
                 f"({min(ao) / 1e9:.2f} to {max(ao) / 1e9:.2f} GHz at the output) and divide "
                 f"at A = {A_NOM * 1e3:.0f} mV, at a higher supply current (table below).")
    return L + [""]


def write(vs, corners, views, report: Path, png: Path, wall: float | None, jobs: int,
          n_sims: int = 0):
    data = load(vs, corners, views)
    alt = load(vs, corners, views, CM_SHIFT_ALT)
    if not data:
        raise DividerError(f"no results in {OUT}: run make char-div")
    plot(data, corners, views, png)
    L = ["# cml_div2: maximum toggle rate, self-oscillation, input sensitivity", "",
         "Written by `make char-div` (fascil/sim/divider.py); do not edit by hand. "
         "Every number is a ngspice transient; the method is in the module docstring.", ""]
    run = OUT / "run.json"
    if wall is not None:
        run.write_text(json.dumps({"wall": wall, "jobs": jobs, "n_sims": n_sims}))
    if run.is_file():
        rj = json.loads(run.read_text())
        L += [f"Run time of `make char-div` (JOBS={rj['jobs']}, extraction of missing netlists "
              "included): "
              f"{rj['wall'] / 60:.0f} min wall, {rj['n_sims']} transient simulations.", ""]
    L += summary(data, alt)
    L += ["## Bench", "",
          "* DUT: `cml_div2_<I>u` (I = tail current of each latch stage). **extracted**: "
          "klayout-pex 2.5D CC netlist of the layout (`fascil.verify.pex`, MOS "
          "pre_layout=0); **schematic**: the hand-written CDL (`cdl/`, MOS kit default "
          "pre_layout=1).",
          "* Load: each output pair drives one schematic `cml_buf_<I>u` (fan-out of one).",
          "* Clock: CK/CKN = V(nbias) − V_clk/2 ± (A/2)·sin(2πft); V(nbias) from the sizing's "
          "1:4 mirror reference at the corner, V_clk = 0.30 V (clock high V(nbias), low "
          "V(nbias) − V_clk, as sized in docs/sizing.md). **A is the differential peak "
          "amplitude** (= each input's single-ended peak-to-peak); A = 300 mV reaches the "
          "designed clock levels at the sine's peaks.",
          f"* Pass (“divides”): after max({N_SETTLE} periods, {T_SETTLE * 1e9:g} ns) of "
          f"settling, over {N_COUNT} input periods: exactly {N_COUNT // 2} rising and "
          f"{N_COUNT // 2} falling transitions of V(Q)−V(QN) through ±S_min/2, every output "
          f"period within 2T ± {PERIOD_TOL:.0%}, rising transitions phase-locked to the input "
          f"(circular resultant ≥ {PHASE_R}), and |V(Q)−V(QN)| reaching S_min = "
          f"{SWING_FRAC:g} × V_sw = {SWING_FRAC * catalogue.V_SW * 1e3:.0f} mV between transitions. "
          "The divider starts from an unbalanced Q/QN (.ic); the criterion does not depend "
          "on which state it settles in.",
          f"* fmax: bisection on frequency (from {F_START / 1e9:g} GHz, ×{F_GROW} until a "
          f"failure, then to {F_REL:.0%}) at A = {A_MAX * 1e3:.0f} mV, the top of the "
          "sensitivity search range: the upper end of the sensitivity curve, as the thesis "
          "reads it. Last passing and first failing frequency are both given.",
          f"* Sensitivity: per grid frequency, bisection on A between 0 and {A_MAX * 1e3:.0f} "
          f"mV to max({A_RES * 1e3:g} mV, {A_RES_REL:.0%}); the smallest passing A is given "
          "(the largest failing one is in build/divider/*.json). '–': no division even at "
          f"{A_MAX * 1e3:.0f} mV.",
          "* Swing: peak-to-peak of V(Q) over the counted window (single-ended); current: "
          "mean divider supply current over the window (both latches).",
          "* Self-oscillation: clock inputs both at the balanced DC level, 30 ns from the "
          "unbalanced start, transitions of V(Q)−V(QN) through ±10 mV counted after 10 ns.",
          ""]
    L += ["## fmax and self-oscillation", "",
          f"fmax at A = {A_MAX * 1e3:.0f} mV, designed clock common mode V(nbias) − V_clk/2.",
          "",
          "| variant | corner | view | fmax (GHz) | first fail (GHz) | swing at fmax (mV) | "
          "I at fmax (mA) | self-osc. out (GHz) | self-osc. swing (mV) | I at DC clock (mA) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for (i, v, c), r in sorted(data.items(), key=lambda kv: (kv[0][0], kv[0][2], kv[0][1])):
        fm, so = r["fmax"], r["self_osc"]
        L.append(f"| {i} uA | {c} | {v} | {_ghz(fm['fmax'])} | {_ghz(fm['f_fail'])} | "
                 f"{_mv(fm.get('swing'))} | {_ma(fm.get('idd'))} | "
                 f"{_ghz(so['f_osc']) if so['f_osc'] else 'none'} | {_mv(so['swing'])} | "
                 f"{_ma(so['idd'])} |")
    L += ["", "### Degradation, schematic → extracted (fmax)", "",
          "| variant | corner | schematic (GHz) | extracted (GHz) | change |", "|---|---|---|---|---|"]
    for i in vs:
        for c in corners:
            a, b = data.get((i, "schematic", c)), data.get((i, "extracted", c))
            if a and b and a["fmax"]["fmax"] and b["fmax"]["fmax"]:
                fa, fb = a["fmax"]["fmax"], b["fmax"]["fmax"]
                L.append(f"| {i} uA | {c} | {_ghz(fa)} | {_ghz(fb)} | {(fb / fa - 1):+.0%} |")
    if alt:
        L += ["", "### Clock common mode at V(nbias) (supplementary)", "",
              f"The same bench with the clock common mode raised by V_clk/2 to V(nbias) (each "
              f"tail then carries about I_tail at the clock crossing): fmax at A = "
              f"{A_NOM * 1e3:.0f} mV and self-oscillation.", "",
              "| variant | corner | view | fmax (GHz) | first fail (GHz) | swing (mV) | I (mA) "
              "| self-osc. out (GHz) | I at DC clock (mA) |", "|---|---|---|---|---|---|---|---|---|"]
        for (i, v, c), r in sorted(alt.items(), key=lambda kv: (kv[0][0], kv[0][2], kv[0][1])):
            fm, so = r["fmax"], r["self_osc"]
            L.append(f"| {i} uA | {c} | {v} | {_ghz(fm['fmax'])} | {_ghz(fm['f_fail'])} | "
                     f"{_mv(fm.get('swing'))} | {_ma(fm.get('idd'))} | "
                     f"{_ghz(so['f_osc']) if so['f_osc'] else 'none'} | {_ma(so['idd'])} |")
    L += ["", "## Input sensitivity", "",
          f"![sensitivity curves]({os.path.relpath(png, report.parent)})", "",
          "Minimum clock amplitude A (mV, differential peak) that divides, with the output "
          "swing (mV) and divider current (mA) at that amplitude. Every entry is a simulated "
          "point; nothing is interpolated.", ""]
    for c in corners:
        keys = [(i, v) for i in vs for v in views if (i, v, c) in data]
        fs = sorted({s_["f"] for (i, v) in keys for s_ in data[(i, v, c)]["sens"]})
        L += [f"### {c}", "", "| f (GHz) | " + " | ".join(f"{i} uA {v[:3]}." for i, v in keys)
              + " |", "|---|" + "---|" * len(keys)]
        for f in fs:
            cells = []
            for i, v in keys:
                s_ = next((x for x in data[(i, v, c)]["sens"] if x["f"] == f), None)
                if s_ is None:
                    cells.append("")
                elif s_["a_min"] is None:
                    cells.append("–")
                else:
                    cells.append(f"{_mv(s_['a_min'])} ({_mv(s_['swing'])}, {_ma(s_['idd'])})")
            L.append(f"| {f / 1e9:g} | " + " | ".join(cells) + " |")
        L.append("")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(L) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variants", nargs="+", type=int, default=None,
                    help="tail currents in uA (default: every cml_div2 in the catalogue)")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(ng.CORNERS))
    ap.add_argument("--views", nargs="+", default=list(VIEWS), choices=VIEWS)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--no-alt", action="store_true",
                    help="skip the supplementary runs at clock common mode V(nbias)")
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report and plot from build/divider/*.json")
    a = ap.parse_args(argv)
    if a.jobs < 1:
        ap.error("--jobs must be at least 1")
    vs = a.variants or variants()
    for i in vs:
        cell_name(i)
    t0 = time.monotonic()
    if not a.report_only:
        run_all(vs, a.corners, a.views, a.jobs, alt=not a.no_alt)
    write(vs, a.corners, a.views, REPORT, PLOT,
          wall=None if a.report_only else time.monotonic() - t0, jobs=a.jobs,
          n_sims=Runner.counter)
    print(f"wrote {REPORT} and {PLOT} ({time.monotonic() - t0:.0f} s)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
