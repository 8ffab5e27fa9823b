"""Datasheet of the current-mode cells: reports/datasheet.md and
reports/datasheet.csv, per current-mode catalogue cell and corner (tt, ss).

Catalogue-driven: every catalogue entry whose PCell is a current-mode one (``cml_*``) or a
mixed cell (the CML/CMOS converters) gets a row per corner (:func:`datasheet_cells`).  A
cell of a kind the functional benches (:mod:`fascil.sim.functional`) do not know gets its
area and a note saying so, and its measured columns stay empty.

Per cell and corner, on the extracted netlist (kpex 2.5D CC, MOS pre_layout=0, the
functional benches' default view):

* **nominal bench** (:func:`fascil.sim.functional.check_cell` at its 1000 ps clock period /
  bit time, 8 cycles): pass against the Verilog model, the swing (smallest single-ended
  |V(Q) - V(QN)| over the samples; for a CMOS output |V(OUT) - VDD/2|), the delay (CK edge
  to Q, IN to OUT: the functional bench's mean), the cell's mean supply current; power =
  that current x the corner's VDD (the current of the cell's own supply source; bias
  reference, drivers and loads are outside it);
* **maximum rate**:
  - ``cml_div2_<I>u`` (the divider's tail-current variants): fmax of ``make char-div``
    (extracted, sine clock of 600 mV differential peak; :mod:`fascil.sim.divider`): taken
    from build/divider/ when it was measured on the same layout (its ``gds_sha1``), else
    searched here with the same :meth:`fascil.sim.divider.Runner.fmax`;
  - every other cell: the shortest clock period / bit time at which the same functional
    bench still passes (model match at every sample with the bench's required swing: the
    DC swing less 5 %), by halving the period from 1000 ps until a failure (floor
    :data:`MIN_PERIOD_PS`) and bisecting to :data:`PERIOD_REL`; and the same search with
    the looser criterion of the divider (model match, swing at every sample at least
    :data:`LOOSE_FRAC` of the full swing).  The rate is 1 / period: the clock frequency of
    clocked cells (the DEMUX's data rate is twice it), the bit rate of buffers and
    converters;
* **area**: the built GDS's bounding box (build/gds, ``make cells``).

Comparison with the kit (:func:`kit_divider`): a divide-by-2 made of the kit's
``sg13g2_dfrbp_1`` (its own SPICE netlist from libs.ref/sg13g2_stdcell/spice, schematic:
no extraction), Q_N fed back to D, RESET_B high, CLK from an ideal rail-to-rail square
wave through two schematic inverters, Q and Q_N each loaded by one inverter; maximum
toggle rate by the divider's own criterion (:func:`fascil.sim.divider.judge`, with
|V(Q) - V(Q_N)| reaching :data:`KIT_SWING_FRAC` x VDD, the same fraction of the full
differential swing as our S_min = 0.5 V_sw) and the same frequency search; supply current
of the flip-flop at 1 GHz and at its fmax; area from the kit's LEF.

Results are cached per cell and corner in build/datasheet/*.json, keyed by the SHA-1 of
the GDS's geometry (:func:`layout_sha1`; the kit netlist's SHA-1 for
the comparison) and :data:`METHOD`; `make
datasheet` reruns whatever is missing or stale, with a progress line per simulation, and
then writes reports/datasheet.md, reports/datasheet.csv and reports/datasheet_brackets.json
(every search's last passing and first failing point, exact); ``--report-only`` writes
them from the results and refuses missing ones.

Regenerated in CI: ``--seeded`` measures everything afresh (nothing cached is
read; the 1000 ps bench may reuse the waveform of the test suite's identical run, same
inputs by :func:`fascil.sim.ngspice.inputs_key`), with every search started at its
committed bracket (reports/datasheet_brackets.json): the point on the passing side must
still pass and the one on the failing side still fail -- two simulations a search instead
of eight to twelve.  A bracket that no longer holds is searched again from the start, so
the figure moves and the comparison with the committed files fails.  ``--compare``
compares the written files with the committed ones (exit 1 on any difference, with a
diff).  The full searches from the start are `make datasheet`'s.
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import io
import json
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..paths import kit_dir
from . import ngspice as ng
from .progress import Progress
from .steps import MARGIN, Steps, growths, log_halvings

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
OUT = BUILD / "datasheet"
REPORTS = ROOT / "reports"
REPORT_MD = REPORTS / "datasheet.md"
REPORT_CSV = REPORTS / "datasheet.csv"
REPORT_BRACKETS = REPORTS / "datasheet_brackets.json"
#: where CI's seeded regeneration keeps its results and writes its files
CHECK_OUT = BUILD / "ci" / "datasheet"
CORNERS = ("tt", "ss")
#: bump when a measurement changes: cached results of another method are rerun
METHOD = 2
#: functional-bench rate search: start, floor and relative resolution of the period
START_PERIOD_PS = 1000.0
MIN_PERIOD_PS = 40.0
PERIOD_REL = 0.05
#: the looser rate criterion: swing at the samples >= this fraction of the full swing
LOOSE_FRAC = 0.5
#: the kit comparison
KIT_CELL = "sg13g2_dfrbp_1"
KIT_COMMON_F = 1e9          # the common frequency of the power comparison (Hz)
#: pass threshold of the kit divider: |V(Q) - V(Q_N)| must reach this fraction of VDD,
#: the same fraction of the full differential output as our dividers' S_min = 0.5 V_sw
KIT_SWING_FRAC = 0.5
#: the clock source's 10-90 % edge before the two driving inverters (fraction of T)
KIT_EDGE_FRAC = 0.1

CSV_FIELDS = ["cell", "pcell", "corner", "vdd_v", "i_tail_ua", "functional_1ghz",
              "swing_v", "swing_req_v", "i_supply_ma", "power_mw", "delay_ps", "delay_of",
              "max_rate_ghz", "rate_bound", "rate_of", "rate_method", "max_rate_loose_ghz",
              "rate_loose_bound", "rate_loose_method", "width_um",
              "height_um", "area_um2", "note"]


class DatasheetError(RuntimeError):
    pass


#: a numbered progress line per simulation
log = Progress(4)


# --- the catalogue ------------------------------------------------------------------------
def datasheet_cells() -> list:
    """Every current-mode (cml_*) or mixed catalogue entry, in catalogue order."""
    from ..catalog import CELLS
    return [e for e in CELLS if e.pcell.startswith("cml_") or e.mixed]


def benched(entry) -> bool:
    """The functional benches know the cell (fascil.sim.functional.current_mode_cells)."""
    from .functional import current_mode_cells
    return entry.name in current_mode_cells()


def is_div_variant(entry) -> bool:
    from .divider import variants
    return (entry.pcell == "cml_div2" and entry.params.get("res", "rppd") == "rppd"
            and entry.params.get("i_tail_ua") in variants())


def sha1(path: Path) -> str:
    return hashlib.sha1(Path(path).read_bytes()).hexdigest()


def layout_sha1(gds: Path) -> str:
    """SHA-1 of a GDS file's geometry, whatever the order its shapes were written in and
    whenever: per layer, the merged polygons of the top cell (flattened) and its texts,
    each sorted.  Equal for the same layout written again (`make cells` rewrites every
    GDS with the time of writing, and PDKMaster writes shapes in an order that varies
    from run to run), different as soon as a shape or a label moves."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{gds}: {len(tops)} top cells, want one")
    top = tops[0]
    h = hashlib.sha1(f"{top.name} dbu={ly.dbu:g}".encode())
    for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer,
                                                         ly.get_info(i).datatype)):
        info = ly.get_info(li)
        reg = kdb.Region(top.begin_shapes_rec(li))
        reg.merge()
        polys = sorted(str(p_) for p_ in reg.each())
        texts = sorted(f"{t.string}@{t.x},{t.y}" for t in
                       kdb.Texts(top.begin_shapes_rec(li)).each())
        if polys or texts:
            h.update(f"L{info.layer}/{info.datatype}:".encode())
            h.update("|".join(polys).encode())
            h.update(("T" + "|".join(texts)).encode())
    return h.hexdigest()


