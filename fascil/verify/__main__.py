"""Run the kit DRC or LVS over every built cell, in parallel, with a progress line per
cell and a summary table.  Exit status 1 when any cell fails.

    python -m fascil.verify drc [--jobs N] [--build build] [--batch] [NAME ...]
    python -m fascil.verify lvs [--jobs N] [--build build] [NAME ...]
    python -m fascil.verify drc --gds X.gds [--top NAME] [--run-dir D]   # any layout
    python -m fascil.verify lvs --gds X.gds --cdl X.cdl [--top NAME] [--run-dir D]
    python -m fascil.verify array [--build build]     # (re)build the abutment array
    python -m fascil.verify kitstats [--build build]  # kit runs of the last make test

Targets: every catalogue cell whose GDS is in <build>/gds, the abutment array
(<build>/gds/fascil_abut.gds, DRC only) and the driver self-test case
(<build>/cases/nmos_tap.gds against tests/cases/nmos_tap.cdl).
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ..catalog import CELLS, ROOT, TAP_CELL
from .arrays import between_taps, build_array
from .drc import Member, run_drc, run_drc_batch
from .lvs import run_lvs

ARRAY = "fascil_abut"


@dataclass
class Target:
    name: str
    gds: Path
    cdl: Path | None
    no_lvs: str | None = None
    drc_gds: Path | None = None      # what DRC checks (tapless: tap | cell | tap)
    drc_top: str | None = None

    def drc(self) -> tuple[Path, str]:
        return (self.drc_gds or self.gds), (self.drc_top or self.name)


def targets(build: Path) -> list[Target]:
    out = []
    for e in CELLS:
        g = build / "gds" / f"{e.name}.gds"
        if not g.is_file():
            continue
        if e.tapless:
            # DRC: placed between two tap cells; LVS: the same, flattened under the
            # cell's name (the taps add no device)
            out.append(Target(e.name, build / "gds" / f"{e.name}_intap_flat.gds",
                              e.cdl_path, e.no_lvs,
                              drc_gds=build / "gds" / f"{e.name}_intap.gds",
                              drc_top=f"{e.name}_intap"))
        else:
            out.append(Target(e.name, g, e.cdl_path, e.no_lvs))
    for arr in sorted((build / "gds").glob(f"{ARRAY}*.gds")):
        out.append(Target(arr.stem, arr, None, "abutment array: DRC only"))
    case = build / "cases" / "nmos_tap.gds"
    if case.is_file():
        out.append(Target("nmos_tap", case, ROOT / "tests" / "cases" / "nmos_tap.cdl"))
    return out


def make_array(build: Path) -> list[Path]:
    """The abutment array, and every tapless cell between tap cells."""
    gds = build / "gds"
    files = [gds / f"{e.name}.gds" for e in CELLS
             if e.in_arrays and not e.tapless and not e.mixed and e.name != TAP_CELL]
    loose = [gds / f"{e.name}.gds" for e in CELLS if e.in_arrays and e.tapless]
    mixed = [gds / f"{e.name}.gds" for e in CELLS if e.in_arrays and e.mixed]
    missing = [str(f) for f in files + loose + mixed if not f.is_file()]
    if missing:
        raise SystemExit(f"build the cells first (make cells); missing: {missing}")
    tap = gds / f"{TAP_CELL}.gds"
    for e in CELLS:
        if e.tapless:
            between_taps(gds / f"{e.name}.gds", tap, gds / f"{e.name}_intap.gds")
            between_taps(gds / f"{e.name}.gds", tap, gds / f"{e.name}_intap_flat.gds",
                         flat_name=e.name)
    for old in gds.glob(f"{ARRAY}*.gds"):
        old.unlink()
    return build_array(files, gds / f"{ARRAY}.gds", ARRAY, tapless=loose, tap=tap,
                       mixed=mixed)


def _table(rows: list[tuple[str, str, str]], head: tuple[str, str, str]) -> str:
    w = [max(len(r[i]) for r in [head, *rows]) for i in range(3)]
    fmt = "| " + " | ".join(f"{{:{n}}}" for n in w) + " |"
    lines = [fmt.format(*head), "|" + "|".join("-" * (n + 2) for n in w) + "|"]
    lines += [fmt.format(*r) for r in rows]
    return "\n".join(lines)


def kitstats(log: Path) -> str:
    """Number, wall and CPU seconds of the kit runs logged in ``log`` (_kit.run_kit)."""
    import json
    rows: dict[str, list[float]] = {}
    if log.is_file():
        for ln in log.read_text().splitlines():
            if ln.strip():
                d = json.loads(ln)
                r = rows.setdefault(d["kind"], [0, 0.0, 0.0])
                r[0] += 1
                r[1] += d["wall"]
                r[2] += d["cpu"]
    if not rows:
        return f"kit runs: none logged in {log}"
    lines = [f"kit runs ({log}):"]
    for kind, (n, wall, cpu) in sorted(rows.items()):
        lines.append(f"  {kind}: {n:.0f} runs, CPU {cpu:.0f} s, wall {wall:.0f} s summed")
    return "\n".join(lines)


def one_layout(what: str, gds: Path, cdl: Path | None, top: str | None,
               run_dir: Path | None, names: list[str]) -> int:
    """Kit DRC or LVS of one layout file (any cell, e.g. a re-sized one): a line with
    the verdict, exit status 1 unless clean."""
    if what not in ("drc", "lvs"):
        raise SystemExit(f"--gds goes with drc or lvs, not {what}")
    if names:
        raise SystemExit(f"--gds checks one layout: no cell names ({names})")
    if not gds.is_file():
        raise SystemExit(f"no layout {gds}")
    top = top or gds.stem
    rd = run_dir or gds.resolve().parent / what
    if what == "drc":
        if cdl is not None:
            raise SystemExit("--cdl goes with lvs")
        res = run_drc(gds, run_dir=rd, topcell=top)
    else:
        if cdl is None:
            raise SystemExit("lvs --gds needs --cdl (the reference schematic)")
        res = run_lvs(gds, cdl, topcell=top, run_dir=rd)
    print(f"{what.upper()} {top}: {'pass' if res.clean else 'FAIL'} ({res.summary()}) "
          f"[{rd}]", flush=True)
    return 0 if res.clean else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m fascil.verify")
    ap.add_argument("what", choices=("drc", "lvs", "array", "kitstats"))
    ap.add_argument("names", nargs="*")
    ap.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) // 2))
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--batch", action="store_true",
                    help="drc: every cell in one kit run, each judged on its own box "
                         "(fascil.verify.drc.run_drc_batch; one deck set-up instead of one "
                         "per cell)")
    ap.add_argument("--gds", type=Path, help="check this layout instead of built "
                    "catalogue cells (drc, lvs); its top cell --top (default: the file's stem)")
    ap.add_argument("--cdl", type=Path, help="lvs --gds: the reference schematic")
    ap.add_argument("--top", help="--gds: the top cell")
    ap.add_argument("--run-dir", type=Path, help="--gds: the kit's run folder "
                    "(default: <gds folder>/<drc|lvs>)")
    a = ap.parse_intermixed_args(argv)
    if a.gds is not None:
        return one_layout(a.what, a.gds, a.cdl, a.top, a.run_dir, a.names)
    if a.cdl is not None or a.top is not None or a.run_dir is not None:
        ap.error("--cdl, --top and --run-dir go with --gds")
    if a.batch and a.what != "drc":
        ap.error("--batch goes with drc only")
    build = a.build.resolve()
    if a.what == "kitstats":
        from ._kit import kit_log
        os.environ.setdefault("FASCIL_BUILD", str(build))
        print(kitstats(kit_log()))
        return 0
    if a.what == "array":
        for f in make_array(build):
            print(f"wrote {f}")
        return 0
    todo = [tg for tg in targets(build) if not a.names or tg.name in a.names]
    if a.names and len(todo) != len(set(a.names)):
        known = [tg.name for tg in targets(build)]
        raise SystemExit(f"unknown or unbuilt cell(s) in {a.names}; built: {known}")
    if not todo:
        raise SystemExit(f"nothing to check in {build}: run `make cells` first")
    rows, failed = {}, 0
    t0 = time.monotonic()
    batched = {}
    if a.batch:
        print(f"DRC: {len(todo)} cell(s) in one batch run (minutes)", flush=True)
        batched = run_drc_batch([Member(tg.name, *tg.drc()) for tg in todo],
                                run_dir=build / "drc" / "_batch")

    def job(tg: Target):
        rd = build / a.what / tg.name
        if batched:
            return batched[tg.name]
        if a.what == "drc":
            g, top = tg.drc()
            return run_drc(g, run_dir=rd, topcell=top)
        if tg.cdl is None:
            return None
        return run_lvs(tg.gds, tg.cdl, topcell=tg.name, run_dir=rd)

    print(f"{a.what.upper()}: {len(todo)} cell(s) on {a.jobs} job(s)", flush=True)
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        futs = {pool.submit(job, tg): tg for tg in todo}
        for k, fut in enumerate(as_completed(futs), 1):
            tg = futs[fut]
            res = fut.result()
            if res is None:
                status, detail = "n/a", tg.no_lvs or "no reference CDL"
                if not tg.no_lvs:
                    failed += 1
                    status = "FAIL"
            else:
                status = "pass" if res.clean else "FAIL"
                detail = res.summary()
                failed += not res.clean
            rows[tg.name] = (tg.name, status, detail)
            print(f"[{k}/{len(todo)}] {tg.name}: {status} ({detail})", flush=True)
    table = _table([rows[tg.name] for tg in todo], ("cell", a.what.upper(), "detail"))
    print("\n" + table)
    print(f"\n{len(todo) - failed} passed, {failed} failed "
          f"({time.monotonic() - t0:.0f} s)")
    rep = build / "reports" / f"{a.what}.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(f"# {a.what.upper()} summary\n\n{table}\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
