"""Parasitic extraction with klayout-pex (``kpex``, 2.5D analytical engine).

The one place the project calls kpex:

    extract(cell, gds, workdir, mode="CC") -> netlist path

kpex runs the kit's KLayout LVS extraction for connectivity (its own comparison is not
used: kpex compares per-finger devices against a schematic, so it always reports a
mismatch; connectivity and pin names come from the layout's labels), then the 2.5D
engine, and writes a SPICE netlist whose ``.SUBCKT`` is the top cell with the layout's
pin names.  Any failure raises :class:`PexError` naming the log; there is no fall-back
to a schematic.

``pre_layout``: the kit's MOS subcircuits default to ``pre_layout=1``, which lengthens the
gate overlap (``lov``/``dlq`` in sg13g2_moslv_parm.lib) to stand in for layout
capacitance the extraction also counts.  ``extract(..., pre_layout=0)`` appends
``pre_layout=0`` to every extracted MOS instance; ``pre_layout=None`` leaves kpex's
netlist as written (kit default 1).  docs/extraction.md gives the measurement behind
the default.

Command line (``make pex``): extract every current-mode catalogue cell into build/pex/:

    python -m fascil.verify.pex [--mode CC|RC] [--jobs N] [NAME ...]
    python -m fascil.verify.pex --gds X.gds [--cell NAME] [--mode RC] [--out DIR]   # any layout
"""
from __future__ import annotations

import argparse
import fcntl
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..sim.ngspice import PDK_ROOT

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
PEX_DIR = BUILD / "pex"
#: kpex: $KPEX, else beside $PEX_PY (the py312 venv's python, as the Makefile sets it)
KPEX = Path(os.environ.get("KPEX") or Path(os.environ.get(
    "PEX_PY", ROOT / ".venvs" / "py312" / "bin" / "python")).parent / "kpex")