def gds_of(cell: str, build: Path = BUILD) -> Path:
    p = build / "gds" / f"{cell}.gds"
    if not p.is_file():
        raise DatasheetError(f"{p} missing: run make cells")
    return p


def area(cell: str, build: Path = BUILD) -> tuple[float, float]:
    """(width, height) in um of the built cell's bounding box."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds_of(cell, build)))
    box = ly.cell(cell).dbbox()
    return round(box.width(), 4), round(box.height(), 4)


def rate_of(pcell: str) -> str:
    """What the rate column of a cell counts."""
    if pcell in ("cml_buf", "cmos2cml", "cml2cmos_da", "cml2cmos_sb"):
        return "bit rate (Gb/s)"
    if pcell == "cml_demux12":
        return "clock (GHz); data 2x"
    if pcell == "cml_div2":
        return "input clock (GHz)"
    return "clock (GHz)"


def delay_of(pcell: str) -> str:
    if pcell == "cml_demux12":
        return "CK fall to Q0"
    if pcell in ("cml_dlatch", "cml_dff", "cml_div2"):
        return "CK rise to Q"
    return "IN to OUT"


# --- per-cell measurements ----------------------------------------------------------------
def result_file(cell: str, corner: str, out: Path = OUT) -> Path:
    return out / f"{cell}_{corner}.json"


def _fresh(path: Path, key: dict) -> dict | None:
    if not path.is_file():
        return None
    r = json.loads(path.read_text())
    return r if all(r.get(k) == v for k, v in key.items()) else None


def _save(path: Path, res: dict) -> dict:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{threading.get_ident()}")
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(path)
    return res


def _bench(cell: str, corner: str, net: Path, period: float):
    from .functional import PERIOD_PS, check_cell
    # the nominal bench is the test suite's (tests/test_cml_extracted.py: same tag, same
    # deck): its waveform is read when that run left it
    nominal = period == PERIOD_PS
    r = check_cell(cell, net, corner, tag="extracted" if nominal else f"ds_p{period:.2f}",
                   period=period, reuse=nominal)
    log(f"{cell:22s} {corner} T={period:7.2f} ps: {'pass' if r.passed else 'FAIL'} "
        f"(swing {r.swing_min:.3f} V, delay {r.delay_ps:.1f} ps, I {r.i_supply_ma:.3f} mA; "
        f"{r.details[:90]}) [{r.seconds:.0f} s]")
    return r


def full_swing(entry, corner: str) -> float:
    """The full output swing the bench's swing figure is measured against: the cell's
    V_sw (0.30 V rppd, 0.25 V rsil), VDD/2 for a CMOS output (|V(OUT) - VDD/2|)."""
    from .functional import cell_of, plan
    c = cell_of(entry.name)
    return ng.CORNERS[corner].vdd / 2 if c.cmos_out else plan(c).v_sw


def loose_ok(threshold: float):
    """The looser rate criterion: every sample has the model's sign (the logic check,
    for buffers with their DC gain/offset check) and the smallest swing at the samples is
    at least ``threshold`` (LOOSE_FRAC x the full swing: the divider's S_min)."""
    return lambda r: bool(r.logic_ok) and r.swing_min >= threshold


def rate_search(cell: str, corner: str, net: Path, ok, start: float, fail: float | None,
                cache: dict, seed: list | None = None) -> dict:
    """Shortest period passing ``ok`` (a predicate on the functional bench's Result):
    ``start`` passes; halve until a failure or MIN_PERIOD_PS, then bisect to PERIOD_REL.
    ``cache`` maps period -> Result (shared by the searches of one cell and corner).
    ``seed``: an earlier result's [shortest passing period, first failing period (None:
    the floor passed)], re-measured first and kept when it still holds."""

    def bench(p):
        p = round(p, 2)
        if p not in cache:
            cache[p] = _bench(cell, corner, net, p)
        return cache[p]

    def result(hi_pass, lo_fail):
        return {"period_ps": hi_pass, "fail_ps": lo_fail, "bound": "limit" if lo_fail is None
                else "", "why": "" if lo_fail is None else
                ("logic differs from the model" if not cache[lo_fail].logic_ok else
                 f"smallest swing {cache[lo_fail].swing_min * 1e3:.0f} mV")}
    if seed is not None:
        p, f = seed
        if ok(bench(p)) and (p <= MIN_PERIOD_PS if f is None else not ok(bench(f))):
            return result(p, f)
        log(f"{cell:22s} {corner}: bracket {seed} no longer holds: searching from "
            f"{start:g} ps")
    hi_pass, lo_fail = start, fail
    # bounded by count: the halvings from start to the floor, then the bisection of a
    # factor of 2 (or of [start, fail]) to PERIOD_REL
    ratio = max(2.0, start / fail if fail else 2.0)
    step = Steps(growths(MIN_PERIOD_PS, max(start, MIN_PERIOD_PS), 2.0)
                 + log_halvings(ratio, PERIOD_REL) + MARGIN, f"{cell} {corner} rate search")
    while lo_fail is None and hi_pass > MIN_PERIOD_PS:
        step()
        p = round(max(hi_pass / 2, MIN_PERIOD_PS), 2)
        if ok(bench(p)):
            hi_pass = p
        else:
            lo_fail = p
    while lo_fail is not None and (hi_pass - lo_fail) / lo_fail > PERIOD_REL:
        step()
        mid = round(math.sqrt(hi_pass * lo_fail), 2)
        if ok(bench(mid)):
            hi_pass = mid
        else:
            lo_fail = mid
    return result(hi_pass, lo_fail)


def div_fmax(entry, corner: str, view: str = "extracted", build: Path = BUILD,
             seed: list | None = None, reuse_chardiv: bool = True) -> dict:
    """fmax of a divider variant at A_MAX (fascil.sim.divider's search and criterion):
    ``seed`` [fmax, f_fail] re-measured when given and kept when it holds; else, for the
    extracted view, make char-div's result when it was measured on the same layout (its
    ``gds_sha1``); else searched here the same way."""
    from . import divider as D
    i = entry.params["i_tail_ua"]
    net = D.netlist(entry.name, view)
    runner = D.Runner(D.Bench(i, view, corner, net), log=lambda m: log(m))
    if seed is not None:
        fm = runner.bracket(D.A_MAX, *seed)
        if fm is not None:
            return {**fm, "source": "committed bracket re-measured"}
        log(f"{entry.name:22s} {corner} {view}: bracket {seed} no longer holds: searching")
    f = build / "divider" / f"cml_div2_{i}u_{view}_{corner}.json"
    if view == "extracted" and reuse_chardiv and seed is None and f.is_file():
        r = json.loads(f.read_text())
        fm = r.get("fmax") or {}
        if r.get("gds_sha1") == layout_sha1(gds_of(entry.name, build)) and \
                "f_fail" in fm and fm.get("amp") == D.A_MAX:
            log(f"{entry.name:22s} {corner} fmax from {f.relative_to(build.parent)}: "
                f"{(fm['fmax'] or 0) / 1e9:.2f} GHz")
            return {**fm, "source": "make char-div (build/divider)"}
    return {**runner.fmax(D.A_MAX), "source": "searched by make datasheet"}


def rate_entry(s: dict | None, what: str) -> dict:
    if s is None:
        return {"ghz": None, "fail_ghz": 1.0, "bound": "below", "period_ps": None,
                "fail_ps": START_PERIOD_PS,
                "method": f"functional bench ({what}) fails at {START_PERIOD_PS:g} ps"}
    p, f = s["period_ps"], s["fail_ps"]
    return {"ghz": 1e3 / p, "fail_ghz": None if f is None else 1e3 / f, "bound": s["bound"],
            "period_ps": p, "fail_ps": f,
            "method": f"functional bench ({what}), shortest passing period {p:.1f} ps"
                      + (f" (first failure {f:.1f} ps: {s['why'][:120]})" if f else
                         f" (search floor {MIN_PERIOD_PS:g} ps)")}


def fmax_entry(fm: dict) -> dict:
    """The rate of a divider from its fmax search (no word on where it was measured: the
    method text is the same for a fresh search and a re-measured bracket)."""
    from . import divider as D
    return {"ghz": None if fm["fmax"] is None else fm["fmax"] / 1e9,
            "fail_ghz": fm["f_fail"] / 1e9, "bound": "below" if fm["fmax"] is None else "",
            "method": f"fmax of fascil.sim.divider (make char-div), sine clock "
                      f"{fm['amp'] * 1e3:.0f} mV, x{D.F_GROW:g} from {D.F_START / 1e9:g} GHz "
                      f"then bisection to {D.F_REL:.0%} (first failure "
                      f"{fm['f_fail'] / 1e9:.2f} GHz: {fm.get('why_fail') or fm.get('why')})"}


def _key(entry, corner: str, build: Path) -> dict:
    return {"method": METHOD, "gds_sha1": layout_sha1(gds_of(entry.name, build)),
            "cell": entry.name, "corner": corner}


def measure(entry, corner: str, build: Path = BUILD, out: Path = OUT,
            seeds: dict | None = None) -> dict:
    """One (cell, corner): cached in <out>/<cell>_<corner>.json.  ``seeds`` (the cell and
    corner's entry of the committed brackets, or {}): measure afresh, whatever is cached,
    starting every search at its seed."""
    from ..verify.pex import catalogue_netlist
    key = _key(entry, corner, build)
    path = result_file(entry.name, corner, out)
    if seeds is None:
        old = _fresh(path, key)
        if old is not None:
            log(f"{entry.name:22s} {corner}: reusing {path}")
            return old
    seeds = seeds or {}
    t0 = time.monotonic()
    w, h = area(entry.name, build)
    res = {**key, "pcell": entry.pcell, "vdd": ng.CORNERS[corner].vdd,
           "i_tail_ua": entry.params.get("i_tail_ua"), "width_um": w, "height_um": h,
           "note": "", "seeded": bool(seeds)}
    if not benched(entry):
        res["note"] = (f"no functional bench for PCell {entry.pcell} "
                       "(fascil.sim.functional.current_mode_cells)")
    else:
        net = catalogue_netlist(entry.name, "CC", 0, build=build)
        r = _bench(entry.name, corner, net, START_PERIOD_PS)
        res["nominal"] = {"passed": r.passed, "details": r.details, "swing": r.swing_min,
                          "swing_req": r.swing_req, "delay_ps": r.delay_ps,
                          "i_ma": r.i_supply_ma}
        if is_div_variant(entry):
            fm = div_fmax(entry, corner, "extracted", build, seeds.get("fmax"))
            res["fmax"] = fm
            res["rate"] = fmax_entry(fm)
            fs = div_fmax(entry, corner, "schematic", build, seeds.get("fmax_schematic"))
            res["fmax_schematic"] = fs
        else:
            cache = {START_PERIOD_PS: r}
            res["rate"] = rate_entry(rate_search(entry.name, corner, net, bool,
                                                 START_PERIOD_PS, None, cache,
                                                 seeds.get("rate"))
                                     if r.passed else None, "full swing")
            thr = LOOSE_FRAC * full_swing(entry, corner)
            lo = loose_ok(thr)
            if lo(r):
                strict = res["rate"]
                # the looser criterion passes wherever the strict one does
                start = strict["period_ps"] if strict["period_ps"] else START_PERIOD_PS
                s_ = rate_search(entry.name, corner, net, lo, start, None, cache,
                                 seeds.get("rate_loose"))
            else:
                s_ = None
            res["rate_loose"] = rate_entry(s_, f"logic, swing >= {thr * 1e3:.0f} mV")
    res["seconds"] = time.monotonic() - t0
    return _save(path, res)


def brackets_of(r: dict) -> dict:
    """The seeds a result gives the next seeded run (the committed brackets file)."""
    b = {}
    for k in ("rate", "rate_loose"):
        if r.get(k) and "period_ps" in r[k] and r[k]["bound"] != "below":
            b[k] = [r[k]["period_ps"], r[k]["fail_ps"]]
    for k in ("fmax", "fmax_schematic"):
        if r.get(k):
            b[k] = [r[k]["fmax"], r[k]["f_fail"]]
    return b


def committed_brackets(path: Path = REPORT_BRACKETS) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path} missing: run make datasheet")
    b = json.loads(path.read_text())
    if b.get("method") != METHOD:
        raise DatasheetError(f"{path} is of method {b.get('method')}, this code measures "
                             f"method {METHOD}: run make datasheet")
    return b


