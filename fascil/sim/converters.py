"""Converter table: delay of both edges, duty-cycle distortion and
supply current of every CML/CMOS converter of the catalogue, extracted, at tt and ss,
over input frequencies from low to the rate the third DEMUX stage needs.

The rate: the thesis' 1:8 DEMUX ("High-Speed MOS ICs for a Signal Processor Input
Interface ...", 3.5.2 Design of 1:8 DEMUX, 3.6 Full Custom Design of 5 bit (5×4 channel)
10 Gbit/s 1:8 DEMUX; "9.5 Gbit/s 20 Channel 1:8 DEMUX ...", II. Interface Architecture)
is three 1:2 stages at 10, 5 and 2.5 Gbit/s input, clocked at half rate (5 GHz clock in); the
SCFL-to-CMOS interface sits between the second and the third stage, so it carries the
third stage's 2.5 Gbit/s data (a 1010 pattern is a 1.25 GHz square wave) and its
1.25 GHz clock: :data:`F_STAGE3`.  The sweep :data:`FREQS_GHZ` ends there.

Bench: the functional bench of ``fascil.sim.functional`` (one bench framework: the
same drivers, loads, bias and supply) with a square wave on the data input instead of
PRBS bits: a CML input is driven by a schematic 1 mA CML buffer from ideal ramps, a
CMOS input by two schematic inverters; a CML output drives a schematic CML buffer, a
CMOS output one schematic inverter.  DUT: the kpex 2.5D CC netlist of the catalogue
cell (``fascil.verify.pex.catalogue_netlist``, MOS pre_layout=0).

Measured (:func:`measure`), over the last :data:`N_MEAS` input periods of
:data:`N_CYCLES`: the input crossing (differential zero / VDD/2 at the cell's pins) to
the next output crossing (differential zero / VDD/2), for rising and falling output
edges; the duty-cycle distortion DCD = (t_high / T - 1/2) x 100 % of the output; the
mean current of the cell's own supply; the output's lowest and highest value.  A point
where the output does not follow the input edge for edge is reported as failed.

    python -m fascil.sim.converters [--jobs 2] [--corners tt ss] [CELL ...]
    python -m fascil.sim.converters --report-only
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import functional as fn
from . import ngspice as ng

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
OUT = BUILD / "converters"
REPORT = ROOT / "reports" / "converters.md"

#: the third DEMUX stage: 2.5 Gbit/s data, 1.25 GHz clock (see the module docstring)
F_STAGE3 = 1.25e9
FREQS_GHZ = (0.1, 0.3, 0.625, 1.0, 1.25)
#: input periods simulated, and the last ones measured
N_CYCLES = 6
N_MEAS = 3


def converters() -> list[str]:
    """Catalogue converters (the functional bench's CONVERTERS kinds)."""
    from ..catalog import CELLS
    return [e.name for e in CELLS if e.pcell in fn.CONVERTERS]


def square(cell: fn.Cell, f_hz: float, n: int = N_CYCLES) -> fn.Stimulus:
    """A square wave on the cell's data input: first rising edge after one period."""
    if not f_hz > 0:
        raise ValueError(f"frequency {f_hz!r} Hz: must be positive")
    T = 1e12 / f_hz
    st = fn.Stimulus(T, (n + 1) * T)
    ev = [(0.0, 0)]
    for k in range(n):
        ev += [(T + k * T, 1), (T + (k + 0.5) * T, 0)]
    st.events[cell.data_pin] = ev
    return st


def _edges(t, y):
    up = fn._crossings(t, y, rising=True)
    dn = fn._crossings(t, y, rising=False)
    return np.asarray(up), np.asarray(dn)


def measure(t, vin, vout, period: float, t_from: float) -> dict:
    """Delays (ps), DCD (%) from signed input/output waveforms (zero = threshold),
    over [t_from, end] (t and period in ps).  ``ok`` is False, with ``why``, when the
    output does not follow every input edge within half a period."""
    m = t >= t_from
    t, vin, vout = t[m], vin[m], vout[m]
    in_up, in_dn = _edges(t, vin)
    out_up, out_dn = _edges(t, vout)
    res = {"ok": False, "why": "", "t_rise": math.nan, "t_fall": math.nan,
           "dcd": math.nan}

    def follow(ins, outs):
        d = []
        for ti in ins:
            nxt = outs[(outs > ti) & (outs < ti + period / 2)]
            if not len(nxt):
                return None
            d.append(nxt[0] - ti)
        return d

    # edges whose next output edge can still fall inside the window
    in_up = in_up[in_up < t[-1] - period / 2]
    in_dn = in_dn[in_dn < t[-1] - period / 2]
    if not len(in_up) or not len(in_dn):
        res["why"] = "no input edges in the window"
        return res
    dr, df = follow(in_up, out_up), follow(in_dn, out_dn)
    if dr is None or df is None:
        res["why"] = "output misses an input edge (no crossing within T/2)"
        return res
    highs = [f[0] - u for u in out_up for f in [out_dn[out_dn > u][:1]] if len(f)]
    if not highs:
        res["why"] = "no complete output high phase"
        return res
    res.update(ok=True, t_rise=float(np.mean(dr)), t_fall=float(np.mean(df)),
               dcd=float((np.mean(highs) / period - 0.5) * 100))
    return res


def run_point(cell: str, corner: str, f_hz: float, netlist: Path) -> dict:
    c = fn.cell_of(cell)
    if c.kind not in fn.CONVERTERS:
        raise ValueError(f"{cell}: not a converter ({fn.CONVERTERS})")
    st = square(c, f_hz)
    t0 = time.monotonic()
    d = fn.run_tran(c, netlist, corner, st, f"char_{f_hz / 1e9:g}GHz")
    t = d["time"] * 1e12
    vdd = ng.CORNERS[corner].vdd
    if c.cmos_in:
        vin = d["v(dut_a)"] - vdd / 2
    else:
        vin = d["v(dutp_in)"] - d["v(dutn_in)"]
    vout = d["v(outp)"] - (vdd / 2 if c.cmos_out else d["v(outn)"])
    t_from = st.t_end - N_MEAS * st.period - st.period / 4
    r = measure(t, vin, vout, st.period, t_from)
    w = t >= t_from
    vabs = vout + (vdd / 2 if c.cmos_out else 0.0)      # a CMOS output: V(OUT) itself
    r.update(cell=cell, corner=corner, f_ghz=f_hz / 1e9,
             i_ma=float(-np.mean(d["i(vdut)"][w]) * 1e3),
             v_lo=float(np.min(vabs[w])), v_hi=float(np.max(vabs[w])),
             out="CMOS" if c.cmos_out else "CML", seconds=time.monotonic() - t0)
    return r


def _fmt(v, spec=".1f"):
    return "–" if v is None or (isinstance(v, float) and math.isnan(v)) else format(v, spec)


def report(rows: list[dict], seconds: float | None) -> str:
    L = ["# CML/CMOS converters: delay, duty-cycle distortion, supply current", "",
         "Written by `make char-conv` (fascil/sim/converters.py); do not edit by hand. "
         "Every number is an ngspice transient of the extracted cell (kpex 2.5D CC, "
         "MOS pre_layout=0); the method is in the module docstring.", ""]
    if seconds is not None:
        L += [f"Run time of the table (`make char-conv` after its `make cells`, JOBS=2; "
              f"kpex only where a GDS is newer than its netlist): {seconds:.0f} s wall, "
              f"{len(rows)} transients.", ""]
    L += ["## Input rate", "",
          "The thesis' 1:8 DEMUX is three 1:2 stages at 10, 5 and 2.5 Gbit/s input, "
          "clocked at half rate; the SCFL-to-CMOS interface sits between the second and "
          "the third stage (thesis 3.5.1-3.5.3, paper II). The third stage therefore "
          f"needs 2.5 Gbit/s data and a {F_STAGE3 / 1e9:g} GHz clock through the "
          f"converter: a 1010 data pattern and the clock are both {F_STAGE3 / 1e9:g} GHz "
          "square waves. The sweep runs a square wave from "
          f"{FREQS_GHZ[0]:g} GHz to {FREQS_GHZ[-1]:g} GHz.", "",
          "## Bench", "",
          "* cmos2cml: the CMOS input A is driven by two schematic inverters (N 0.74 / "
          "P 1.12 um) from an ideal 20 ps ramp; OUTP/OUTN drive a schematic 1 mA CML "
          "buffer. Input edge: A crossing VDD/2; output edge: V(OUTP) − V(OUTN) "
          "crossing 0.",
          "* cml2cmos_da / _sb: INP/INN come from a schematic 1 mA CML buffer (ideal "
          "20 ps ramps at the data levels into it); OUT drives one schematic inverter "
          "(N 0.74 / P 1.12 um). Input edge: V(INP) − V(INN) crossing 0; output edge: "
          "OUT crossing VDD/2.",
          "* VB (where used) from the 1 mA design's 1:4 mirror reference; the cell on "
          "its own VDD source: I is that source's mean current (the converter only).",
          f"* {N_CYCLES} input periods; the last {N_MEAS} are measured. t_rise / t_fall: "
          "input edge to the output's rising / falling edge. DCD = (output high time / T "
          "− 1/2) × 100 %. Output low / high: differential (CML) or absolute (CMOS) "
          "extremes over the measured periods.", ""]
    for cell in dict.fromkeys(r["cell"] for r in rows):
        mine = [r for r in rows if r["cell"] == cell]
        L += [f"## {cell}", "",
              "| corner | f_in (GHz) | t_rise (ps) | t_fall (ps) | DCD (%) | I_VDD (mA) "
              "| output low / high (V) | |",
              "|---|---|---|---|---|---|---|---|"]
        for r in sorted(mine, key=lambda r: (r["corner"] != "tt", r["f_ghz"])):
            L.append(f"| {r['corner']} | {r['f_ghz']:g} | {_fmt(r['t_rise'])} | "
                     f"{_fmt(r['t_fall'])} | {_fmt(r['dcd'], '+.2f')} | "
                     f"{_fmt(r['i_ma'], '.3f')} | {_fmt(r['v_lo'], '.3f')} / "
                     f"{_fmt(r['v_hi'], '.3f')} | {'' if r['ok'] else 'FAIL: ' + r['why']} |")
        L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="converter table -> reports/converters.md")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--freqs", nargs="+", type=float, default=list(FREQS_GHZ),
                    help="input frequencies (GHz)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", type=Path, default=REPORT)
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report from build/converters/*.json")
    a = ap.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    if a.report_only:
        rows = [json.loads(p.read_text()) for p in sorted(OUT.glob("*.json"))]
        if not rows:
            ap.error(f"no results in {OUT}: run make char-conv")
        a.out.write_text(report(rows, None))
        print(f"wrote {a.out}")
        return 0
    known = converters()
    cells = a.cells or known
    bad = [c for c in cells if c not in known]
    if bad:
        ap.error(f"not converters of the catalogue: {bad}; known: {known}")
    for k in a.corners:
        if k not in ng.CORNERS:
            ap.error(f"corner {k!r}: one of {list(ng.CORNERS)}")
    if any(not f > 0 for f in a.freqs):
        ap.error(f"frequencies must be positive: {a.freqs}")
    from ..verify.pex import catalogue_netlist
    t0 = time.monotonic()
    nets = {}
    for c in cells:
        nets[c] = catalogue_netlist(c, "CC")
        print(f"char-conv: {c}: {nets[c]}", flush=True)
    jobs = [(c, k, f) for c in cells for k in a.corners for f in a.freqs]
    print(f"char-conv: {len(jobs)} transients, {a.jobs} at a time", flush=True)
    rows = []

    def one(j):
        c, k, f = j
        r = run_point(c, k, f * 1e9, nets[c])
        (OUT / f"{c}_{k}_{f:g}GHz.json").write_text(json.dumps(r, indent=1))
        rows.append(r)
        print(f"  [{len(rows)}/{len(jobs)}] {c} {k} {f:g} GHz: "
              f"{'ok' if r['ok'] else 'FAIL ' + r['why']} rise {r['t_rise']:.1f} ps, "
              f"fall {r['t_fall']:.1f} ps, DCD {r['dcd']:+.2f} %, I {r['i_ma']:.3f} mA "
              f"({r['seconds']:.0f} s)", flush=True)
        return r

    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        list(ex.map(one, jobs))
    a.out.write_text(report(rows, time.monotonic() - t0))
    print(f"wrote {a.out} ({time.monotonic() - t0:.0f} s)")
    return 0 if all(r["ok"] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
