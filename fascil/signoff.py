"""One cell at any size: build it, sign it off and extract it in one command.

    python -m fascil cell cml_div2 i_tail_ua=750 res=rsil [--name N] [--no-sweep]
    make cell PCELL=cml_div2 PARAMS="i_tail_ua=750 res=rsil" [SWEEP=0]

The parameters are checked first (:func:`fascil.pcells.validate`: an unknown name, a
value of the wrong type or outside its range is refused, naming the parameter, the
range and the rule) and the schematic is written from the same sizing plan the drawing
reads (the PCell's ``schematic``); a refused cell stops there, exit status 2, and
nothing is written.  Then, in ``build/cells/<name>/``:

1. ``<name>.gds``: the PCell through the KLayout library (``klayout -zz -r
   scripts/build_cell.py``), and ``<name>.png``, a picture of it; a PCell that draws
   nothing leaves no folder behind;
2. ``<name>.cdl``: the schematic; ``<name>.lef``: the LEF macro
   (:func:`fascil.views.lef.cml_macro`), its pins checked on the layout's shapes
   (:func:`fascil.verify.lefcheck.check_macro`);
3. kit DRC (``run_drc.py --no_density``, no rule skipped) of the cell alone and of the
   cell abutting itself (:func:`fascil.verify.arrays.self_abutment`), kit LVS
   (``run_lvs.py --run_mode=deep``) against the schematic, klayout-pex RC extraction
   with ``pre_layout=0`` (:func:`fascil.verify.pex.extract`), side by side (``--jobs``);
4. the functional bench (:mod:`fascil.sim.functional`) on the extracted netlist at tt
   and ss: the outputs against the Verilog model with the spec's required swing, the
   delay and the supply current;
5. for a divider, unless ``--no-sweep``: fmax and the input sensitivity at tt and ss,
   clocked by the library's clock driver (:mod:`fascil.sim.divclock`);
6. ``summary.md`` (one page: the checks, the figures, the picture) and
   ``summary.json``.

A progress line per step; exit status 0 only if every check passed, 1 otherwise.
"""
from __future__ import annotations

import argparse
import json
import math
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .paths import ROOT, build_dir, klayout_env
from .pcells import ParamError, load_all, parse_params, validate

#: tails that conduct together, per PCell: the nominal supply current is this many
#: times I_tail (the clocked-tail latches' two tails share one current; the divider,
#: flip-flop and their kin hold two latches, the 1:2 DEMUX five; the selector, phase
#: shifter and bit rotator conduct through their selected pair)
TAILS = {"cml_buf": 1, "cml_dlatch": 1, "cml_dff": 2, "cml_div2": 2, "cml_div2_iq": 2,
         "cml_demux12": 5, "cml_sel": 1, "cml_phase": 1, "cml_xor": 1, "cmos2cml": 1}
DIVIDERS = ("cml_div2", "cml_div2_iq")
CORNERS = ("tt", "ss")
EXTRACTION = ("RC", 0)          # kpex mode and the MOS pre_layout value


class SignoffError(RuntimeError):
    pass


@dataclass
class Check:
    name: str
    passed: bool
    detail: str
    seconds: float = 0.0


@dataclass
class Outcome:
    pcell: str
    params: dict
    name: str
    folder: str
    checks: list[Check] = field(default_factory=list)
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0

    @property
    def passed(self) -> bool:
        return bool(self.checks) and all(c.passed for c in self.checks)


def default_name(pcell: str, values: dict) -> str:
    """The catalogue's naming: ``<pcell>_<I>u`` and ``_rsil`` for rsil loads (the
    drawing functions' default names)."""
    name = pcell
    if "i_tail_ua" in values:
        name += f"_{values['i_tail_ua']}u"
    if values.get("res", "rppd") != "rppd":
        name += f"_{values['res']}"
    return name


def prepare(pcell: str, params: dict, name: str | None = None) -> tuple[dict, str, str]:
    """Checked values, the cell's name and its schematic text; ParamError / ValueError
    before anything is written."""
    reg = load_all()
    values = validate(pcell, params)
    pdef = reg[pcell]
    if pdef.schematic is None:
        raise ParamError(f"{pcell}: no schematic writer, so no LVS reference; the one-cell "
                         f"command takes the current-mode PCells")
    from .sim.functional import CLKCTL, CONVERTERS, KINDS
    if pcell not in KINDS + CLKCTL + CONVERTERS:
        raise ParamError(f"{pcell}: not a current-mode PCell with a functional bench "
                         f"({', '.join(KINDS + CLKCTL + CONVERTERS)})")
    name = name or default_name(pcell, values)
    if not name.replace("_", "").isalnum():
        raise ParamError(f"name={name!r}: letters, digits and _ only (a GDS cell and a "
                         f"SPICE subcircuit name)")
    cdl = pdef.schematic(name=name, **values)
    return values, name, cdl


