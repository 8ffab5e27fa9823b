"""Build the resload / guardring parameter sweep of ``sweep_resload_guardring.json``.

For every good case: the GDS (``<cell>.gds``: the kit LVS names its report after the
layout file, so file and top cell share the name) and, for resload, the CDL written by
``schematic()`` from the parameters (``<cell>.cdl`` merged series strips,
``<cell>_split.cdl`` one resistor per strip).

Run as a script: ``python tests/cases/primitives_sweep_res_ring.py OUTDIR`` writes them
all; the tests import :func:`build_case`.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from fascil.layout import export_gds
from fascil.primitives import guardring as gr
from fascil.primitives import resload as rl

HERE = Path(__file__).parent
SWEEP = HERE / "sweep_resload_guardring.json"


def load() -> dict:
    return json.loads(SWEEP.read_text())


def params(case: dict) -> dict:
    return {k: v for k, v in case.items() if k != "id"}


def build_case(gen: str, case: dict, outdir: Path) -> dict:
    """Draw one case into ``outdir``; returns paths and the top cell name."""
    outdir.mkdir(parents=True, exist_ok=True)
    p = params(case)
    if gen == "resload":
        cv = rl.resload(**p)
        top = cv.cell.name
        gds = outdir / f"{top}.gds"
        export_gds(cv.cell, gds)
        cdl = outdir / f"{top}.cdl"
        cdl.write_text(rl.schematic(**p))
        split = outdir / f"{top}_split.cdl"
        split.write_text(rl.schematic(**p, series="split"))
        return {"top": top, "gds": gds, "cdl": cdl, "cdl_split": split, "canvas": cv}
    if gen == "guardring":
        cv = gr.guardring(**p)
        top = cv.cell.name
        gds = outdir / f"{top}.gds"
        export_gds(cv.cell, gds)
        return {"top": top, "gds": gds, "canvas": cv}
    raise ValueError(f"unknown generator {gen!r}")


def build_all(outdir: Path) -> list[dict]:
    sweep = load()
    return [build_case(gen, c, outdir / gen / c["id"])
            for gen in ("resload", "guardring") for c in sweep[gen]]


if __name__ == "__main__":
    for r in build_all(Path(sys.argv[1] if len(sys.argv) > 1 else "build/prim_sweep")):
        print(r["top"], r["gds"])
