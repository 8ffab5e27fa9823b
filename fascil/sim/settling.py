"""Where the latch family's swing goes at ss: settling against DC, and which capacitance.

``make settle-diag`` runs the functional bench of ``fascil.sim.functional`` (the same
stimulus, drivers, loads, samples and required swing as tests/test_cml_extracted.py) on
the extracted netlist of each cell and on copies of it with one thing changed, and
writes reports/settling.md:

* ``extracted``: kpex CC, pre_layout=0, as the tests run it;
* ``schematic``: the hand CDL (pre_layout=1, no wiring);
* ``no wiring C``: every extracted coupling/ground capacitor (``Cext``) removed: the
  devices and the drawn source/drain areas only;
* ``no Q-QN C``: only the capacitors between the two output nets removed (a coupling
  between complementary nets is a Miller-doubled load on each);
* ``pair xF``: a fraction F of the switching/latching pair fingers kept (every gate that
  is not a clock or VB), as a pair sized for a lower gain would draw them, the wiring as
  extracted;
* ``pair xF, wiring xG, no Q-QN C``: the same with every capacitor scaled by G, the ratio of the
  row's finger count with the smaller pairs to the drawn one (the buses are as long as
  the row), and no Q-QN coupling.

The variants are measurements on modified netlists, not layouts: they bound what a
change of the sizing or of the layout could give.  Per run the report gives the
smallest swing at the samples 0.45 T after a rising CK edge and at those 0.45 T after a
falling one (track and hold of a D-latch; the slave's track and hold in a divider),
the required swing and the CK->Q delay.  The
output nets' extracted capacitance is summed per neighbour net.  Decks and data go to
build/sim/functional/ and build/pex/<cell>/<cell>.<variant>.spice.

    python -m fascil.sim.settling [--corners ss] [--jobs 2] [CELL ...]
"""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import functional as fn
from . import ngspice as ng

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "settling.md"
DEFAULT_CELLS = ("cml_dlatch_1000u_rsil", "cml_div2_1000u_rsil", "cml_div2_500u",
                 "cml_dlatch_1000u")
CLOCK_GATES = ("CK", "CKN", "VB")


def _join(text: str) -> list[str]:
    return text.replace("\n+", " ").split("\n")