MODES = ("CC", "RC")
#: what the extracted MOS instances get unless the caller says otherwise (see
#: docs/extraction.md)
DEFAULT_PRE_LAYOUT = 0
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class PexError(RuntimeError):
    def __init__(self, msg: str, log: Path | None = None):
        super().__init__(msg + (f" (log: {log})" if log else ""))
        self.log = log


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of ``.SUBCKT cell`` in ``netlist`` (continuation lines joined)."""
    text = netlist.read_text().replace("\n+", " ")
    for ln in text.splitlines():
        f = ln.split()
        if len(f) > 1 and f[0].upper() == ".SUBCKT" and f[1] == cell:
            return [p for p in f[2:] if "=" not in p]
    raise PexError(f"no .SUBCKT {cell} in {netlist}")


def set_pre_layout(netlist: Path, value: int, out: Path) -> Path:
    """Copy ``netlist`` to ``out`` with ``pre_layout=value`` on every MOS instance."""
    if value not in (0, 1):
        raise ValueError(f"pre_layout must be 0 or 1, not {value!r}")
    lines = netlist.read_text().split("\n")
    res, n = [], 0
    i = 0
    while i < len(lines):
        # an instance with its continuation lines
        block = [lines[i]]
        while i + 1 < len(lines) and lines[i + 1].startswith("+"):
            i += 1
            block.append(lines[i])
        head = " ".join(b.lstrip("+") for b in block).split()
        if head and head[0][:1].upper() == "X" and any(m in head for m in MOS_MODELS):
            block = [re.sub(r"\s*\bpre_layout=\S+", "", b) for b in block]
            block[-1] += f" pre_layout={value}"
            n += 1
        res.extend(block)
        i += 1
    # written aside and renamed: a bench reading `out` meanwhile (another make target
    # sharing build/pex) sees the old or the new file, never a part
    tmp = out.with_name(out.name + f".tmp{os.getpid()}")
    tmp.write_text("\n".join(res))
    os.replace(tmp, out)
    return out


def extract(cell: str, gds: Path, workdir: Path, mode: str = "CC", *,
            schematic: Path | None = None,
            pre_layout: int | None = DEFAULT_PRE_LAYOUT) -> Path:
    """klayout-pex 2.5D extraction of top cell `cell` of `gds` into workdir; returns the
    SPICE netlist path, whose .subckt is named `cell` with the layout's pin names.
    Raises PexError (with the log path) on any failure - never falls back to a schematic.

    mode: "CC" (coupling capacitances) or "RC" (also wire resistances).
    schematic: optional reference for kpex's LVS step (net naming only; not needed).
    pre_layout: 0/1 written on every MOS instance, None to keep kpex's netlist as is.
    """
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    if pre_layout not in (None, 0, 1):
        raise ValueError(f"pre_layout must be None, 0 or 1, not {pre_layout!r}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"{cell}: no GDS {gds}")
    if not KPEX.is_file():
        raise PexError(f"kpex not found at {KPEX} (make setup builds .venvs/py312)")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    run = workdir / f"run_{mode}"
    if run.exists():
        shutil.rmtree(run)          # no stale LVSDB cache from an earlier layout
    raw = workdir / f"{cell}.{mode}.kpex.spice"
    log = workdir / f"kpex_{mode}.log"
    for p in (raw, log):
        if p.exists():
            p.unlink()
    cmd = [str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--gds", str(gds),
           "--cell", cell, "--2.5D", "--mode", mode, "--threads", "1",
           "--out-dir", str(run), "-o", str(raw)]
    if schematic is not None:
        cmd += ["--schematic", str(schematic)]
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    t0 = time.monotonic()
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, cwd=workdir, env=env, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    (workdir / f"kpex_{mode}.seconds").write_text(f"{time.monotonic() - t0:.1f}\n")
    if rc != 0:
        raise PexError(f"{cell}: kpex exited with {rc}", log)
    if not raw.is_file():
        raise PexError(f"{cell}: kpex wrote no netlist", log)
    ports = subckt_ports(raw, cell)
    if not ports:
        raise PexError(f"{cell}: .SUBCKT {cell} has no ports", log)
    if pre_layout is None:
        return raw
    return set_pre_layout(raw, pre_layout, workdir / f"{cell}.{mode}.pl{pre_layout}.spice")


def kpex_seconds(workdir: Path, mode: str = "CC") -> float | None:
    p = Path(workdir) / f"kpex_{mode}.seconds"
    return float(p.read_text()) if p.is_file() else None


# --- catalogue -------------------------------------------------------------------------
def current_mode_cells() -> list[str]:
    """Every current-mode (cml_*) cell of the catalogue, and the mixed converters."""
    from ..catalog import CELLS
    return [e.name for e in CELLS if e.pcell.startswith("cml_") or e.mixed]


def catalogue_netlist(cell: str, mode: str = "CC", pre_layout: int | None = DEFAULT_PRE_LAYOUT,
                      build: Path = BUILD, fresh: bool = False) -> Path:
    """The extracted netlist of catalogue cell `cell` (build/gds/<cell>.gds) under
    build/pex/<cell>/; extracted once, reused while newer than the GDS."""
    gds = build / "gds" / f"{cell}.gds"
    if not gds.is_file():
        raise PexError(f"{cell}: {gds} missing (run make cells)")
    work = build / "pex" / cell
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{cell}.{mode}.kpex.spice"
    # one extraction at a time per cell and mode (parallel test workers share build/)
    with open(work / f".lock_{mode}", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        if fresh or not raw.is_file() or raw.stat().st_mtime < gds.stat().st_mtime:
            extract(cell, gds, work, mode, pre_layout=None)
        if pre_layout is None:
            return raw
        out = work / f"{cell}.{mode}.pl{pre_layout}.spice"
        if not out.is_file() or out.stat().st_mtime < raw.stat().st_mtime:
            set_pre_layout(raw, pre_layout, out)
        return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="kpex 2.5D extraction of the current-mode "
                                 "catalogue cells into build/pex/")
    ap.add_argument("names", nargs="*", help="cells (default: every cml_* cell)")
    ap.add_argument("--mode", nargs="+", default=["CC"], choices=MODES)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", type=Path, default=BUILD)
    ap.add_argument("--gds", type=Path, help="extract this layout (any cell) instead of "
                    "catalogue cells; its top cell --cell (default: the file's stem)")
    ap.add_argument("--cell", help="--gds: the top cell")
    ap.add_argument("--out", type=Path, help="--gds: the work folder (default: <gds "
                    "folder>/pex)")
    ap.add_argument("--pre-layout", type=int, choices=(0, 1), default=DEFAULT_PRE_LAYOUT)
    a = ap.parse_args(argv)
    if a.gds is not None:
        if a.names:
            ap.error("--gds extracts one layout: no cell names")
        cell = a.cell or a.gds.stem
        out = a.out or a.gds.resolve().parent / "pex"
        rc = 0
        for m in a.mode:
            t0 = time.monotonic()
            try:
                p = extract(cell, a.gds, out, m, pre_layout=a.pre_layout)
                print(f"pex {cell} {m}: {time.monotonic() - t0:.1f} s  {p}", flush=True)
            except PexError as exc:
                print(f"pex {cell} {m}: FAILED {exc}", flush=True)
                rc = 1
        return rc
    names = a.names or current_mode_cells()
    known = current_mode_cells()
    bad = [n for n in names if n not in known]
    if bad:
        ap.error(f"not current-mode catalogue cells: {bad}; known: {known}")
    jobs = [(n, m) for n in names for m in a.mode]
    failed = []

    def one(job):
        n, m = job
        t0 = time.monotonic()
        try:
            p = catalogue_netlist(n, m, build=a.build, fresh=True)
            print(f"pex {n:18s} {m}: {time.monotonic() - t0:6.1f} s  {p}", flush=True)
        except PexError as exc:
            failed.append(n)
            print(f"pex {n:18s} {m}: FAILED {exc}", flush=True)

    print(f"pex: {len(jobs)} extraction(s), {a.jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        list(ex.map(one, jobs))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
