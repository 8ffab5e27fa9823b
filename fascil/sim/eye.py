"""2^7-1 PRBS eye through the extracted 1:2 DEMUX: ``make eye``.

Bench (:func:`deck`), one ngspice transient per data rate R and corner:

* DUT: the catalogue DEMUX (``cml_demux12_500u``), klayout-pex 2.5D CC netlist
  (:func:`fascil.verify.pex.catalogue_netlist`, MOS pre_layout=0), on its own supply
  source; ``.option klu`` (as the divider bench).
* Data: PRBS7, polynomial x^7 + x^6 + 1 (:func:`fascil.sim.functional.prbs`, seed
  :data:`SEED`), :data:`N_LEAD` lead-in bits then two whole sequences (254 bits), so each
  output carries every bit of one sequence (127 is odd).  Ideal sources at the data
  levels (VDD, VDD - V_sw) with a ramp of min(20 ps, Tb/5) drive a schematic CML buffer
  (the 1 mA design, as the functional benches); its outputs are D/DN.
* Clock: half rate, f = R/2, a sine as the divider bench drives it (reports/divider.md):
  CK/CKN = V(nbias) - V_clk/2 +/- (A/2) sin(2 pi f (t - t0)) with the divider bench's top
  amplitude A = :data:`CLOCK_AMP` (0.60 V differential peak; at the designed 0.30 V the
  divider latches do not divide at the designed common mode).  Phase: the rising
  crossings of CK - CKN at the centres of the even bits *at the DUT's input*, the
  falling ones at the centres of the odd bits.  The data buffer's delay is measured per
  corner by a short calibration run (:func:`calibrate`) and added; the clock edge to
  data-eye centre offset actually seen at the DUT input is reported for every rate.
* Loads: each output pair drives a schematic CML buffer (fan-out of one).

Expected outputs: after the falling clock edge m (centre of bit 2m+1) Q0 = b[2m] and
Q1 = b[2m+1] (fascil/cells/demux.py, verilog/cml_demux12.v).  Measurement per output
(:func:`measure`), on the differential output vd = V(Q) - V(QN), over the output bits
m = N_LEAD/2 .. N_LEAD/2 + 126 (one whole sequence per output); the output unit
interval is UI = 2 Tb:

* the output's windows start at the falling clock edge plus the median delay to the
  output's transitions; each is sampled at :data:`N_PHASE` phases over one UI;
* eye width: the longest run of phases where every 1 is above 0 V and every 0 below
  (the horizontal opening at the decision threshold), in UI and ps;
* eye height: at the centre of that run, smallest 1 minus largest 0 (mV, differential);
* bit errors: every output bit decided by the sign of vd at that centre phase (the
  phase of largest inner opening if no phase is open) against the expected bit.

A rate passes when both outputs have 0 bit errors.  Sweep per corner
(:data:`RATES_GBPS`, then finer steps): from the lowest rate up until two rates in a row
fail; between the highest passing and the first failing rate one more point at
:data:`REFINE_GBPS` resolution.  The highest error-free rate is the highest rate with
every lower simulated rate also error-free.

Report: reports/demux_eye.md, reports/img/demux_eye_<corner>.png (the eye at a mid rate
and at the highest error-free rate, both outputs).  Waveforms (out.dat) and decks stay
in build/sim/eye/, per-rate results in build/eye/*.json.

    python -m fascil.sim.eye [--corners tt ss] [--jobs 2] [--report-only]
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import ngspice as ng
from .decks import buffer_net, netlist as dev_netlist
from .functional import (RAMP_PS, _pwl, bias_lines, cell_of, clock_swing, driver, out_suffix,
                         plan, prbs)
from .progress import Progress
from .steps import Steps, halvings

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "eye"
REPORT = ROOT / "reports" / "demux_eye.md"
IMG = ROOT / "reports" / "img"

CELL = "cml_demux12_500u"
#: PRBS7 seed (functional.prbs: x^7 + x^6 + 1, 7-bit state)
SEED = 0x5A
PRBS_LEN = 127
#: lead-in bits (outputs still settling; not counted)
N_LEAD = 8
N_BITS = N_LEAD + 2 * PRBS_LEN
#: clock amplitude (V, differential peak): the divider bench's top amplitude
CLOCK_AMP = 0.60
#: first data bit starts here (ps): bias and outputs settle first
T_DATA0_PS = 600.0
#: transient time-step limit per bit and phases per output UI
STEPS_PER_BIT = 25
N_PHASE = 200
#: sweep: data rates (Gb/s) tried from the lowest up; then one refinement step
RATES_GBPS = (2.0, 4.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 16.0, 18.0, 20.0)
REFINE_GBPS = 0.5
#: calibration run: rate (Gb/s) and bits
CAL_GBPS = 2.0
CAL_BITS = 24
CORNERS = ("tt", "ss")


class EyeError(RuntimeError):
    pass


# --- bits and timing -------------------------------------------------------------------------
def bits(n: int = N_BITS, seed: int = SEED) -> list[int]:
    return prbs(n, seed)


@dataclass(frozen=True)
class Timing:
    rate: float                # bit/s
    d_drv_ps: float            # data buffer delay added to the clock phase

    @property
    def tb_ps(self) -> float:
        return 1e12 / self.rate

    @property
    def ramp_ps(self) -> float:
        return min(RAMP_PS, self.tb_ps / 5)

    @property
    def t_ck0_ps(self) -> float:
        """First rising clock crossing: centre of bit 0 at the DUT input."""
        return T_DATA0_PS + 0.5 * self.tb_ps + self.ramp_ps / 2 + self.d_drv_ps

    def t_fall_ps(self, m: int) -> float:
        """Falling clock crossing m (centre of bit 2m + 1)."""
        return self.t_ck0_ps + (2 * m + 1) * self.tb_ps

    def t_end_ps(self, n_bits: int) -> float:
        return self.t_fall_ps(n_bits // 2) + 2 * self.tb_ps


def data_events(b: list[int], tm: Timing) -> list[tuple[float, int]]:
    return [(0.0, b[0])] + [(T_DATA0_PS + j * tm.tb_ps, x) for j, x in enumerate(b)]


# --- deck ------------------------------------------------------------------------------------
def deck(netlist: Path, corner: str, b: list[int], tm: Timing, amp: float = CLOCK_AMP) -> str:
    if corner not in ng.CORNERS:
        raise ValueError(f"corner must be one of {list(ng.CORNERS)}, not {corner!r}")
    if not 0 < amp <= 1.0:
        raise ValueError(f"clock amplitude {amp} V outside (0, 1] V")
    if not 1e8 <= tm.rate <= 1e11:
        raise ValueError(f"data rate {tm.rate:g} bit/s outside 0.1 .. 100 Gb/s")
    from .functional import _ports
    c = ng.CORNERS[corner]
    sz = driver()
    vclk = clock_swing(plan(cell_of(CELL)))
    hi, lo = c.vdd, c.vdd - sz.v_sw
    ev = data_events(b, tm)
    f_ck = tm.rate / 2
    sine = f"{amp / 2:.6g}*sin(2*3.14159265358979*{f_ck:.10g}*(time-{tm.t_ck0_ps:.6g}p))"
    L = [ng.header(f"{CELL} PRBS7 eye, {tm.rate / 1e9:g} Gb/s, {netlist.name}", c).rstrip(),
         ".option klu", f".include {netlist}", f"VDD vdd 0 {c.vdd:g}", f"VDUT vddc 0 {c.vdd:g}"]
    L += bias_lines(sz)
    L += [f"VDI_P dip 0 {_pwl(ev, hi, lo, ramp=tm.ramp_ps)}",
          f"VDI_N din 0 {_pwl(ev, hi, lo, inv=True, ramp=tm.ramp_ps)}",
          f"BCK dut_ck 0 V=v(nbias)-{vclk / 2:.6g}+{sine}",
          f"BCKN dut_ckn 0 V=v(nbias)-{vclk / 2:.6g}-{sine}"]
    drivers = [buffer_net(sz, "DD", "dip", "din", "dutp_in", "dutn_in")]
    conn = {"VDD": "vddc", "VSS": "0", "VB": "nbias", "D": "dutp_in", "DN": "dutn_in",
            "CK": "dut_ck", "CKN": "dut_ckn"}
    for k, (p, n) in enumerate((("Q0", "Q0N"), ("Q1", "Q1N"))):
        s = out_suffix(k)
        conn[p], conn[n] = f"outp{s}", f"outn{s}"
        drivers.append(buffer_net(sz, f"RX{s}", f"outp{s}", f"outn{s}", f"rxp{s}", f"rxn{s}"))
    for d in drivers:
        L.append(dev_netlist(d).rstrip())
    ports = _ports(netlist, CELL)
    missing = [p for p in ports if p not in conn]
    if missing:
        raise EyeError(f"{netlist}: ports {missing} of {CELL} have no bench connection")
    L.append(f"XDUT {' '.join(conn[p] for p in ports)} {CELL}")
    tmax = tm.tb_ps / STEPS_PER_BIT
    vecs = ["v(outp)", "v(outn)", "v(outp1)", "v(outn1)", "v(dutp_in)", "v(dutn_in)",
            "i(vdut)"]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=8", f"tran {tmax:.4g}p {tm.t_end_ps(len(b)):.6g}p 0 {tmax:.4g}p",
          "wrdata out.dat " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L) + "\n"


# --- measurement -----------------------------------------------------------------------------
def _crossings(t, y):
    s = np.sign(y)
    idx = np.where(s[:-1] * s[1:] < 0)[0]
    return t[idx] - y[idx] * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def expected_bits(b: list[int], out: int, ms: range) -> np.ndarray:
    """Output ``out`` (0: Q0, 1: Q1) after falling edge m: b[2m + out]."""
    return np.array([b[2 * m + out] for m in ms])


def out_windows(b_count: int) -> range:
    m0 = N_LEAD // 2
    return range(m0, m0 + PRBS_LEN) if b_count >= N_BITS else range(m0, b_count // 2 - 1)


@dataclass
class OutEye:
    height_mv: float            # inner opening at the sampling phase (<= 0: closed)
    width_ui: float
    width_ps: float
    errors: int
    bits: int
    delay_ps: float             # falling clock edge to the output's transitions (median)
    phase_ui: float             # sampling phase after the window start


def measure(t_ps: np.ndarray, vd: np.ndarray, b: list[int], out: int, tm: Timing,
            ms: range | None = None) -> tuple[OutEye, np.ndarray, np.ndarray]:
    """Eye of one output (see the module doc).  Returns the figures, the folded traces
    (bits x phases, V) and the expected bits."""
    ms = out_windows(len(b)) if ms is None else ms
    ui = 2 * tm.tb_ps
    tf = np.array([tm.t_fall_ps(m) for m in ms])
    if t_ps[-1] < tf[-1] + ui:
        raise EyeError(f"waveform ends at {t_ps[-1]:.0f} ps, the last window needs "
                       f"{tf[-1] + ui:.0f} ps")
    cr = _crossings(t_ps, vd)
    dl = []
    for x in tf:
        k = cr[(cr >= x) & (cr < x + ui)]
        if len(k):
            dl.append(k[0] - x)
    delay = float(np.median(dl)) if dl else 0.0
    ph = np.arange(N_PHASE) * ui / N_PHASE
    traces = np.interp((tf + delay)[:, None] + ph[None, :], t_ps, vd)
    want = expected_bits(b, out, ms)
    ones, zeros = traces[want == 1], traces[want == 0]
    min1 = ones.min(axis=0) if len(ones) else np.full(N_PHASE, np.inf)
    max0 = zeros.max(axis=0) if len(zeros) else np.full(N_PHASE, -np.inf)
    open_ = (min1 > 0) & (max0 < 0)
    best_len, best_start, run = 0, 0, 0
    for i, o in enumerate(open_):
        run = run + 1 if o else 0
        if run > best_len:
            best_len, best_start = run, i - run + 1
    if best_len:
        i_s = best_start + best_len // 2
    else:
        i_s = int(np.argmax(min1 - max0))
    height = float(min1[i_s] - max0[i_s])
    dec = (traces[:, i_s] > 0).astype(int)
    errors = int(np.sum(dec != want))
    w_ui = best_len / N_PHASE
    e = OutEye(height * 1e3, w_ui, w_ui * ui, errors, len(ms), delay, i_s / N_PHASE)
    return e, traces, want


def input_phase_ps(t_ps, vin, tm: Timing) -> float:
    """Mean offset (ps) of the clock's crossings from the data-eye centre at the DUT
    input: each data crossing at the DUT input should lie half a bit from a clock
    crossing; the mean of (clock crossing - bit centre) modulo Tb, centred on 0."""
    cr = _crossings(t_ps, vin)
    cr = cr[cr > T_DATA0_PS]
    if not len(cr):
        return math.nan
    tb = tm.tb_ps
    centre = cr + tb / 2                       # centre of the bit after each crossing
    off = (tm.t_ck0_ps - centre) % tb
    off = np.where(off > tb / 2, off - tb, off)
    return float(np.mean(off))


# --- runs ------------------------------------------------------------------------------------
#: a numbered progress line per simulation
_log = Progress(3)


def netlist() -> Path:
    from ..verify.pex import catalogue_netlist
    return catalogue_netlist(CELL, "CC", pre_layout=0)


def simulate(net: Path, corner: str, tm: Timing, b: list[int], tag: str) -> dict:
    t0 = time.monotonic()
    d = ng.run(deck(net, corner, b, tm), f"eye/{corner}/{tag}")
    d["_seconds"] = time.monotonic() - t0
    return d


def calibrate(net: Path, corner: str) -> float:
    """Data buffer delay (ps): ideal source ramp midpoint to the DUT input's crossing."""
    tm = Timing(CAL_GBPS * 1e9, 0.0)
    b = bits(CAL_BITS)
    d = simulate(net, corner, tm, b, "cal")
    t = d["time"] * 1e12
    cr = _crossings(t, d["v(dutp_in)"] - d["v(dutn_in)"])
    src = [T_DATA0_PS + j * tm.tb_ps + tm.ramp_ps / 2 for j in range(1, len(b))
           if b[j] != b[j - 1]]
    dl = []
    for s in src:
        k = cr[(cr > s) & (cr < s + tm.tb_ps)]
        if len(k):
            dl.append(k[0] - s)
    if len(dl) < len(src) // 2 or not dl:
        raise EyeError(f"{corner}: calibration found {len(dl)} of {len(src)} data edges "
                       f"at the DUT input")
    d_drv = float(np.mean(dl))
    _log(f"{corner}: data buffer delay {d_drv:.1f} ps ({len(dl)} edges) "
         f"[{d['_seconds']:.0f} s]")
    return d_drv