# --- the kit's flip-flop as a divider -----------------------------------------------------
def kit_netlist() -> Path:
    p = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / \
        "sg13g2_stdcell.spice"
    if not p.is_file():
        raise DatasheetError(f"kit standard-cell netlist {p} missing")
    return p


def kit_area() -> tuple[float, float]:
    lef = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / \
        "sg13g2_stdcell.lef"
    m = re.search(rf"MACRO {KIT_CELL}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(),
                  re.S)
    if not m:
        raise DatasheetError(f"no SIZE of {KIT_CELL} in {lef}")
    return float(m.group(1)), float(m.group(2))


def kit_deck(corner: str, f: float, t_stop: float, t_max: float) -> str:
    from .functional import cmos_inv
    c = ng.CORNERS[corner]
    T = 1.0 / f
    tr = KIT_EDGE_FRAC * T / 0.8
    L = [ng.header(f"{KIT_CELL} as divide-by-2 (Q_N -> D), f={f:.6g}", c).rstrip(),
         f".include {kit_netlist()}",
         f"VDD vdd 0 {c.vdd:g}", f"VFF vff 0 {c.vdd:g}",
         f"VCK cks 0 PULSE(0 {c.vdd:g} {T / 4:.6g} {tr:.6g} {tr:.6g} {T / 2 - tr:.6g} "
         f"{T:.6g})"]
    L += cmos_inv("C1", "cks", "ckm") + cmos_inv("C2", "ckm", "clk")
    # Q Q_N CLK D RESET_B VDD VSS
    L.append(f"XFF q qn clk qn vff vff 0 {KIT_CELL}")
    L += cmos_inv("LQ", "q", "lq") + cmos_inv("LQN", "qn", "lqn")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=8", "save v(q) v(qn) vff#branch",
          f"tran {t_max / 4:.4g} {t_stop:.6g} 0 {t_max:.4g}",
          "wrdata out.dat v(q) v(qn) i(VFF)", ".endc", ".end"]
    return "\n".join(L) + "\n"