def _cap(tok: str) -> float:
    m = re.fullmatch(r"([-+\d.eE]+)([fpn]?)", tok)
    if not m:
        raise ValueError(f"capacitance {tok!r} not understood")
    return float(m.group(1)) * {"f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}[m.group(2)]


def node_caps(netlist: Path, nets: tuple[str, ...]) -> dict[str, dict[str, float]]:
    """Per output net: extracted capacitance [fF] to each neighbour net."""
    out: dict[str, dict[str, float]] = {n: defaultdict(float) for n in nets}
    for ln in _join(netlist.read_text()):
        f = ln.split()
        if not f or not f[0].upper().startswith("C") or len(f) < 4:
            continue
        a, b, c = f[1], f[2], _cap(f[3])
        if a in out:
            out[a][b] += c
        if b in out:
            out[b][a] += c
    return out


def pair_fingers(netlist: Path) -> tuple[int, int]:
    """(pair fingers, all MOS fingers) of an extracted netlist."""
    pair = total = 0
    for ln in _join(netlist.read_text()):
        f = ln.split()
        if f and f[0].upper().startswith("X") and "sg13_lv_nmos" in f:
            total += 1
            pair += f[2] not in CLOCK_GATES
    return pair, total


def variant(netlist: Path, out: Path, *, cext: float = 1.0, qqn: float = 1.0,
            pair_keep: float = 1.0, outs: tuple[str, str] = ("Q", "QN")) -> Path:
    """Copy of ``netlist`` with capacitors scaled by ``cext`` (those between the two
    ``outs`` nets by ``cext * qqn``) and a fraction ``pair_keep`` of every non-clock
    gate net's fingers kept (evenly spread)."""
    if not 0 < pair_keep <= 1:
        raise ValueError(f"pair_keep={pair_keep}: must be in (0, 1]")
    kept: dict[str, int] = defaultdict(int)
    lines = []
    for ln in _join(netlist.read_text()):
        f = ln.split()
        if f and f[0].upper().startswith("X") and "sg13_lv_nmos" in f and \
                f[2] not in CLOCK_GATES and pair_keep < 1:
            c = kept[f[2]]
            kept[f[2]] = c + 1
            if math.floor((c + 1) * pair_keep + 1e-9) == math.floor(c * pair_keep + 1e-9):
                continue
        elif f and f[0].upper().startswith("C") and len(f) >= 4 and (cext != 1 or qqn != 1):
            k = cext * (qqn if {f[1], f[2]} == set(outs) else 1.0)
            ln = f"{f[0]} {f[1]} {f[2]} {_cap(f[3]) * k:.6g}f"
        lines.append(ln)
    out.write_text("\n".join(lines))
    return out


def sample_swings(cell: str, tag: str, corner: str) -> tuple[float, float]:
    """Smallest |Q - QN| at the samples 0.45 T after a rising and after a falling CK
    edge (just before the next edge), from the bench's data file."""
    c = fn.cell_of(cell)
    st = fn.stimulus(c.kind)
    dat = ng.work_dir(f"functional/{cell}_{tag}_{corner}") / "tran.dat"
    head = dat.open().readline().split()
    d = np.loadtxt(dat, skiprows=1)
    t = d[:, head.index("time")] * 1e12
    v = d[:, head.index("v(outp)")] - d[:, head.index("v(outn)")]
    early, late = [], []
    for ts in st.samples:
        phase = ((ts - st.ck_rise[0]) % st.period) / st.period
        (early if phase < 0.5 else late).append(abs(float(np.interp(ts, t, v))))
    return min(early), min(late)


def runs_for(cell: str, keep: float) -> list[tuple[str, str, dict]]:
    """(label, tag, variant kwargs or None for the schematic) of one cell."""
    return [("extracted", "extracted", {}),
            ("schematic", "schematic", None),
            ("no wiring C", "sd_nocap", {"cext": 0.0}),
            ("no Q-QN C", "sd_noqqn", {"qqn": 0.0}),
            (f"pair x{keep:.2f}", "sd_pair", {"pair_keep": keep}),
            (f"pair x{keep:.2f}, wiring x{{g:.2f}}, no Q-QN C", "sd_pairwire",
             {"pair_keep": keep, "qqn": 0.0, "cext": "row"})]


#: the ``pair xF`` variants keep the fraction of the pair a request for this much less
#: gain than the stage's (fascil.sizing.catalogue.LATCH_GAIN) would draw
GAIN_STEP = 0.2


def pair_ratio(cell: str) -> float:
    """W of the pair a request for the stage's gain less GAIN_STEP gives (the sizing's
    pair, :func:`fascil.sizing.catalogue.sized`) over the drawn pair (the cell's plan)
    (rppd: gain 1.3 against 1.5; rsil: 1.1 against 1.3)."""
    from ..sizing import catalogue
    c = fn.cell_of(cell)
    drawn = catalogue.plan(c.i_tail, c.res, "latch").m_switch
    low = catalogue.sized(c.i_tail, c.res, "latch",
                          gain=catalogue.LATCH_GAIN[c.res] - GAIN_STEP).m_switch
    return min(1.0, round(low.w / drawn.w, 3))


def run(cells, corners, jobs: int, log=print) -> list[dict]:
    from ..verify.pex import catalogue_netlist
    jobs_list = []
    for cell in cells:
        net = catalogue_netlist(cell, "CC", build=fn.BUILD)
        keep = pair_ratio(cell)
        npair, ntot = pair_fingers(net)
        g = (ntot - npair * (1 - keep)) / ntot
        for label, tag, kw in runs_for(cell, keep):
            if kw is None:
                path = fn.schematic_netlist(cell, fn.BUILD)
            elif not kw:
                path = net
            else:
                kw = dict(kw)
                if kw.get("cext") == "row":
                    kw["cext"] = g
                    label = label.format(g=g)
                path = variant(net, net.with_name(f"{cell}.{tag}.spice"), **kw)
            for corner in corners:
                jobs_list.append((cell, corner, label, tag, path))
    log(f"settle-diag: {len(jobs_list)} bench(es), {jobs} at a time")

    def one(j):
        cell, corner, label, tag, path = j
        t0 = time.monotonic()
        r = fn.check_cell(cell, path, corner, tag=tag)
        early, late = sample_swings(cell, tag, corner)
        row = dict(cell=cell, corner=corner, label=label, passed=r.passed, logic=r.logic_ok,
                   early=early, late=late, req=r.swing_req, delay=r.delay_ps,
                   i_ma=r.i_supply_ma)
        log(f"{'PASS' if r.passed else 'FAIL'} {cell} {corner} {label}: after rise {early:.3f} V, "
            f"after fall {late:.3f} V, required {r.swing_req:.3f} V, delay {r.delay_ps:.0f} ps "
            f"[{time.monotonic() - t0:.0f} s]")
        return row

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(one, jobs_list))


