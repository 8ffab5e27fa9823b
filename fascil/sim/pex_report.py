"""reports/extracted.md: schematic (hand CDL) against extracted (kpex 2.5D) for every
current-mode cell, at tt and ss, from the functional benches (fascil.sim.functional).

Views:
  schematic         cdl/<cell>.cdl, kit MOS default pre_layout=1, no parasitics
  CC pl0            kpex 2.5D CC netlist, pre_layout=0 on every MOS (the default view)
  CC pl1            the same netlist with the kit default pre_layout=1
  RC pl0            kpex 2.5D RC netlist (wire resistance too), pre_layout=0

Run by ``make pex-report``: it first extracts every cell afresh in CC and RC (kpex's time
per cell goes into the report; a failed RC extraction is reported, not fatal).  Also
measures the current of each cell's tail device at the bench's bias (tail finger
geometry against the mirror reference of the sizing).
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice as ng
from .functional import (BUILD, bias_lines, N_CYCLES, PERIOD_PS, TSTEP_PS, Result, cell_of,
                         check_cell, current_mode_cells, driver, netlist_for)

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "extracted.md"
VIEWS = {"schematic": "schematic", "CC pl0": "extracted-CC-pl0",
         "CC pl1": "extracted-CC-pl1", "RC pl0": "extracted-RC-pl0"}


def _f(x, fmt="{:.1f}"):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else fmt.format(x)


def _pct(a, b):
    return "-" if any(math.isnan(v) for v in (a, b)) or b == 0 else f"{(a / b - 1) * 100:+.0f} %"


def _ok(r: Result) -> str:
    return ("logic ok" if r.logic_ok else "**logic FAIL**") + ", " + \
        ("swing ok" if r.swing_ok else "**swing FAIL**")


def tail_currents(corner: str) -> list[tuple[str, str, float, float]]:
    """(cell, tail device, I at the bench's bias [mA], design I_tail [mA]): each distinct
    tail device of a cell's CDL (gate on VB or a clock) at VGS = V_bias of the sizing's
    mirror (clock high), VDS = 0.5 V."""
    import re
    from ..catalog import by_name
    c = ng.CORNERS[corner]
    sz = driver()
    L = [ng.header(f"tail devices at V_bias, {corner}", c).rstrip(),
         f"VDD vdd 0 {c.vdd:g}"] + bias_lines(sz)
    rows, k = [], 0
    for name in current_mode_cells():
        if cell_of(name).i_tail is None:
            continue        # no tail-current parameter (the converters' self-biased stages)
        seen = set()
        for ln in by_name(name).cdl_path.read_text().splitlines():
            m = re.match(r"^(M\w+)\s+(\S+)\s+(VB|CK|CKN)\s+VSS\s+VSS\s+sg13_lv_nmos\s+(.*)$", ln)
            if not m or m.group(4) in seen:
                continue
            seen.add(m.group(4))
            k += 1
            L += [f"VT{k} t{k} 0 0.5", f"XT{k} t{k} nbias 0 0 sg13_lv_nmos {m.group(4)}"]
            rows.append((name, f"{m.group(1)}: {m.group(4).replace(' m=1', '')}", k,
                         cell_of(name).i_tail * 1e3))
    L += [".nodeset v(nbias)=0.6", ".control", "set num_threads=1", "set wr_singlescale",
          "set wr_vecnames", "op",
          "wrdata op.dat v(nbias) " + " ".join(f"i(vt{k})" for _, _, k, _ in rows),
          ".endc", ".end"]
    d = ng.run("\n".join(L) + "\n", f"pex_report/tails_{corner}", datafile="op.dat")
    vb = float(d["v(nbias)"][0])
    if not 0.2 < vb < c.vdd:
        raise ng.NgspiceError(f"tail-current deck at {corner}: V_bias {vb:g} V, no sane "
                              f"operating point (build/sim/pex_report/tails_{corner})")
    return [(n, dev, float(-d[f"i(vt{k})"][0] * 1e3), it) for n, dev, k, it in rows], vb


def kpex_times(build: Path) -> dict[tuple[str, str], float | None]:
    from ..verify.pex import kpex_seconds
    return {(c, m): kpex_seconds(build / "pex" / c, m)
            for c in current_mode_cells() for m in ("CC", "RC")}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", type=Path, default=REPORT)
    ap.add_argument("--reuse", action="store_true",
                    help="no fresh extraction (the netlists in build/pex, newer than the "
                         "GDS) and the waveforms of an earlier run of the same inputs "
                         "(fascil.sim.ngspice.run reuse): the report again after a failure "
                         "past the benches")
    a = ap.parse_args(argv)
    from ..verify.pex import PexError, catalogue_netlist
    t0 = time.monotonic()
    cells = current_mode_cells()
    ext = [(c, m) for c in cells for m in ("CC", "RC")]
    pex_fail: dict[tuple[str, str], str] = {}
    print(f"pex-report: {len(ext)} fresh extractions, {a.jobs} at a time", flush=True)

    def pex_one(j):
        c, m = j
        try:
            catalogue_netlist(c, m, None, build=BUILD, fresh=not a.reuse)
            print(f"  kpex {c} {m}: ok", flush=True)
        except PexError as exc:
            pex_fail[j] = str(exc)
            print(f"  kpex {c} {m}: FAILED {exc}", flush=True)

    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        list(ex.map(pex_one, ext))
    cc_fail = [c for c in cells if (c, "CC") in pex_fail]
    if cc_fail:
        print(f"pex-report: CC extraction failed for {cc_fail}; no report", flush=True)
        return 1
    jobs = [(c, v, k) for c in cells for v in VIEWS for k in ("tt", "ss")
            if not (v.startswith("RC") and (c, "RC") in pex_fail)]
    print(f"pex-report: {len(jobs)} benches, {a.jobs} at a time", flush=True)
    res: dict[tuple[str, str, str], Result] = {}

    def one(j):
        c, v, k = j
        r = check_cell(c, netlist_for(c, VIEWS[v]), k, tag=VIEWS[v], reuse=a.reuse)
        res[j] = r
        print(f"  [{len(res)}/{len(jobs)}] {c} {v} {k}: {'PASS' if r.passed else 'FAIL'} "
              f"delay {r.delay_ps:.1f} ps, swing {r.swing_min:.3f} V, "
              f"I {r.i_supply_ma:.3f} mA ({r.seconds:.0f} s)", flush=True)

    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        list(ex.map(one, jobs))
    tails = {k: tail_currents(k) for k in ("tt", "ss")}
    times = kpex_times(BUILD)
    wall = time.monotonic() - t0

    L = ["# Current-mode cells: schematic against extracted",
         "",
         "Generated by `make pex-report` (`python -m fascil.sim.pex_report`)"
         " from fresh ngspice runs; do not edit by hand. Benches: `fascil/sim/functional.py`"
         " (docs/extraction.md): inputs from schematic 1 mA CML buffers, clock level-shifted"
         " to the clocked-tail levels (high = V_bias of the sizing's mirror, low = V_bias -"
         " V_clk), each output loaded by a schematic 1 mA CML buffer; expected outputs from"
         " the Verilog model in Icarus.",
         f"Clock period / bit time {PERIOD_PS} ps, {N_CYCLES} cycles, ngspice step"
         f" {TSTEP_PS} ps. Delay: CK rising (differential zero crossing at the cell's pins)"
         " to the next Q crossing (clocked cells), IN to OUT crossing (buffer), mean."
         " Swing: the smallest |V(Q) - V(QN)| over the sampled cycles (the single-ended"
         " swing). I: the cell's mean supply current.",
         (f"Wall time of the benches: {wall:.0f} s with {a.jobs} jobs." if not a.reuse else
          "Written with --reuse: the extraction and the waveforms of the previous run of "
          "the same inputs."),
         "",
         "## Schematic against extracted (CC, pre_layout=0)",
         "",
         "| cell | corner | required swing [V] | delay sch [ps] | delay ext [ps] | change |"
         " swing sch [V] | swing ext [V] | I sch [mA] | I ext [mA] | schematic | extracted |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        for k in ("tt", "ss"):
            s, e = res[(c, "schematic", k)], res[(c, "CC pl0", k)]
            L.append(f"| {c} | {k} | {e.swing_req:.3f} | {_f(s.delay_ps)} | {_f(e.delay_ps)} | "
                     f"{_pct(e.delay_ps, s.delay_ps)} | {_f(s.swing_min, '{:.3f}')} | "
                     f"{_f(e.swing_min, '{:.3f}')} | {_f(s.i_supply_ma, '{:.3f}')} | "
                     f"{_f(e.i_supply_ma, '{:.3f}')} | {_ok(s)} | {_ok(e)} |")
    bufs = [c for c in cells if cell_of(c).kind == "cml_buf"]
    if bufs:
        L += ["", "Buffer DC transfer (differential input swept +-V_sw at the data common mode):",
              "", "| cell | corner | view | gain at balance | offset [mV] | saturated out +/- [V] |",
              "|---|---|---|---|---|---|"]
        for c in bufs:
            for k in ("tt", "ss"):
                for v in ("schematic", "CC pl0"):
                    dc = res[(c, v, k)].dc
                    if dc:
                        L.append(f"| {c} | {k} | {v} | {dc['gain']:.2f} | {dc['offset_mv']:.1f} |"
                                 f" {dc['sat_pos']:.3f} / {dc['sat_neg']:.3f} |")
    L += ["", "## pre_layout of the extracted MOS instances",
          "",
          "The kit's MOS subcircuit adds estimated layout capacitance (longer gate overlap)"
          " unless `pre_layout=0`. Same extracted CC netlist, both settings:",
          "",
          "| cell | corner | delay sch [ps] | delay CC pl0 [ps] | delay CC pl1 [ps] | pl1 vs pl0 |"
          " swing pl0 [V] | swing pl1 [V] |",
          "|---|---|---|---|---|---|---|---|"]
    for c in cells:
        for k in ("tt", "ss"):
            s, p0, p1 = (res[(c, v, k)] for v in ("schematic", "CC pl0", "CC pl1"))
            L.append(f"| {c} | {k} | {_f(s.delay_ps)} | {_f(p0.delay_ps)} | {_f(p1.delay_ps)} | "
                     f"{_pct(p1.delay_ps, p0.delay_ps)} | {_f(p0.swing_min, '{:.3f}')} | "
                     f"{_f(p1.swing_min, '{:.3f}')} |")
    L += ["", "## RC against CC (both pre_layout=0)",
          "",
          "RC adds the wire resistance; the cell's VSS/VDD reach the bench at kpex's port"
          " node, a single point (the pin label), not along the whole rail as in a row.",
          "",
          "| cell | corner | delay CC [ps] | delay RC [ps] | change | swing CC [V] |"
          " swing RC [V] | I CC [mA] | I RC [mA] | RC result |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        if (c, "RC") in pex_fail:
            L.append(f"| {c} | tt, ss | - | - | - | - | - | - | - | kpex RC failed (below) |")
            continue
        for k in ("tt", "ss"):
            cc, rc = res[(c, "CC pl0", k)], res[(c, "RC pl0", k)]
            L.append(f"| {c} | {k} | {_f(cc.delay_ps)} | {_f(rc.delay_ps)} | "
                     f"{_pct(rc.delay_ps, cc.delay_ps)} | {_f(cc.swing_min, '{:.3f}')} | "
                     f"{_f(rc.swing_min, '{:.3f}')} | {_f(cc.i_supply_ma, '{:.3f}')} | "
                     f"{_f(rc.i_supply_ma, '{:.3f}')} | {_ok(rc)} |")
    for c in cells:
        if (c, "RC") in pex_fail:
            L += ["", f"kpex RC on {c} failed its consistency check: "
                  f"{_first_reason(BUILD / 'pex' / c / 'kpex_RC.log')}"]
    L += ["", "## Tail devices at the bench's bias",
          "",
          "Each distinct tail device of the hand CDL (gate on VB, CK or CKN) at VGS = V_bias"
          " (the gate node of the sizing's mirror reference, which is also the clock high"
          " level), VDS = 0.5 V, against the cell's design I_tail:",
          "",
          "| cell | device | corner | V_bias [V] | I [mA] | I_tail [mA] | ratio |",
          "|---|---|---|---|---|---|---|"]
    for k in ("tt", "ss"):
        rows, vb = tails[k]
        for n, dev, i, it in rows:
            L.append(f"| {n} | {dev} | {k} | {vb:.3f} | {i:.3f} | {it:.3f} | {i / it:.2f} |")
    L += ["", "## kpex time per cell", "",
          "klayout-pex 2.5D, one thread, "
          + ("the extractions of the previous run (kpex's LVS step included):" if a.reuse else
             f"the fresh extractions of this run ({a.jobs} at a time on a shared machine; "
             "kpex's LVS step included):"), "",
          "| cell | fingers | CC [s] | RC [s] |", "|---|---|---|---|"]
    for c in cells:
        nf = _fingers(BUILD / "pex" / c / f"{c}.CC.kpex.spice")
        L.append(f"| {c} | {nf} | {_f(times[(c, 'CC')], '{:.0f}')} | "
                 f"{_f(times[(c, 'RC')], '{:.0f}')} |")
    L.append("")
    a.out.write_text("\n".join(L))
    print(f"wrote {a.out} ({wall:.0f} s)", flush=True)
    return 0


def _first_reason(log: Path) -> str:
    """kpex's consistency-check complaint, condensed (first lines after the ERROR)."""
    if not log.is_file():
        return "no log"
    text = log.read_text(errors="replace").splitlines()
    for i, ln in enumerate(text):
        if "inconsistent with" in ln:
            chunk = " ".join(x.strip() for x in text[i + 1:i + 9])
            chunk = chunk.replace("the LVS netlist (--check n to accept it):", "").strip()
            chunk = chunk.lstrip("- ")
            n = sum(1 for x in text if "is not on the" in x)
            return f"{chunk[:300]} ... ({n} device terminals off their net's resistor network)"
    return f"see {log}"


def _fingers(p: Path) -> str:
    if not p.is_file():
        return "-"
    return str(sum(1 for ln in p.read_text().splitlines()
                   if ln.startswith("X") and "sg13_lv_nmos" in ln))


if __name__ == "__main__":
    sys.exit(main())