def kit_point(corner: str, f: float) -> dict:
    from . import divider as D
    T = 1.0 / f
    t_stop = max(D.N_SETTLE * T, D.T_SETTLE) + (D.N_COUNT + 2.5) * T
    t0 = time.monotonic()
    d = ng.run(kit_deck(corner, f, t_stop, T / 40), f"datasheet/kit_{corner}/f{f / 1e9:.6f}")
    vdd = ng.CORNERS[corner].vdd
    ok, why, swing, idd, f_out = D.judge(d["time"], d["v(q)"], d["v(qn)"], -d["i(VFF)"], f,
                                         KIT_SWING_FRAC * vdd)
    sec = time.monotonic() - t0
    log(f"{KIT_CELL} divider {corner} f={f / 1e9:7.3f} GHz: {'pass' if ok else 'FAIL'} "
        f"({why}; swing {swing:.2f} V, I {idd * 1e3:.3f} mA) [{sec:.1f} s]")
    return {"f": f, "ok": ok, "why": why, "swing": swing, "idd": idd}


def kit_divider(corner: str, out: Path = OUT, seed: list | None = None) -> dict:
    """fmax (the divider's frequency search and criterion) and supply current at
    KIT_COMMON_F and at fmax of the kit flip-flop divider; cached.  ``seed`` [fmax,
    f_fail]: measure afresh, starting the search at that bracket."""
    from . import divider as D
    key = {"method": METHOD, "kit_sha1": sha1(kit_netlist()), "cell": KIT_CELL,
           "corner": corner}
    path = out / f"kit_{KIT_CELL}_{corner}.json"
    if seed is None:
        old = _fresh(path, key)
        if old is not None:
            log(f"{KIT_CELL} {corner}: reusing {path}")
            return old
    t0 = time.monotonic()
    common = kit_point(corner, KIT_COMMON_F)
    if not common["ok"]:
        raise DatasheetError(f"{KIT_CELL} divider fails at {KIT_COMMON_F / 1e9:g} GHz, "
                             f"{corner}: {common['why']}")
    lo, plo, hi, phi = KIT_COMMON_F, common, None, None
    if seed is not None:
        q_hi = kit_point(corner, seed[1])
        q_lo = kit_point(corner, seed[0]) if not q_hi["ok"] else None
        if q_lo is not None and q_lo["ok"]:
            lo, plo, hi, phi = seed[0], q_lo, seed[1], q_hi
        else:
            log(f"{KIT_CELL} {corner}: bracket {seed} no longer holds: searching")
    f = lo
    # bounded by count: growth to F_LIMIT, then the bisection of a factor F_GROW (or of
    # the seed's bracket) to F_REL
    step = Steps(growths(lo, D.F_LIMIT, D.F_GROW)
                 + log_halvings(max(D.F_GROW, hi / lo if hi else 0.0), D.F_REL) + MARGIN,
                 f"{KIT_CELL} {corner} fmax search")
    while hi is None:
        step()
        f *= D.F_GROW
        if f > D.F_LIMIT:
            raise DatasheetError(f"{KIT_CELL}: still dividing at {D.F_LIMIT / 1e9} GHz")
        q = kit_point(corner, f)
        if q["ok"]:
            lo, plo = f, q
        else:
            hi, phi = f, q
    while (hi - lo) / lo > D.F_REL:
        step()
        mid = math.sqrt(lo * hi)
        q = kit_point(corner, mid)
        if q["ok"]:
            lo, plo = mid, q
        else:
            hi, phi = mid, q
    w, h = kit_area()
    res = {**key, "fmax": lo, "f_fail": hi, "why_fail": phi["why"], "swing_fmax": plo["swing"],
           "idd_fmax": plo["idd"], "idd_common": common["idd"], "f_common": KIT_COMMON_F,
           "swing_common": common["swing"], "vdd": ng.CORNERS[corner].vdd,
           "width_um": w, "height_um": h, "seeded": seed is not None,
           "seconds": time.monotonic() - t0}
    return _save(path, res)


