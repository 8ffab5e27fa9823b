"""One PNG per primitive PCell at its default parameters, for docs/pcells.md.

    klayout -zz -r scripts/pcell_figures.py -rd outdir=docs/img
"""
from pathlib import Path

from fascil.pcells import REGISTRY
from fascil.pcells.figure import render
from fascil.pcells.klayout_lib import register_library

register_library()
outdir = Path(globals().get("outdir", "build/img"))
for name, pdef in sorted(REGISTRY.items()):
    if name == "frame":
        continue
    params = {p.name: p.default for p in pdef.params}
    print(f"wrote {render(name, params, outdir / f'pcell_{name}.png')}")