def run_rate(net: Path, corner: str, rate_gbps: float, d_drv: float) -> dict:
    tm = Timing(rate_gbps * 1e9, d_drv)
    b = bits()
    tag = f"r{rate_gbps:06.2f}"
    d = simulate(net, corner, tm, b, tag)
    t = d["time"] * 1e12
    outs = []
    for k in range(2):
        s = out_suffix(k)
        e, _tr, _w = measure(t, d[f"v(outp{s})"] - d[f"v(outn{s})"], b, k, tm)
        outs.append(asdict(e))
    res = {"corner": corner, "rate_gbps": rate_gbps, "clock_ghz": rate_gbps / 2,
           "d_drv_ps": d_drv, "clock_amp": CLOCK_AMP, "seed": SEED,
           "phase_in_ps": input_phase_ps(t, d["v(dutp_in)"] - d["v(dutn_in)"], tm),
           "idd_ma": float(-np.mean(d["i(vdut)"]) * 1e3), "outs": outs,
           "passed": all(o["errors"] == 0 for o in outs), "seconds": d["_seconds"],
           "wave": str(ng.work_dir(f"eye/{corner}/{tag}") / "out.dat")}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{corner}_{tag}.json").write_text(json.dumps(res, indent=1))
    o0, o1 = outs
    _log(f"{corner} {rate_gbps:5.2f} Gb/s: {'pass' if res['passed'] else 'FAIL'}  "
         f"Q0 {o0['height_mv']:6.1f} mV {o0['width_ui']:.2f} UI {o0['errors']} err  "
         f"Q1 {o1['height_mv']:6.1f} mV {o1['width_ui']:.2f} UI {o1['errors']} err  "
         f"[{res['seconds']:.0f} s]")
    return res


