"""Replica bias: the swing of the buffers it biases at tt/ss/ff, with and without it,
and the stability of its loop (cell: fascil/cells/replica_bias.py).

Swing (DC operating point per corner): the catalogue buffer of the bias cell's family
(``cml_buf_<I>u``; its hand CDL, or its extraction with ``--view extracted``) with its
inputs at the data levels (INP = VDD, INN = VDD - V_sw); swing = V(OUTP) - V(OUTN).
Its VB from one of three sources:

* ``fixed``: a fixed voltage, the sizing mirror's V(nbias) at tt (a bias that does not
  follow the corner at all);
* ``mirror``: the sizing's 1:4 mirror reference fed by an ideal constant current
  (``decks.bias_net``; what the functional benches use);
* ``replica``: the ``cml_replica_bias_<I>u`` cell (extracted by default), VREF = VDD -
  V_sw from an ideal source.

Loop (transient per corner and bias-track load C_VB): VDD ramps up in 20 ns (start-up:
the time until VB stays within 2 mV of its final value), then VREF steps up by 10 mV
at T_STEP (VB's settling time to 10 % of the step and its overshoot beyond the new
value, relative to the step).  A loop that oscillates shows a peak-to-peak ripple
before the step.

    python -m fascil.sim.replica [--view extracted|schematic]     (make replica-bias)
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..catalog import ROOT, by_name
from . import ngspice as ng
from .decks import bias_net, netlist as dev_netlist
from .functional import _ports, cell_of, netlist_for, plan

REPORT = ROOT / "reports" / "replica_bias.md"
CELL = "cml_replica_bias_500u"
CORNERS = ("tt", "ss", "ff")
MODES = ("fixed", "mirror", "replica")
C_VB = ("0.05p", "1p", "10p")
T_RAMP, T_STEP, T_END = 20e-9, 2.0e-6, 2.6e-6
V_STEP = 0.01


def _buffer(cell: str) -> str:
    e = by_name(cell)
    return f"cml_buf_{e.params['i_tail_ua']}u"


def _bias(mode: str, corner: ng.Corner, vb_fixed: float | None):
    if mode == "fixed":
        return [f"VVB vb 0 {vb_fixed:.6g}"]
    if mode == "mirror":
        # the mirror of the buffers the cell biases (their plan: the cell's)
        devs = bias_net(plan(cell_of(CELL)).bias)
        text = [d for d in devs if isinstance(d, str)] + \
            [dev_netlist([d for d in devs if not isinstance(d, str)]).rstrip()]
        return [x.replace("nbias", "vb") for x in text]
    return []


def op_deck(mode: str, corner: str, nets: dict, vb_fixed: float | None = None) -> str:
    c = ng.CORNERS[corner]
    v_sw = plan(cell_of(CELL)).v_sw
    buf = _buffer(CELL)
    L = [ng.header(f"{buf} swing, VB from {mode}", c).rstrip(), f".include {nets[buf]}",
         f"VDD vdd 0 {c.vdd:g}", f"VIP inp 0 {c.vdd:g}", f"VIN inn 0 {c.vdd - v_sw:g}"]
    L += _bias(mode, c, vb_fixed)
    if mode == "replica":
        L += [f".include {nets[CELL]}", f"VREF vref 0 {c.vdd - v_sw:g}"]
        cn = {"VDD": "vdd", "VSS": "0", "VB": "vb", "VREF": "vref"}
        L.append(f"XRB {' '.join(cn[p] for p in _ports(nets[CELL], CELL))} {CELL}")
    cn = {"VDD": "vdd", "VSS": "0", "VB": "vb", "INP": "inp", "INN": "inn", "OUTP": "outp",
          "OUTN": "outn"}
    L.append(f"XB {' '.join(cn[p] for p in _ports(nets[buf], buf))} {buf}")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
          "wrdata op.dat v(vb) v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(L) + "\n"


def swing(mode: str, corner: str, nets: dict, vb_fixed: float | None = None) -> tuple[float, float]:
    """(swing V, VB V) of the biased buffer."""
    d = ng.run(op_deck(mode, corner, nets, vb_fixed), f"replica/op_{mode}_{corner}",
               datafile="op.dat")
    return float(d["v(outp)"][0] - d["v(outn)"][0]), float(d["v(vb)"][0])


def tran_deck(corner: str, nets: dict, cvb: str) -> str:
    c = ng.CORNERS[corner]
    v_sw = plan(cell_of(CELL)).v_sw
    buf = _buffer(CELL)
    ramp = f"{T_RAMP * 1e9:g}n"
    vr = c.vdd - v_sw
    L = [ng.header(f"{CELL} start-up and VREF step, C_VB = {cvb}", c).rstrip(),
         f".include {nets[buf]}", f".include {nets[CELL]}",
         f"VDD vdd 0 PWL(0 0 {ramp} {c.vdd:g})",
         f"VIP inp 0 PWL(0 0 {ramp} {c.vdd:g})",
         f"VIN inn 0 PWL(0 0 {ramp} {c.vdd - v_sw:g})",
         f"VREF vref 0 PWL(0 0 {ramp} {vr:.4f} {T_STEP * 1e9:g}n {vr:.4f} "
         f"{T_STEP * 1e9 + 0.5:g}n {vr + V_STEP:.4f})",
         f"CVB vb 0 {cvb}"]
    cn = {"VDD": "vdd", "VSS": "0", "VB": "vb", "VREF": "vref"}
    L.append(f"XRB {' '.join(cn[p] for p in _ports(nets[CELL], CELL))} {CELL}")
    cn = {"VDD": "vdd", "VSS": "0", "VB": "vb", "INP": "inp", "INN": "inn", "OUTP": "outp",
          "OUTN": "outn"}
    L.append(f"XB {' '.join(cn[p] for p in _ports(nets[buf], buf))} {buf}")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          f"tran 0.2n {T_END * 1e9:g}n", "wrdata tr.dat v(vb) v(outp) v(outn)", ".endc",
          ".end"]
    return "\n".join(L) + "\n"


def loop(corner: str, nets: dict, cvb: str) -> dict:
    d = ng.run(tran_deck(corner, nets, cvb), f"replica/tran_{corner}_{cvb}",
               datafile="tr.dat")
    t, vb = d["time"], d["v(vb)"]
    pre = (t > T_STEP - 0.4e-6) & (t < T_STEP)
    fin0 = float(np.mean(vb[pre]))
    off = np.abs(vb - fin0) > 0.002
    t_on = float(t[off & (t < T_STEP)].max()) if np.any(off & (t < T_STEP)) else 0.0
    post = t > T_STEP + 0.5e-9
    fin1 = float(np.mean(vb[t > T_END - 0.1e-6]))
    step = fin1 - fin0
    dev = (vb[post] - fin1) * np.sign(step)
    far = np.abs(vb[post] - fin1) > 0.1 * abs(step)
    t_set = float(t[post][far].max() - T_STEP) if np.any(far) else 0.0
    return {"corner": corner, "cvb": cvb, "startup_ns": t_on * 1e9,
            "ripple_mv": float(np.ptp(vb[pre])) * 1e3, "step_mv": step * 1e3,
            "overshoot": float(max(dev.max(), 0.0) / abs(step)) if step else float("nan"),
            "settle_ns": t_set * 1e9}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="replica bias: swing with and without it")
    ap.add_argument("--view", default="extracted", choices=("extracted", "schematic"))
    ap.add_argument("--buffer-view", default="extracted", choices=("extracted", "schematic"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    buf = _buffer(CELL)
    print(f"replica-bias: netlists of {CELL} ({a.view}) and {buf} ({a.buffer_view})",
          flush=True)
    nets = {CELL: netlist_for(CELL, a.view), buf: netlist_for(buf, a.buffer_view)}
    _s, vb_tt = swing("mirror", "tt", nets)
    jobs = [(m, c) for m in MODES for c in CORNERS]
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        sw = dict(zip(jobs, ex.map(lambda j: swing(j[0], j[1], nets, vb_tt), jobs)))
    for (m, c), (s, vb) in sw.items():
        print(f"swing {m:8s} {c}: {s * 1e3:.1f} mV (VB {vb:.4f} V)", flush=True)
    ljobs = [(c, cv) for c in CORNERS for cv in C_VB]
    print(f"replica-bias: {len(ljobs)} loop transients, {a.jobs} at a time", flush=True)

    def one(j):
        r = loop(j[0], nets, j[1])
        print(f"loop {j[0]} C_VB={j[1]}: start-up {r['startup_ns']:.0f} ns, ripple "
              f"{r['ripple_mv']:.2f} mV, step {r['step_mv']:.2f} mV, overshoot "
              f"{100 * r['overshoot']:.0f} %, settle {r['settle_ns']:.0f} ns", flush=True)
        return r

    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        lp = list(ex.map(one, ljobs))
    wall = time.monotonic() - t0
    v_sw = plan(cell_of(CELL)).v_sw
    L = ["# Replica bias: buffer swing across corners, with and without it", "",
         "Written by `make replica-bias` (fascil/sim/replica.py); do not edit by hand. "
         "The benches are described in the module docstring; the cell in "
         "fascil/cells/replica_bias.py.", "",
         f"Cell: `{CELL}` ({a.view}); biased buffer: `{buf}` ({a.buffer_view}), inputs at "
         f"VDD and VDD - {v_sw:g} V. VREF = VDD - {v_sw:g} V. Run time: {wall:.0f} s wall, "
         f"{a.jobs} jobs.", "",
         "## Swing V(OUTP) - V(OUTN) (mV) and VB (V)", "",
         "| VB from | tt | ss | ff | spread (mV) |", "|---|---|---|---|---|"]
    what = {"fixed": f"fixed {vb_tt:.4f} V (the mirror's tt value)",
            "mirror": "mirror, ideal reference current (the benches' bias)",
            "replica": f"replica bias `{CELL}`"}
    for m in MODES:
        vals = [sw[(m, c)] for c in CORNERS]
        cells = [f"{1e3 * s:.1f} ({vb:.4f})" for s, vb in vals]
        spread = 1e3 * (max(s for s, _ in vals) - min(s for s, _ in vals))
        L.append(f"| {what[m]} | " + " | ".join(cells) + f" | {spread:.1f} |")
    L += ["", "The replica holds the steered current times the load at VDD - VREF; the "
          "buffer's swing is that less the share its off switch still conducts (the "
          "replica's off switch reproduces it, so the two agree).", "",
          "## Loop: start-up and a 10 mV VREF step", "",
          "| corner | C_VB | start-up (ns) | ripple before the step (mV) | VB step (mV) | "
          "overshoot (%) | settling to 10 % (ns) |", "|---|---|---|---|---|---|---|"]
    for r in lp:
        L.append(f"| {r['corner']} | {r['cvb']} | {r['startup_ns']:.0f} | "
                 f"{r['ripple_mv']:.2f} | {r['step_mv']:.2f} | {100 * r['overshoot']:.0f} | "
                 f"{r['settle_ns']:.0f} |")
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text("\n".join(L) + "\n")
    print(f"wrote {a.report}")
    bad = [r for r in lp if r["ripple_mv"] > 1.0]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
