"""Build every catalogue cell through the Fascil KLayout PCell library.

Run by `make cells` as:  klayout -zz -r scripts/build_cells.py -rd outdir=build/gds
(KLAYOUT_PYTHONPATH must hold the 3.13 venv's site-packages and the repo root.)
Each cell is instantiated as a PCell of library "Fascil", converted to a static cell,
renamed to its catalogue name and written alone to <outdir>/<name>.gds
(fascil.pcells.static.build).
"""
import sys
import time
from pathlib import Path

from fascil.catalog import CELLS
from fascil.pcells.klayout_lib import register_library
from fascil.pcells.static import build

outdir = Path(globals().get("outdir", "build/gds"))
only = set(filter(None, str(globals().get("only", "")).split(",")))
outdir.mkdir(parents=True, exist_ok=True)
register_library()

failed = []
todo = [e for e in CELLS if not only or e.name in only]
for i, e in enumerate(todo, 1):
    t0 = time.monotonic()
    path = outdir / f"{e.name}.gds"
    try:
        bbox = build(e.pcell, e.params, e.name, path)
    except Exception as exc:        # ParamError, BuildError: reported, the run fails
        failed.append(e.name)
        print(f"[{i}/{len(todo)}] {e.name}: {exc}", flush=True)
        continue
    print(f"[{i}/{len(todo)}] {e.name}: {bbox.width():.2f} x {bbox.height():.2f} um -> "
          f"{path} ({time.monotonic() - t0:.1f} s)", flush=True)

if failed:
    print(f"FAILED: {', '.join(failed)}")
    sys.exit(1)