def sweep(corner: str, rates=RATES_GBPS) -> list[dict]:
    """The corner's sweep (module doc); results in rate order."""
    net = netlist()
    d_drv = calibrate(net, corner)
    done: list[dict] = []
    fails = 0
    for r in rates:
        res = run_rate(net, corner, r, d_drv)
        done.append(res)
        fails = 0 if res["passed"] else fails + 1
        if fails == 2:
            break
    else:
        if fails == 0:
            _log(f"{corner}: no failure up to {rates[-1]} Gb/s")
    lo, hi = _limit(done)
    # bounded by count: halvings of the bracket to REFINE_GBPS (+1: the rate grid)
    step = Steps(halvings(hi - lo, REFINE_GBPS) + 1 if lo is not None and hi is not None
                 and hi > lo else 0, f"{corner} eye rate refinement")
    while lo is not None and hi is not None and hi - lo > REFINE_GBPS + 1e-9:
        step()
        mid = round((lo + hi) / 2 / REFINE_GBPS) * REFINE_GBPS
        if mid <= lo or mid >= hi:
            break
        done.append(run_rate(net, corner, mid, d_drv))
        done.sort(key=lambda x: x["rate_gbps"])
        lo, hi = _limit(done)
    return sorted(done, key=lambda x: x["rate_gbps"])