def _step(log, k: int, n: int, what: str):
    log(f"[{k}/{n}] {what}")


def build_layout(pcell: str, values: dict, name: str, folder: Path) -> tuple[Path, Path, str]:
    """GDS and picture through the KLayout library; SignoffError (with KLayout's
    message) when the PCell draws nothing."""
    gds, png = folder / f"{name}.gds", folder / f"{name}.png"
    words = " ".join(f"{k}={v}" for k, v in values.items())
    cmd = ["klayout", "-zz", "-r", str(ROOT / "scripts" / "build_cell.py"),
           "-rd", f"pcell={pcell}", "-rd", f"params={words}", "-rd", f"name={name}",
           "-rd", f"gds={gds}", "-rd", f"png={png}"]
    r = subprocess.run(cmd, env=klayout_env(), capture_output=True, text=True)
    text = (r.stdout + r.stderr).strip()
    if r.returncode != 0 or not gds.is_file():
        raise SignoffError(f"layout of {name} not built (klayout exit {r.returncode}):\n{text}")
    return gds, png, text.splitlines()[0] if text else ""


def _drc(gds: Path, top: str, run_dir: Path) -> Check:
    from .verify.drc import run_drc
    t0 = time.monotonic()
    r = run_drc(gds, run_dir=run_dir, topcell=top)
    return Check(f"DRC {'abutted' if 'abut' in top else 'alone'}", r.clean,
                 f"{r.summary()} ({top})", time.monotonic() - t0)


def _lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> Check:
    from .verify.lvs import run_lvs
    t0 = time.monotonic()
    r = run_lvs(gds, cdl, topcell=top, run_dir=run_dir)
    return Check("LVS against the schematic", r.clean, r.summary(), time.monotonic() - t0)


def _pex(gds: Path, name: str, folder: Path) -> tuple[Check, Path | None]:
    from .verify.pex import PexError, extract
    mode, pl = EXTRACTION
    t0 = time.monotonic()
    try:
        p = extract(name, gds, folder / "pex", mode, pre_layout=pl)
    except PexError as exc:
        return Check("extraction (kpex RC, pre_layout=0)", False, str(exc),
                     time.monotonic() - t0), None
    return Check("extraction (kpex RC, pre_layout=0)", True, p.name, time.monotonic() - t0), p


def _lef(gds: Path, name: str, cdl: Path, folder: Path) -> Check:
    from .verify.lefcheck import check_macro, parse
    from .views.lef import cml_macro
    t0 = time.monotonic()
    lef = folder / f"{name}.lef"
    try:
        lef.write_text(cml_macro(gds, name, cdl))
    except ValueError as exc:
        return Check("LEF macro", False, str(exc), time.monotonic() - t0)
    res = check_macro(parse(lef.read_text())[name], gds, lef)
    return Check("LEF macro (pins on their shapes)", res.clean, res.summary(),
                 time.monotonic() - t0)