# --- the report ---------------------------------------------------------------------------
def _num(x, fmt):
    return "" if x is None or (isinstance(x, float) and math.isnan(x)) else format(x, fmt)


def row(e, c: str, r: dict) -> dict:
    """The CSV row of catalogue entry ``e`` at corner ``c`` from its result ``r``."""
    nom, rate = r.get("nominal"), r.get("rate")
    row = {"cell": e.name, "pcell": e.pcell, "corner": c, "vdd_v": f"{r['vdd']:g}",
           "i_tail_ua": "" if r["i_tail_ua"] is None else str(r["i_tail_ua"]),
           "width_um": f"{r['width_um']:.2f}", "height_um": f"{r['height_um']:.2f}",
           "area_um2": f"{r['width_um'] * r['height_um']:.1f}", "note": r["note"],
           "delay_of": delay_of(e.pcell), "rate_of": rate_of(e.pcell)}
    if nom:
        row.update({"functional_1ghz": "pass" if nom["passed"] else "FAIL",
                    "swing_v": _num(nom["swing"], ".3f"),
                    "swing_req_v": _num(nom["swing_req"], ".3f"),
                    "i_supply_ma": _num(nom["i_ma"], ".3f"),
                    "power_mw": _num(nom["i_ma"] * r["vdd"], ".3f"),
                    "delay_ps": _num(nom["delay_ps"], ".1f")})
        if not nom["passed"] and not row["note"]:
            row["note"] = "functional bench at 1000 ps: " + nom["details"][:200]
    if rate:
        row.update({"max_rate_ghz": _num(rate["ghz"], ".2f"),
                    "rate_bound": {"limit": ">=", "below": "<"}.get(rate["bound"], ""),
                    "rate_method": rate["method"]})
    loose = r.get("rate_loose")
    if loose:
        row.update({"max_rate_loose_ghz": _num(loose["ghz"], ".2f"),
                    "rate_loose_bound": {"limit": ">=", "below": "<"}.get(loose["bound"], ""),
                    "rate_loose_method": loose["method"]})
    return {k: row.get(k, "") for k in CSV_FIELDS}