def write_report(rows: list[dict], cells, path: Path = REPORT, seconds: float = 0.0):
    from ..verify.pex import catalogue_netlist
    L = ["# Latch family at ss: settling and output capacitance", "",
         "Generated by `make settle-diag` (`python -m fascil.sim.settling`); do not edit by "
         "hand. The functional bench of tests/test_cml_extracted.py (1 GHz clock, inputs "
         "from schematic 1 mA rppd buffers, outputs loaded by one, required swing the "
         "spec's swing.functional) on the extracted netlist and on modified "
         "copies of it (module docstring: the variants bound what a change could give, they "
         "are not layouts). After rise / after fall: smallest swing at the samples 0.45 T "
         "after a rising / a falling CK edge.", "",
         f"Wall time: {seconds:.0f} s.", "",
         "| cell | corner | netlist | after rise [V] | after fall [V] | required [V] | CK->Q [ps] "
         "| I [mA] | result |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        res = "pass" if r["passed"] else ("FAIL (swing)" if r["logic"] else "FAIL (logic)")
        L.append(f"| {r['cell']} | {r['corner']} | {r['label']} | {r['early']:.3f} | "
                 f"{r['late']:.3f} | {r['req']:.3f} | {r['delay']:.0f} | {r['i_ma']:.3f} | "
                 f"{res} |")
    L += ["", "Extracted capacitance of the output nets (fF, total and the largest "
          "neighbours; `$n` are internal nets: the source nodes and the master's outputs):",
          ""]
    for cell in cells:
        caps = node_caps(catalogue_netlist(cell, "CC", build=fn.BUILD), ("Q", "QN"))
        npair, ntot = pair_fingers(catalogue_netlist(cell, "CC", build=fn.BUILD))
        for net, nb in caps.items():
            top = sorted(nb.items(), key=lambda kv: -kv[1])[:5]
            L.append(f"- {cell} {net}: {sum(nb.values()):.1f} fF; "
                     + ", ".join(f"{k.replace(chr(92), '')} {v:.1f}" for k, v in top)
                     + f" ({npair} pair fingers of {ntot})")
    path.write_text("\n".join(L) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="settling/capacitance diagnosis of the latches")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", nargs="+", default=["ss"])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    for c in a.corners:
        if c not in fn.ng.CORNERS:
            ap.error(f"corner {c!r}: one of {list(fn.ng.CORNERS)}")
    cells = a.cells or list(DEFAULT_CELLS)
    for c in cells:
        k = fn.cell_of(c).kind
        if k not in ("cml_dlatch", "cml_dff", "cml_div2"):
            ap.error(f"{c}: a latch-family cell (dlatch, dff, div2) is needed, not {k}")
    t0 = time.monotonic()
    rows = run(cells, a.corners, a.jobs)
    write_report(rows, cells, a.report, time.monotonic() - t0)
    print(f"wrote {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