def run(pcell: str, params: dict, *, name: str | None = None, out: Path | None = None,
        corners=CORNERS, sweep: bool = True, jobs: int = 2, log=print,
        prepared: tuple[dict, str, str] | None = None) -> Outcome:
    """The one-cell command (module docstring).  ParamError / ValueError before
    anything is written; otherwise an :class:`Outcome` with every check.
    ``prepared``: what :func:`prepare` already gave for these parameters."""
    t_start = time.monotonic()
    values, name, cdl_text = prepared or prepare(pcell, params, name)
    folder = (out or build_dir() / "cells") / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    oc = Outcome(pcell, values, name, str(folder))
    divider = pcell in DIVIDERS and sweep
    n = 6 + (1 if divider else 0)
    log(f"{name}: {pcell}({', '.join(f'{k}={v}' for k, v in values.items())}) -> {folder}")
    _step(log, 1, n, "layout (KLayout PCell library) and schematic")
    cdl = folder / f"{name}.cdl"
    cdl.write_text(cdl_text)
    t0 = time.monotonic()
    try:
        gds, png, line = build_layout(pcell, values, name, folder)
    except SignoffError:
        shutil.rmtree(folder)
        raise
    oc.checks.append(Check("layout built", True, line, time.monotonic() - t0))
    oc.figures["picture"] = png.name
    oc.figures["size"] = _size(gds, name)
    log(f"      {line}")
    _step(log, 2, n, "LEF macro")
    oc.checks.append(_lef(gds, name, cdl, folder))
    log(f"      {oc.checks[-1].detail}")
    _step(log, 3, n, f"kit DRC alone and abutted, kit LVS, kpex RC extraction ({jobs} at a "
                     f"time; minutes)")
    from .verify.arrays import self_abutment
    from .catalog import CELLS
    mixed = pcell in {e.pcell for e in CELLS if e.mixed}
    abut = self_abutment(gds, folder / f"{name}_abut.gds", f"{name}_abut", mixed=mixed)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        f_drc = ex.submit(_drc, gds, name, folder / "drc")
        f_abut = ex.submit(_drc, abut, f"{name}_abut", folder / "drc_abut")
        f_lvs = ex.submit(_lvs, gds, cdl, name, folder / "lvs")
        f_pex = ex.submit(_pex, gds, name, folder)
        for f in (f_drc, f_abut, f_lvs):
            oc.checks.append(f.result())
            log(f"      {oc.checks[-1].name}: {'pass' if oc.checks[-1].passed else 'FAIL'} "
                f"({oc.checks[-1].detail}, {oc.checks[-1].seconds:.0f} s)")
        chk, netlist = f_pex.result()
    oc.checks.append(chk)
    log(f"      {chk.name}: {'pass' if chk.passed else 'FAIL'} ({chk.detail}, "
        f"{chk.seconds:.0f} s)")
    _step(log, 4, n, f"functional bench on the extracted netlist at {', '.join(corners)}")
    if netlist is not None:
        oc.figures["functional"] = _functional(pcell, values, name, netlist, corners, jobs,
                                               oc, log)
    else:
        oc.checks.append(Check("functional bench", False, "no extracted netlist"))
    k = 5
    if divider:
        _step(log, k, n, f"divider fmax and sensitivity, library clock driver, "
                         f"{', '.join(corners)} (about an hour per corner on the RC "
                         f"netlist; --no-sweep leaves it out)")
        if netlist is not None:
            oc.figures["divider"] = divider_figures(values, name, netlist, corners, jobs, oc,
                                             folder, log)
        else:
            oc.checks.append(Check("divider fmax", False, "no extracted netlist"))
        k += 1
    _step(log, k, n, "figures")
    oc.figures["supply"] = supply_figures(pcell, values, oc.figures.get("functional", {}))
    oc.seconds = time.monotonic() - t_start
    _step(log, k + 1, n, "summary")
    write_summary(oc, folder)
    log(f"{name}: {'PASSED' if oc.passed else 'FAILED'} "
        f"({sum(c.passed for c in oc.checks)}/{len(oc.checks)} checks, "
        f"{oc.seconds / 60:.1f} min) -> {folder / 'summary.md'}")
    return oc


def _size(gds: Path, name: str) -> dict:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.cell(name).dbbox()
    return {"width_um": round(box.width(), 3), "height_um": round(box.height(), 3),
            "area_um2": round(box.width() * box.height(), 1)}


def _functional(pcell, values, name, netlist, corners, jobs, oc, log) -> dict:
    from .sim import functional as fn
    cell = fn.cell_for(pcell, values, name)

    def one(corner):
        return corner, fn.check_cell(cell, netlist, corner, tag="signoff")

    out = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for corner, r in ex.map(one, corners):
            oc.checks.append(Check(f"functional {corner}", r.passed, r.details, r.seconds))
            out[corner] = {"passed": r.passed, "swing_min_v": r.swing_min,
                           "swing_req_v": r.swing_req, "delay_ps": r.delay_ps,
                           "i_supply_ma": r.i_supply_ma, "samples": r.samples}
            log(f"      functional {corner}: {'pass' if r.passed else 'FAIL'}: swing "
                f"{r.swing_min * 1e3:.0f} mV (required {r.swing_req * 1e3:.0f}), delay "
                f"{r.delay_ps:.1f} ps, supply {r.i_supply_ma:.3f} mA ({r.seconds:.0f} s)")
    return out


