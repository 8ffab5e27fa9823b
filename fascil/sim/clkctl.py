"""Clock-control check (thesis Figures 3.28-3.29, paper Fig. 4): the
chain divider -> phase shifter -> EXOR bit rotator, and the four clock phases it gives.

Bench (one ngspice transient per corner and input frequency):

* ``cml_div2_iq_1000u`` divides the input clock; its master output QM (in phase) and
  slave output Q (a half input period later: 90 degrees of the output) feed
  ``cml_phase_500u`` (D0 = QM, D90 = Q), whose output feeds ``cml_xor_500u``; the
  rotator's output drives a schematic 1 mA CML buffer (a fan-out of one).
* Views: ``extracted`` (klayout-pex 2.5D CC of each cell, MOS pre_layout=0, as the
  functional benches) or ``schematic`` (the hand CDL).
* Clock: the functional benches' source (:func:`fascil.sim.functional.clock_source`):
  square ramps at the data levels through a schematic 1 mA CML buffer, level-shifted to
  the clocked-tail levels (high = V(nbias), low = V(nbias) - V_clk).  VB and the clock
  levels come from the sizing's 1:4 mirror reference at the corner.
* Controls P90 and INV (CMOS levels, ideal sources) step through the four settings
  (P90, INV) = (0, 0), (1, 0), (0, 1), (1, 1) -- nominally 0, 90, 180 and 270 degrees --
  in one run, so the divider keeps one state throughout.  After each switch the bench
  waits ``T_SWITCH`` (the tail gates settle through the pass devices) and then
  measures ``N_MEAS`` output periods.

Measurement, per setting: the rising zero crossings of the rotator's differential
output; their phase against the divider's in-phase output (the rising zero crossings
of V(QM) - V(QMN), the phase shifter's D0) in the same window, as a fraction of the
output period (two input periods), circular mean over the window.  The phase of
setting k is reported relative to setting (0, 0); the **phase error** is that relative
phase minus k x 90 degrees (wrapped to +-180).  The controller's phases are phases of
the divided clock: a divide-by-2 starts in either of two states, 180 degrees apart
against the input, and may change state when disturbed.  So the divider's own phase
against the input clock's rising edges (measured at its CK/CKN) is reported beside
(``div``: relative to setting (0, 0), 0 or 180 degrees): a 180 there says the divider
changed state during the run (the controls switching disturb the bias and the clock
levels, which hang on the bias node), not that the controller chose a wrong phase.
Also per setting: the phase spread (max - min of the crossing phases, i.e. period
jitter in the window), the duty cycle (share of the window with V(OUTP) > V(OUTN)),
the output swing (smallest |V(OUTP) - V(OUTN)| half-way between crossings) and the
chain's supply current.  A setting *passes* when its crossings are all present (one
per output period), the phase error is within ``PHASE_TOL`` degrees and the swing at
least half the designed V_sw.

    python -m fascil.sim.clkctl [--corners tt ss] [--freqs 2e9 3e9] [--view extracted]
    make clock-control      (reports/clock_control.md)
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

import numpy as np

from ..catalog import ROOT
from . import ngspice as ng
from .decks import buffer_net, netlist as dev_netlist
from .functional import (_crossings, _ports, _pwl, bias_lines, cell_of, clock_source,
                         clock_swing, driver, netlist_for, plan)

BUILD = ROOT / "build"
OUT = BUILD / "clkctl"
REPORT = ROOT / "reports" / "clock_control.md"

DIV, PHASE, ROT = "cml_div2_iq_1000u", "cml_phase_500u", "cml_xor_500u"
CHAIN = (DIV, PHASE, ROT)
#: (P90, INV, nominal phase in degrees)
SETTINGS = ((0, 0, 0), (1, 0, 90), (0, 1, 180), (1, 1, 270))
T_START = 2e-9           # divider settling before the first setting
T_SWITCH = 2e-9          # after each control switch
N_MEAS = 6               # output periods measured per setting
TSTEP = 2e-12
PHASE_TOL = 10.0         # degrees: a setting passes within this phase error
#: input clock frequencies of `make clock-control`: the extracted cml_div2_1000u
#: divides up to 3.98 GHz at ss (reports/divider.md, at twice the designed clock
#: amplitude); at 4 GHz the chain fails at ss and gives the 90/270 degree settings
#: 180 degrees off at tt
FREQS = (2e9, 3e9)


class ClockControlError(RuntimeError):
    pass


@dataclass
class Setting:
    p90: int
    inv: int
    nominal: float
    phase: float = math.nan          # degrees of the output period, against V(QM)
    div: float = math.nan            # |V(QM) phase against the input, rel. to (0, 0)|
    rel: float = math.nan            # relative to setting (0, 0)
    error: float = math.nan          # rel - nominal, wrapped to +-180
    spread: float = math.nan         # max - min crossing phase in the window (degrees)
    duty: float = math.nan           # share of the window with OUTP > OUTN
    swing: float = math.nan          # smallest |V(OUTP) - V(OUTN)| between crossings (V)
    crossings: int = 0
    passed: bool = False


@dataclass
class Run:
    corner: str
    f_in: float
    view: str
    settings: list[Setting] = field(default_factory=list)
    i_ma: float = math.nan
    seconds: float = 0.0
    error: str = ""

    @property
    def passed(self) -> bool:
        return not self.error and all(s.passed for s in self.settings)


def timeline(f_in: float, n_meas: int = N_MEAS,
             t_switch: float = T_SWITCH) -> list[tuple[float, float, float]]:
    """(switch time, window start, window end) of every setting (s)."""
    t_out = 2.0 / f_in
    out, t = [], T_START
    for _ in SETTINGS:
        out.append((t, t + t_switch, t + t_switch + n_meas * t_out))
        t += t_switch + n_meas * t_out
    return out


def deck(corner: str, f_in: float, nets: dict[str, Path], n_meas: int = N_MEAS,
         t_switch: float = T_SWITCH, tstep: float = TSTEP) -> str:
    c = ng.CORNERS[corner]
    sz = driver()
    dsz = plan(cell_of(DIV))           # the divider: its clock levels and V_sw
    tl = timeline(f_in, n_meas, t_switch)
    t_end = tl[-1][2]
    t_in = 1.0 / f_in
    # input clock: rising edges at k T_in (ps), from T_in on
    ev = [(0.0, 0)]
    k = 1
    while k * t_in < t_end:
        ev += [(k * t_in * 1e12, 1), ((k + 0.5) * t_in * 1e12, 0)]
        k += 1
    L = [ng.header(f"clock control chain, {corner}, f_in = {f_in / 1e9:g} GHz", c).rstrip()]
    L += [f".include {nets[n]}" for n in CHAIN]
    L += [f"VDD vdd 0 {c.vdd:g}", f"VDUT vddc 0 {c.vdd:g}"]
    L += bias_lines(sz)
    lines, drv = clock_source(ev, c, clock_swing(dsz))
    L += lines
    # controls: CMOS levels, one step per setting
    for pin, idx in (("P90", 0), ("INV", 1)):
        pts = [(0.0, SETTINGS[0][idx])] + [(t_sw * 1e12, s[idx])
                                           for (t_sw, _a, _b), s in zip(tl, SETTINGS)]
        L += [f"V{pin} ct_{pin.lower()} 0 {_pwl(pts, c.vdd, 0.0)}",
              f"V{pin}N ct_{pin.lower()}n 0 {_pwl(pts, c.vdd, 0.0, inv=True)}"]
    conns = {
        DIV: {"CK": "dut_ck", "CKN": "dut_ckn", "Q": "q", "QN": "qn", "QM": "qm",
              "QMN": "qmn"},
        PHASE: {"D0": "qm", "D0N": "qmn", "D90": "q", "D90N": "qn", "P90": "ct_p90",
                "P90N": "ct_p90n", "OUTP": "ph", "OUTN": "phn"},
        ROT: {"D": "ph", "DN": "phn", "INV": "ct_inv", "INVN": "ct_invn", "OUTP": "outp",
              "OUTN": "outn"},
    }
    for name, cn in conns.items():
        cn = {"VDD": "vddc", "VSS": "0", "VB": "nbias", **cn}
        ports = _ports(nets[name], name)
        missing = [p for p in ports if p not in cn]
        if missing:
            raise ClockControlError(f"{nets[name]}: ports {missing} of {name} unconnected")
        L.append(f"X{name.upper()} {' '.join(cn[p] for p in ports)} {name}")
    for d in (drv, buffer_net(sz, "RX", "outp", "outn", "rxp", "rxn")):
        L.append(dev_netlist(d).rstrip())
    # the divider starts in a known state (as the functional bench's .ic)
    L.append(f".ic v(q)={c.vdd - dsz.v_sw:.4g} v(qn)={c.vdd:.4g}")
    vecs = ["v(outp)", "v(outn)", "v(qm)", "v(qmn)", "v(dut_ck)", "v(dut_ckn)", "i(vdut)"]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=8", f"tran {tstep * 1e12:g}p {t_end * 1e12:.1f}p",
          "wrdata tran.dat " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L) + "\n"


def _circ_mean_deg(ph: np.ndarray) -> float:
    a = np.deg2rad(ph)
    return float(np.rad2deg(np.arctan2(np.sin(a).mean(), np.cos(a).mean())) % 360.0)


def _wrap(d: float) -> float:
    return (d + 180.0) % 360.0 - 180.0


def measure(d: dict, f_in: float, v_sw: float, n_meas: int = N_MEAS,
            t_switch: float = T_SWITCH) -> tuple[list[Setting], float]:
    """Settings from the waveforms (module docstring) and the mean supply current."""
    t = d["time"]
    vd = d["v(outp)"] - d["v(outn)"]
    vqm = d["v(qm)"] - d["v(qmn)"]
    t_in, t_out = 1.0 / f_in, 2.0 / f_in
    ck = _crossings(t, d["v(dut_ck)"] - d["v(dut_ckn)"], rising=True)
    ck = ck[ck > t_in / 2]
    if len(ck) < 4:
        raise ClockControlError("no input clock edges at the divider")
    # the input's rising-edge phase (mod T_in), from the measured edges
    ref = _circ_mean_deg(360.0 * (ck % t_in) / t_in) / 360.0 * t_in
    out, divs = [], []
    for (p90, inv, nom), (_sw, w0, w1) in zip(SETTINGS, timeline(f_in, n_meas, t_switch)):
        s = Setting(p90, inv, nom)
        w1 -= t_out / 4              # clear of the next setting's control switch
        sel = (t >= w0) & (t <= w1)
        up = _crossings(t[sel], vd[sel], rising=True)
        s.crossings = len(up)
        s.duty = float(np.mean(vd[sel] > 0)) if sel.any() else math.nan
        # the divider's in-phase output in the window: the phase reference
        qm = _crossings(t[sel], vqm[sel], rising=True)
        if len(qm) < 2:
            divs.append(math.nan)
            out.append(s)
            continue
        divs.append(_circ_mean_deg(360.0 * ((qm - ref) % t_out) / t_out))
        q0 = _circ_mean_deg(360.0 * (qm % t_out) / t_out) / 360.0 * t_out
        if len(up) >= 2:
            ph = 360.0 * ((up - q0) % t_out) / t_out
            s.phase = _circ_mean_deg(ph)
            dev = np.array([_wrap(p - s.phase) for p in ph])
            s.spread = float(dev.max() - dev.min())
            # swing: |vd| half-way between consecutive crossings of either direction
            allc = _crossings(t[sel], vd[sel])
            mids = (allc[:-1] + allc[1:]) / 2
            s.swing = float(np.min(np.abs(np.interp(mids, t, vd)))) if len(mids) else math.nan
        out.append(s)
    base = out[0].phase
    for s, dv in zip(out, divs):
        s.div = abs(_wrap(dv - divs[0]))        # 0 .. 180
        s.rel = (s.phase - base) % 360.0
        s.error = _wrap(s.rel - s.nominal)
        s.passed = (s.crossings >= n_meas - 1 and abs(s.error) <= PHASE_TOL
                    and s.swing >= 0.5 * v_sw)
    i_ma = float(-np.mean(d["i(vdut)"][t > T_START]) * 1e3)
    return out, i_ma


def run(corner: str, f_in: float, view: str = "extracted", *, n_meas: int = N_MEAS,
        t_switch: float = T_SWITCH, tstep: float = TSTEP, tag: str = "") -> Run:
    """One chain transient; ``n_meas``, ``t_switch`` and ``tstep`` shorten it (the
    reduced check in make test)."""
    if n_meas < 2 or t_switch <= 0 or tstep <= 0:
        raise ValueError(f"n_meas={n_meas} (>= 2), t_switch={t_switch}, tstep={tstep} (> 0)")
    t0 = time.monotonic()
    r = Run(corner, f_in, view)
    nets = {n: netlist_for(n, view) for n in CHAIN}
    name = f"clkctl/{view}_{corner}_{f_in / 1e9:g}GHz{tag}"
    try:
        d = ng.run(deck(corner, f_in, nets, n_meas, t_switch, tstep), name,
                   datafile="tran.dat")
        r.settings, r.i_ma = measure(d, f_in, plan(cell_of(ROT)).v_sw, n_meas, t_switch)
    except (ng.NgspiceError, ClockControlError) as exc:
        r.error = str(exc)
    r.seconds = time.monotonic() - t0
    return r


def report(runs: list[Run], wall: float, jobs: int) -> str:
    L = ["# Clock control: divider -> phase shifter -> EXOR bit rotator", "",
         "Written by `make clock-control` (fascil/sim/clkctl.py); do not edit by hand. "
         "The bench and the measurement are described in the module docstring.", "",
         f"Chain: `{DIV}` (QM = in phase, Q = 90 degrees) -> `{PHASE}` -> `{ROT}` -> a "
         "schematic 1 mA CML buffer. Views: " + ", ".join(sorted({r.view for r in runs}))
         + " (extracted: kpex 2.5D CC, MOS pre_layout=0). Clock: square ramps through a "
         "1 mA CML buffer, level-shifted to the clocked-tail levels; VB from the "
         "sizing's mirror reference. Controls P90/INV switched in one run, "
         f"{T_SWITCH * 1e9:g} ns of settling after each switch, then {N_MEAS} output "
         "periods measured.", "",
         "Phase: of the output's rising zero crossings against the divider's in-phase output "
         "(V(QM) - V(QMN) rising), in degrees of the output period, relative to setting "
         "(P90, INV) = (0, 0). Div: the divider's phase against the input clock, relative "
         "to setting (0, 0): 180 means it changed state (module docstring). "
         "Error: relative phase minus the nominal 0/90/180/270. Spread: max - min of the "
         "crossing phases in the window. Pass: every crossing present, "
         f"|error| <= {PHASE_TOL:g} degrees, swing >= V_sw/2.", "",
         "Input clock frequencies: " + ", ".join(f"{f / 1e9:g}" for f in
                                                  sorted({r.f_in for r in runs}))
         + " GHz (`make clock-control CLKCTL_FREQS=...` sets them). The divider's own "
         "limit, the extracted `cml_div2_1000u`'s fmax per corner, is in "
         "reports/divider.md (`make char-div`).", "",
         f"Run time: {wall:.0f} s wall, {len(runs)} transients, {jobs} at a time.", ""]
    head = ("corner", "f_in (GHz)", "view", "P90", "INV", "nominal (deg)", "phase (deg)",
            "error (deg)", "spread (deg)", "duty (%)", "swing (mV)", "div (deg)",
            "I chain (mA)", "")
    L += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in runs:
        if r.error:
            L.append(f"| {r.corner} | {r.f_in / 1e9:g} | {r.view} | - | - | - | - | - | - | - "
                     f"| - | - | - | **failed**: {r.error[:120]} |")
            continue
        for s in r.settings:
            L.append(f"| {r.corner} | {r.f_in / 1e9:g} | {r.view} | {s.p90} | {s.inv} | "
                     f"{s.nominal:g} | {s.rel:.1f} | {s.error:+.1f} | {s.spread:.1f} | "
                     f"{100 * s.duty:.1f} | {1e3 * s.swing:.0f} | {s.div:.0f} | {r.i_ma:.2f} | "
                     f"{'pass' if s.passed else '**FAIL**'} |")
    worst = [abs(s.error) for r in runs if not r.error for s in r.settings]
    if worst:
        L += ["", f"Largest phase error: {max(worst):.1f} degrees; "
              f"{sum(r.passed for r in runs)} of {len(runs)} runs pass every setting."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="clock-control chain: four phases")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--freqs", nargs="+", type=float, default=list(FREQS))
    ap.add_argument("--view", default="extracted", choices=("extracted", "schematic"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    for c in a.corners:
        if c not in ng.CORNERS:
            raise SystemExit(f"corner {c!r}: one of {list(ng.CORNERS)}")
    if any(not f > 0 for f in a.freqs):
        raise SystemExit("--freqs: input clock frequencies in Hz, positive")
    # extract once, before the parallel runs
    for n in CHAIN:
        print(f"clock-control: netlist of {n} ({a.view})", flush=True)
        netlist_for(n, a.view)
    jobs = [(c, f) for c in a.corners for f in a.freqs]
    print(f"clock-control: {len(jobs)} transient(s), {a.jobs} at a time", flush=True)
    t0 = time.monotonic()

    def one(j):
        r = run(j[0], j[1], a.view)
        state = "PASS" if r.passed else "FAIL"
        errs = ", ".join(f"{s.nominal:g}:{s.error:+.1f}" for s in r.settings)
        print(f"{state} {r.corner} {r.f_in / 1e9:g} GHz: {r.error or errs} "
              f"[{r.seconds:.0f} s]", flush=True)
        return r

    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        runs = list(ex.map(one, jobs))
    wall = time.monotonic() - t0
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "runs.json").write_text(json.dumps([asdict(r) for r in runs], indent=1))
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text(report(runs, wall, a.jobs))
    print(f"wrote {a.report}")
    return 0 if all(r.passed for r in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