def rows(results: dict) -> list[dict]:
    """CSV rows, catalogue order, tt then ss."""
    return [row(e, c, results[(e.name, c)]) for e in datasheet_cells() for c in CORNERS]


def load_results(out: Path = OUT, build: Path = BUILD) -> tuple[dict, dict]:
    """Every (cell, corner) result and the kit comparison; refuses missing or stale ones
    with the list of what is missing."""
    res, missing = {}, []
    for e in datasheet_cells():
        try:
            key = {"method": METHOD, "gds_sha1": layout_sha1(gds_of(e.name, build))}
        except DatasheetError as exc:
            missing.append(str(exc))
            continue
        for c in CORNERS:
            p = result_file(e.name, c, out)
            r = _fresh(p, key)
            if r is None:
                missing.append(f"{p} ({'stale' if p.is_file() else 'missing'})")
            else:
                res[(e.name, c)] = r
    kit = {}
    for c in CORNERS:
        p = out / f"kit_{KIT_CELL}_{c}.json"
        r = _fresh(p, {"method": METHOD})
        if r is None:
            missing.append(f"{p} (missing)")
        else:
            kit[c] = r
    if missing:
        raise DatasheetError("datasheet inputs missing or stale (run make datasheet): "
                             + "; ".join(missing[:8])
                             + (f"; and {len(missing) - 8} more" if len(missing) > 8 else ""))
    return res, kit


def csv_text(rs: list[dict]) -> str:
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=CSV_FIELDS, lineterminator="\n")
    w.writeheader()
    w.writerows(rs)
    return buf.getvalue()


def brackets_text(results: dict, kit: dict) -> str:
    """reports/datasheet_brackets.json: every search's bracket, exact (the seeds of the
    next seeded run)."""
    cells = {}
    for e in datasheet_cells():
        for c in CORNERS:
            b = brackets_of(results[(e.name, c)])
            if b:
                cells.setdefault(e.name, {})[c] = b
    head = {"method": METHOD,
            "about": "last passing and first failing point of every search of the last "
                     "make datasheet (periods in ps, frequencies in Hz); the seeds of "
                     "make datasheet-check and of CI (fascil/sim/datasheet.py)"}
    kit_b = {c: [kit[c]["fmax"], kit[c]["f_fail"]] for c in CORNERS}
    # a line per cell (json.dumps keeps the floats exact)
    L = ["{"] + [f" {json.dumps(k)}: {json.dumps(v)}," for k, v in head.items()]
    L += [' "cells": {'] + [f"  {json.dumps(k)}: {json.dumps(v)}," for k, v in cells.items()]
    L[-1] = L[-1].rstrip(",")
    L += [" },", f' "kit": {json.dumps(kit_b)}', "}"]
    text = "\n".join(L) + "\n"
    assert json.loads(text) == {**head, "cells": cells, "kit": kit_b}
    return text