def divider_figures(values, name, netlist, corners, jobs, oc, folder, log,
                    grid=None) -> dict:
    """fmax and the sensitivity curve at each corner, the divider clocked by the
    library's clock driver sized for its plan (:mod:`fascil.sim.divclock`; ``grid``:
    the sensitivity's frequencies, default the speed study's grid up to fmax); the run
    folders under build/sim/cells/<name>/."""
    from .sim import divclock
    from .sizing import catalogue
    plan = catalogue.plan(values["i_tail_ua"] * 1e-6, values.get("res", "rppd"), "latch")
    run_dir = f"cells/{name}/divider"

    def say(m):
        log(f"      {m}")

    def one(corner):
        t0 = time.monotonic()
        fm = divclock.fmax(netlist, name, plan, corner, log=say, run_dir=run_dir,
                           progress=say)
        sens = divclock.sensitivity(netlist, name, plan, corner, fm["fmax"],
                                    run_dir=run_dir, progress=say, grid=grid) \
            if fm["fmax"] else []
        return corner, fm, sens, time.monotonic() - t0

    out = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for corner, fm, sens, sec in ex.map(one, corners):
            ok = fm["fmax"] > 0
            at = fm.get("at_fmax") or {}
            oc.checks.append(Check(
                f"divider {corner}", ok,
                (f"fmax {fm['fmax'] / 1e9:.2f} GHz (fails at {fm['first_fail'] / 1e9:.2f}: "
                 f"{fm['fail']['why']})") if ok else
                f"divides at no frequency (first failure: {fm['fail']['why']})", sec))
            out[corner] = {"fmax": fm["fmax"], "first_fail": fm["first_fail"],
                           "i_ma": at.get("i_ma"), "swing": at.get("swing"),
                           "ck_pp": at.get("ck_pp"),
                           "sens": [{"f": r["f"], "a_min": r["a_min"], "a_pin": r["a_pin"]}
                                    for r in sens]}
            log(f"      divider {corner}: fmax {fm['fmax'] / 1e9:.2f} GHz, "
                f"{len(sens)} sensitivity point(s) ({sec:.0f} s)")
    return out


def supply_figures(pcell: str, values: dict, functional: dict) -> dict:
    """The nominal supply current (conducting tails x I_tail) and, per corner, the
    measured one over it."""
    n = TAILS.get(pcell)
    i = values.get("i_tail_ua")
    if n is None or i is None:
        return {}
    nominal = n * i / 1e3
    out = {"tails": n, "nominal_ma": nominal}
    for corner, f in functional.items():
        out[corner] = f["i_supply_ma"] / nominal
    return out


def _fmt(x, spec=".3f", scale=1.0) -> str:
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else \
        format(x * scale, spec)