def _limit(rs: list[dict]) -> tuple[float | None, float | None]:
    """(highest error-free rate with every lower rate error-free, first failing rate)."""
    lo = hi = None
    for r in sorted(rs, key=lambda x: x["rate_gbps"]):
        if r["passed"] and hi is None:
            lo = r["rate_gbps"]
        elif not r["passed"] and hi is None:
            hi = r["rate_gbps"]
    return lo, hi


# --- report ----------------------------------------------------------------------------------
def load(corners) -> dict[str, list[dict]]:
    out = {}
    for c in corners:
        rs = [json.loads(p.read_text()) for p in sorted(OUT.glob(f"{c}_r*.json"))]
        out[c] = sorted(rs, key=lambda x: x["rate_gbps"])
    return out


def plot(corner: str, rs: list[dict], path: Path) -> list[float]:
    """Eye diagrams of both outputs at a mid rate and at the highest error-free rate
    (re-read from the waveforms in build/).  Returns the two rates."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lo, _hi = _limit(rs)
    if lo is None:
        raise EyeError(f"{corner}: no error-free rate to plot")
    passing = [r["rate_gbps"] for r in rs if r["passed"] and r["rate_gbps"] <= lo]
    mid = min(passing, key=lambda x: abs(x - lo / 2))
    sel = [x for x in (mid, lo)]
    fig, axs = plt.subplots(2, 2, figsize=(10, 6.4), sharey=True)
    col = {0: "C0", 1: "C1"}
    b = bits()
    for row, rate in enumerate(sel):
        r = next(x for x in rs if x["rate_gbps"] == rate)
        wave = Path(r["wave"])
        if not wave.is_file():
            raise EyeError(f"{wave} missing: rerun make eye")
        d = ng.read_wrdata(wave)
        tm = Timing(rate * 1e9, r["d_drv_ps"])
        t = d["time"] * 1e12
        ui = 2 * tm.tb_ps
        for k in range(2):
            s = out_suffix(k)
            vd = d[f"v(outp{s})"] - d[f"v(outn{s})"]
            o = r["outs"][k]
            ax = axs[row][k]
            ph = np.linspace(-0.5 * ui, 1.5 * ui, 400)
            for m in out_windows(len(b)):
                t0 = tm.t_fall_ps(m) + o["delay_ps"]
                ax.plot(ph / ui, np.interp(t0 + ph, t, vd) * 1e3, color=col[k], lw=0.4,
                        alpha=0.35, antialiased=False)
            ax.axhline(0, color="k", lw=0.5)
            ax.axvline(o["phase_ui"], color="C3", lw=0.6, ls="--")
            ax.set_title(f"{corner}, {rate:g} Gb/s in, Q{k} ({rate / 2:g} Gb/s): "
                         f"{o['height_mv']:.0f} mV, {o['width_ui']:.2f} UI, "
                         f"{o['errors']} err", fontsize=8)
            ax.set_xlabel("output UI (2 Tb) after falling CK edge + CK->Q delay", fontsize=8)
            if k == 0:
                ax.set_ylabel("V(Q) - V(QN) (mV)", fontsize=8)
            ax.tick_params(labelsize=7)
    fig.suptitle(f"{CELL}, extracted (kpex CC), {corner}: PRBS7 (x^7+x^6+1, seed "
                 f"0x{SEED:02X}), {PRBS_LEN} bits per output", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return sel


def report(corners, wall: tuple[float, float] | None = None) -> str:
    data = load(corners)
    L = ["# cml_demux12: 2^7-1 PRBS eye through the extracted DEMUX", "",
         "Written by `make eye` (fascil/sim/eye.py); do not edit by hand. Every figure is "
         "from an ngspice transient of the kpex 2.5D CC netlist (MOS pre_layout=0) of "
         f"`{CELL}`; the bench and the measurement are in the module docstring.", ""]
    if wall is not None:
        L += [f"Run time of `make eye` (EYE_JOBS=2, after `make cells`): {wall[0] / 60:.0f} min "
              f"wall, of which {wall[1] / 60:.1f} min kpex extraction of the DEMUX.", ""]
    L += ["## Bench", "",
          f"* Data: PRBS7, x^7 + x^6 + 1, seed 0x{SEED:02X}, {N_LEAD} lead-in bits + "
          f"2 x {PRBS_LEN} bits, through a schematic 1 mA CML buffer (ramp min(20 ps, "
          f"Tb/5) at its input).",
          f"* Clock: half rate, sine, differential peak amplitude {CLOCK_AMP * 1e3:.0f} mV "
          "around V(nbias) - V_clk/2 (the divider bench's drive, reports/divider.md); "
          "rising crossings at the even bits' centres, falling at the odd bits', at the "
          "DUT input (data buffer delay calibrated per corner).",
          "* Outputs: each loaded by a schematic CML buffer. Q0 = the bit of the rising "
          "edge, Q1 = the bit of the falling edge; both change after the falling edge.",
          f"* Per output {PRBS_LEN} bits (one whole sequence). Output UI = 2 Tb. Eye "
          "width: horizontal opening at 0 V (every 1 above, every 0 below). Eye height: "
          "inner vertical opening (differential, mV) at the centre of that opening. Bit "
          "errors: sign at that phase against the known sequence.",
          "* 'in phase': clock crossing minus data-eye centre at the DUT input (mean, ps).",
          ""]
    for c in corners:
        rs = data.get(c, [])
        if not rs:
            L += [f"## {c}", "", "no results (run make eye)", ""]
            continue
        lo, hi = _limit(rs)
        L += [f"## {c}", ""]
        L.append(f"Highest error-free rate: **{lo:g} Gb/s** (clock {lo / 2:g} GHz)"
                 + (f"; first failing rate {hi:g} Gb/s." if hi is not None else
                    "; no failure in the sweep.") if lo is not None else
                 "No error-free rate in the sweep.")
        L += ["", "| rate (Gb/s) | clock (GHz) | Tb (ps) | Q0 height (mV) | Q0 width (UI) "
              "| Q0 width (ps) | Q0 errors | Q1 height (mV) | Q1 width (UI) | Q1 width (ps) "
              "| Q1 errors | in phase (ps) | I_DUT (mA) | result |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rs:
            o0, o1 = r["outs"]
            cells = [f"{r['rate_gbps']:g}", f"{r['clock_ghz']:g}",
                     f"{1e3 / r['rate_gbps']:.1f}"]
            for o in (o0, o1):
                cells += [f"{o['height_mv']:.0f}" if o["width_ui"] > 0 else
                          f"closed ({o['height_mv']:.0f})",
                          f"{o['width_ui']:.2f}", f"{o['width_ps']:.0f}",
                          f"{o['errors']}/{o['bits']}"]
            cells += [f"{r['phase_in_ps']:+.1f}", f"{r['idd_ma']:.2f}",
                      "pass" if r["passed"] else "FAIL"]
            L.append("| " + " | ".join(cells) + " |")
        if lo is not None:
            png = IMG / f"demux_eye_{c}.png"
            sel = plot(c, rs, png)
            L += ["", f"![{c} eye at {sel[0]:g} and {sel[1]:g} Gb/s](img/{png.name})", ""]
        L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="PRBS7 eye sweep of the extracted 1:2 DEMUX")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report-only", action="store_true")
    a = ap.parse_args(argv)
    bad = [c for c in a.corners if c not in ng.CORNERS]
    if bad:
        ap.error(f"unknown corner(s) {bad}; known: {list(ng.CORNERS)}")
    if a.jobs < 1:
        ap.error("--jobs must be >= 1")
    t0 = time.monotonic()
    if not a.report_only:
        for p in OUT.glob("*.json"):
            if p.name.split("_")[0] in a.corners:
                p.unlink()
        t_x = time.monotonic()
        netlist()                   # extract once before the corners run in parallel
        t_x = time.monotonic() - t_x
        print(f"eye: {CELL}, corners {a.corners}, {a.jobs} at a time", flush=True)
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            list(ex.map(sweep, a.corners))
    wall = None if a.report_only else (time.monotonic() - t0, t_x)
    if a.report_only and REPORT.is_file():
        m = [ln for ln in REPORT.read_text().splitlines() if ln.startswith("Run time")]
        text = report(a.corners)
        if m:
            text = text.replace("## Bench", m[0] + "\n\n## Bench", 1)
    else:
        text = report(a.corners, wall)
    REPORT.write_text(text)
    print(f"wrote {REPORT}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