def kit_section(results: dict, kit: dict) -> list[str]:
    from ..catalog import CELLS
    divs = [e for e in CELLS if is_div_variant(e)]
    L = ["## Comparison with a divider of kit flip-flops", "",
         f"`{KIT_CELL}` (the kit's D flip-flop with reset) with Q_N fed back to D and RESET_B "
         "high, simulated from the kit's own SPICE netlist "
         "(libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, MOS with the kit default "
         "pre_layout=1). **The kit cell is a schematic: it was not extracted** (its wiring "
         "capacitance is missing), while our extracted figures include the parasitics of our "
         "layout. For a like-for-like view the table also gives our dividers' schematic fmax "
         "(hand CDL, pre_layout=1, the same search as `make char-div`), the same kind of "
         "netlist as the kit's.",
         "",
         f"Bench: CLK from an ideal rail-to-rail square wave (edges {KIT_EDGE_FRAC:.0%} of T) "
         "through two schematic inverters (the functional benches' CMOS driver), Q and Q_N "
         "each loaded by one such inverter (our dividers drive one CML buffer). Pass: the "
         "divider's own criterion (fascil.sim.divider.judge: the f/2 count, period, phase "
         f"lock) with |V(Q) − V(Q_N)| reaching {KIT_SWING_FRAC:g} × VDD, the same fraction "
         "of the full differential swing as our S_min = 0.5 V_sw; fmax by the same search "
         "(×1.5 from 1 GHz, bisection to 2 %). Current: the flip-flop's own supply source "
         "(its internal clock inverters included; the driving inverters and the loads "
         "excluded, as our dividers' clock sources and loads are). Our dividers' power at "
         "1 GHz is the functional bench's (designed clock levels, square clock); at fmax "
         "the fmax search's (sine clock of 600 mV, which overdrives the clocked tails). "
         "Area: the kit's LEF SIZE against our GDS bounding box.", "",
         "| divider | corner | view | fmax (GHz) | P at 1 GHz (mW) | P at fmax (mW) | "
         "area (um²) |", "|---|---|---|---|---|---|---|"]

    def p_fmax(fm, vdd):
        return None if not fm or fm.get("idd") is None else fm["idd"] * vdd * 1e3
    for c in CORNERS:
        k = kit[c]
        L.append(f"| {KIT_CELL}, Q_N→D | {c} | kit schematic | {k['fmax'] / 1e9:.2f} | "
                 f"{k['idd_common'] * k['vdd'] * 1e3:.3f} | "
                 f"{k['idd_fmax'] * k['vdd'] * 1e3:.3f} | "
                 f"{k['width_um'] * k['height_um']:.1f} |")
        for e in divs:
            r = results[(e.name, c)]
            a = r["width_um"] * r["height_um"]
            p1 = r["nominal"]["i_ma"] * r["vdd"]
            L.append(f"| {e.name} | {c} | extracted | {_num(r['rate']['ghz'], '.2f')} | "
                     f"{p1:.3f} | {_num(p_fmax(r.get('fmax'), r['vdd']), '.3f')} | {a:.1f} |")
            s = r.get("fmax_schematic") or {}
            L.append(f"| {e.name} | {c} | schematic | "
                     f"{_num(None if s.get('fmax') is None else s['fmax'] / 1e9, '.2f')} | | "
                     f"{_num(p_fmax(s, r['vdd']), '.3f')} | |")
    # findings, computed from the rows above (no number typed in)
    L.append("")
    for c in CORNERS:
        k = kit[c]
        p_kit = k["idd_common"] * k["vdd"] * 1e3
        a_kit = k["width_um"] * k["height_um"]
        for e in divs:
            r = results[(e.name, c)]
            fm = r["rate"]["ghz"]
            if not fm:
                continue
            s = r.get("fmax_schematic") or {}
            L.append(f"* {c}, {e.name}: fmax {fm / (k['fmax'] / 1e9):.1f} x the kit "
                     "divider's (ours extracted, the kit's schematic"
                     + (f"; {s['fmax'] / k['fmax']:.1f} x, schematic against schematic)"
                        if s.get("fmax") else ")")
                     + f", at {r['nominal']['i_ma'] * r['vdd'] / p_kit:.0f} x its power at "
                     f"1 GHz and {r['width_um'] * r['height_um'] / a_kit:.0f} x its area.")
    L += ["", "Our dividers draw their tail currents at any clock frequency (static "
          "current-mode logic), the kit divider's current grows with the clock; beyond the "
          "kit divider's fmax only the current-mode dividers divide. They also take different "
          "clocks: a rail-to-rail CMOS clock for the kit cell, a CML clock around V(nbias) − "
          "V_clk/2 for ours (a converter, reports/converters.md, joins the two)."]
    return L + [""]