def _sensitivity_plot(name: str, dv: dict, folder: Path) -> Path | None:
    """The divider's input sensitivity per corner: the smallest clock amplitude into
    the driver's coupling network that divides, against the input frequency."""
    curves = {c: [(s["f"] / 1e9, s["a_min"] * 1e3) for s in r.get("sens", [])
                  if s.get("a_min") is not None] for c, r in dv.items()}
    if not any(curves.values()):
        return None
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for c, pts in curves.items():
        if pts:
            ax.plot(*zip(*pts), marker="o", label=f"{c} (fmax {dv[c]['fmax'] / 1e9:.2f} GHz)")
    ax.set_xlabel("input clock frequency (GHz)")
    ax.set_ylabel("smallest amplitude (mV p-p)")
    ax.set_title(f"{name}: input sensitivity, library clock driver's network")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    out = folder / "sensitivity.png"
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def write_summary(oc: Outcome, folder: Path) -> Path:
    f = oc.figures
    L = [f"# {oc.name}: {'PASSED' if oc.passed else 'FAILED'}", "",
         f"`{oc.pcell}` with {', '.join(f'`{k}={v}`' for k, v in oc.params.items())}; "
         f"built, signed off and extracted by `python -m fascil cell` in "
         f"{oc.seconds / 60:.1f} min.", ""]
    if "size" in f:
        s = f["size"]
        L += [f"Size {s['width_um']:g} x {s['height_um']:g} um ({s['area_um2']:g} um^2).", ""]
    L += ["## Checks", "", "| check | verdict | detail | s |", "|---|---|---|---|"]
    for c in oc.checks:
        L.append(f"| {c.name} | {'pass' if c.passed else '**FAIL**'} | "
                 f"{c.detail.replace('|', '/')[:300]} | {c.seconds:.0f} |")
    fn = f.get("functional", {})
    sup = f.get("supply", {})
    if fn:
        L += ["", "## Figures (extracted: kpex RC, pre_layout=0)", "",
              "Data inputs from the library's 1 mA CML buffers, a clock from such a buffer "
              "level-shifted to the clocked tails' levels, each output loaded by one such "
              "buffer (fascil.sim.functional); required swing: the spec's "
              "`swing.functional`.", "",
              "| corner | functional | swing min (mV) | required (mV) | delay (ps) | "
              "supply (mA) | supply / nominal |", "|---|---|---|---|---|---|---|"]
        for corner, r in fn.items():
            L.append(f"| {corner} | {'pass' if r['passed'] else 'FAIL'} | "
                     f"{_fmt(r['swing_min_v'], '.0f', 1e3)} | "
                     f"{_fmt(r['swing_req_v'], '.0f', 1e3)} | {_fmt(r['delay_ps'], '.1f')} | "
                     f"{_fmt(r['i_supply_ma'])} | {_fmt(sup.get(corner), '.3f')} |")
        if sup:
            L += ["", f"Nominal supply: {sup['tails']} x I_tail = {sup['nominal_ma']:.3f} mA "
                      f"(conducting tails x tail current)."]
    dv = f.get("divider")
    if dv:
        L += ["", "## Divider: fmax and input sensitivity", "",
              "* Clock: the library's clock driver (fascil.sizing.points.clock_drive), its "
              "buffer fed a sine at the levels a library buffer delivers; sensitivity: an "
              "ideal sine into the driver's coupling network.", "",
              "| corner | fmax (GHz) | first failure (GHz) | supply at fmax (mA) | "
              "output swing at fmax (mV) | clock at CK (mV p-p) |", "|---|---|---|---|---|---|"]
        for corner, r in dv.items():
            L.append(f"| {corner} | {_fmt(r['fmax'], '.2f', 1e-9)} | "
                     f"{_fmt(r['first_fail'], '.2f', 1e-9)} | {_fmt(r.get('i_ma'), '.3f')} | "
                     f"{_fmt(r.get('swing'), '.0f', 1e3)} | {_fmt(r.get('ck_pp'), '.0f', 1e3)} |")
        rows = {c: {round(s['f'] / 1e9, 3): s for s in r.get('sens', [])} for c, r in dv.items()}
        fs = sorted({x for v in rows.values() for x in v})
        if fs:
            L += ["", "| f (GHz) | " + " | ".join(f"min amplitude {c} (mV)" for c in dv) + " |",
                  "|---" * (len(dv) + 1) + "|"]
            for x in fs:
                cells = []
                for c in dv:
                    s = rows[c].get(x)
                    cells.append("-" if s is None or s.get("a_min") is None
                                 else f"{s['a_min'] * 1e3:.0f}")
                L.append(f"| {x:g} | " + " | ".join(cells) + " |")
        png = _sensitivity_plot(oc.name, dv, folder)
        if png:
            L += ["", f"![input sensitivity]({png.name})"]
    if "picture" in f:
        L += ["", "## Layout", "", f"![{oc.name}]({f['picture']})"]
    L += ["", "Files: " + ", ".join(f"`{p}`" for p in (
        f"{oc.name}.gds", f"{oc.name}.cdl", f"{oc.name}.lef", "pex/", "drc/", "lvs/"))]
    path = folder / "summary.md"
    path.write_text("\n".join(L) + "\n")
    (folder / "summary.json").write_text(json.dumps(
        {**asdict(oc), "passed": oc.passed}, indent=1, default=str))
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m fascil cell",
        description="Build one current-mode cell at any size, sign it off (kit DRC alone "
                    "and abutted, kit LVS against its schematic, LEF) and extract it "
                    "(kpex RC), then its functional bench at tt and ss (and, for a "
                    "divider, fmax and sensitivity).")
    ap.add_argument("pcell", help="e.g. cml_buf, cml_div2")
    ap.add_argument("params", nargs="*", help="name=value, e.g. i_tail_ua=750 res=rsil")
    ap.add_argument("--name", help="cell name (default: <pcell>_<I>u[_rsil])")
    ap.add_argument("--out", type=Path, help="parent folder (default: build/cells)")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    ap.add_argument("--no-sweep", action="store_true",
                    help="a divider without its fmax and sensitivity sweep")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        params = parse_params(" ".join(a.params))
        prepared = prepare(a.pcell, params, a.name)
    except (ParamError, ValueError) as exc:
        # the parameter check and the sizing's own (the schematic is written from the
        # plan): nothing is written
        print(f"refused: {exc}", file=sys.stderr)
        return 2
    try:
        oc = run(a.pcell, params, name=a.name, out=a.out, corners=tuple(a.corners),
                 sweep=not a.no_sweep, jobs=a.jobs, prepared=prepared)
    except SignoffError as exc:
        print(f"failed: {exc}", file=sys.stderr)
        return 1
    return 0 if oc.passed else 1


if __name__ == "__main__":
    sys.exit(main())