def md_text(results: dict, kit: dict) -> str:
    rs = rows(results)
    L = ["# Datasheet: current-mode cells", "",
         "Written by `make datasheet` (fascil/sim/datasheet.py); do not edit by hand; CI "
         "regenerates it and requires it unchanged (`make datasheet-check`, the searches "
         "started at the brackets of [datasheet_brackets.json](datasheet_brackets.json)). "
         "Machine-readable: [datasheet.csv](datasheet.csv). Every figure is a ngspice "
         "transient of the extracted cell (kpex 2.5D CC, MOS pre_layout=0) or the built "
         "GDS; the method is in the module docstring.", "",
         "* Swing: the smallest single-ended |V(Q) − V(QN)| at the functional bench's "
         "samples (1000 ps clock period / bit time; for a CMOS output, |V(OUT) − VDD/2|); "
         "required: the bench's requirement at that corner (fascil.sim.functional).",
         "* I: the cell's mean supply current in that bench; P = I × VDD of the corner "
         "(tt 1.2 V 27 °C, ss 1.08 V 125 °C with the slow resistor corner). I_tail is the "
         "design tail current of one stage.",
         "* Delay: the functional bench's mean (differential zero crossings at the cell's "
         "pins), extracted.",
         "* Max rate: dividers `cml_div2_<I>u`: fmax of the divider bench of `make char-div` "
         "(reports/divider.md). "
         "Every other cell: the shortest clock period (bit time for buffers and converters) "
         f"at which the functional bench still matches the Verilog model with the required "
         f"swing, halving from 1000 ps, then bisection to {PERIOD_REL:.0%}; '>=' means "
         f"it still passes at the search floor of {MIN_PERIOD_PS:g} ps. The DEMUX's data "
         "rate is twice its clock (its PRBS eye: reports/demux_eye.md).", "",
         "| cell | corner | I_tail (uA) | swing (V) | req. (V) | I (mA) | P (mW) | delay (ps) "
         "| max rate | max rate, 0.5 swing | rate of | area (um²) | 1 GHz bench |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        below = f"< {1e3 / START_PERIOD_PS:.2f}"
        rate = below if r["rate_bound"] == "<" else \
            f"{r['rate_bound']} {r['max_rate_ghz']}".strip()
        loose = below if r["rate_loose_bound"] == "<" else \
            f"{r['rate_loose_bound']} {r['max_rate_loose_ghz']}".strip()
        L.append(f"| {r['cell']} | {r['corner']} | {r['i_tail_ua']} | {r['swing_v']} | "
                 f"{r['swing_req_v']} | {r['i_supply_ma']} | {r['power_mw']} | "
                 f"{r['delay_ps']} ({r['delay_of']}) | {rate} | {loose} | {r['rate_of']} | "
                 f"{r['area_um2']} | {r['functional_1ghz']} |")
    notes = [r for r in rs if r["note"]]
    if notes:
        L += ["", "Notes:", ""] + [f"* {r['cell']} {r['corner']}: {r['note']}" for r in notes]
    L += ["", "Rate method per row:", ""]
    for r in rs:
        if r["rate_method"]:
            L.append(f"* {r['cell']} {r['corner']}: {r['rate_method']}"
                     + (f"; 0.5 swing: {r['rate_loose_method']}" if r["rate_loose_method"]
                        else ""))
    L += [""] + kit_section(results, kit)
    return "\n".join(L) + "\n"


#: the committed files and the text of each, by file name
def texts(results: dict, kit: dict) -> dict[str, str]:
    return {REPORT_MD.name: md_text(results, kit), REPORT_CSV.name: csv_text(rows(results)),
            REPORT_BRACKETS.name: brackets_text(results, kit)}


def write(results: dict, kit: dict, to: Path = REPORTS) -> list[Path]:
    to.mkdir(parents=True, exist_ok=True)
    out = []
    for name, text in texts(results, kit).items():
        (to / name).write_text(text)
        out.append(to / name)
    return out


def compare(written: Path, committed: Path = REPORTS) -> list[str]:
    """Differences between the files written to ``written`` and the committed ones, as
    unified diffs (empty: identical)."""
    import difflib
    diffs = []
    for name in (REPORT_MD.name, REPORT_CSV.name, REPORT_BRACKETS.name):
        a, b = committed / name, written / name
        old = a.read_text().splitlines(keepends=True) if a.is_file() else []
        new = b.read_text().splitlines(keepends=True)
        if old != new:
            diffs.append("".join(difflib.unified_diff(old, new, str(a), str(b), n=0)))
    return diffs


def main(argv=None) -> int:
    try:
        return _main(argv)
    except DatasheetError as exc:
        print(f"datasheet: error: {exc}", file=sys.stderr, flush=True)
        return 2


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cells", nargs="+", default=None,
                    help="measure only these cells (the report still needs every cell)")
    ap.add_argument("--no-report", action="store_true", help="measure only")
    ap.add_argument("--report-only", action="store_true",
                    help="write the files from the results in --out (refuses missing ones)")
    ap.add_argument("--seeded", action="store_true",
                    help="measure afresh (nothing cached), every search started at its "
                         "bracket in reports/datasheet_brackets.json")
    ap.add_argument("--out", type=Path, default=None,
                    help=f"results folder (default {OUT}; with --seeded {CHECK_OUT})")
    ap.add_argument("--write-to", type=Path, default=None,
                    help=f"where the three files go (default {REPORTS}; with --seeded "
                         f"<out>/report)")
    ap.add_argument("--compare", action="store_true",
                    help="compare the written files with the committed ones: exit 1 and "
                         "a diff when they differ")
    a = ap.parse_args(argv)
    if a.jobs < 1:
        ap.error("--jobs must be at least 1")
    out = a.out or (CHECK_OUT if a.seeded else OUT)
    to = a.write_to or (out / "report" if a.seeded or a.compare else REPORTS)
    if a.compare and to.resolve() == REPORTS.resolve():
        ap.error("--compare needs --write-to elsewhere than reports/")
    t0 = time.monotonic()
    if not a.report_only:
        cells = datasheet_cells()
        if a.cells:
            known = [e.name for e in cells]
            bad = [c for c in a.cells if c not in known]
            if bad:
                ap.error(f"not datasheet cells: {bad}; known: {known}")
            cells = [e for e in cells if e.name in a.cells]
        seeds = committed_brackets() if a.seeded else None
        jobs = [(e, c) for e in cells for c in CORNERS]
        print(f"datasheet: {len(cells)} cells x {len(CORNERS)} corners + the kit divider, "
              f"{a.jobs} job(s){', seeded' if seeds else ''} -> {out}", flush=True)

        def one(j):
            if j[0] == "kit":
                return kit_divider(j[1], out, seeds["kit"][j[1]] if seeds else None)
            e, c = j
            return measure(e, c, out=out, seeds=None if seeds is None else
                           seeds["cells"].get(e.name, {}).get(c, {}))

        # the big cells first: they set the wall time
        jobs.sort(key=lambda j: -gds_of(j[0].name).stat().st_size)
        with ThreadPoolExecutor(max_workers=a.jobs) as ex:
            list(ex.map(one, jobs + [("kit", c) for c in CORNERS]))
        print(f"datasheet: measured in {(time.monotonic() - t0) / 60:.1f} min", flush=True)
    if a.no_report:
        return 0
    results, kit = load_results(out)
    written = write(results, kit, to)
    print(f"wrote {', '.join(str(p) for p in written)} ({time.monotonic() - t0:.0f} s)",
          flush=True)
    if a.compare:
        diffs = compare(to)
        _record(diffs)
        if diffs:
            print("datasheet: the regenerated files differ from the committed ones:\n"
                  + "\n".join(diffs), flush=True)
            return 1
        print("datasheet: regenerated identically (reports/datasheet.md, .csv, "
              "_brackets.json)", flush=True)
    return 0


def _record(diffs: list[str]) -> None:
    """The CI summary's line (scripts/ci_summary.py)."""
    from ..verify import record
    record.view("datasheet", not diffs, "identical" if not diffs else
                f"{len(diffs)} file(s) differ: " + "; ".join(d.splitlines()[0] for d in diffs))


if __name__ == "__main__":
    sys.exit(main())
