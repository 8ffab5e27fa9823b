"""Build one cell of any PCell of the Fascil library at any parameters.

    klayout -zz -r scripts/build_cell.py -rd pcell=cml_div2 \
        -rd params="i_tail_ua=750 res=rsil" -rd name=cml_div2_750u_rsil -rd gds=out.gds \
        [-rd png=out.png]

(KLAYOUT_PYTHONPATH must hold the 3.13 venv's site-packages and the repo root; `make
cell` and `python -m fascil cell` run it.)  Exit status 1, and no GDS, when a parameter
is refused (its name, range and rule printed) or the PCell draws nothing.
"""
import sys
import time
from pathlib import Path

from fascil.pcells import ParamError, parse_params
from fascil.pcells.klayout_lib import register_library
from fascil.pcells.static import BuildError, build

pcell = str(globals().get("pcell", ""))
name = str(globals().get("name", "")) or pcell
gds = Path(str(globals().get("gds", f"build/cells/{name}/{name}.gds")))
t0 = time.monotonic()
try:
    params = parse_params(str(globals().get("params", "")))
    register_library()
    bbox = build(pcell, params, name, gds)
except (ParamError, BuildError) as exc:
    print(f"build_cell: {exc}", file=sys.stderr, flush=True)
    sys.exit(1)
print(f"build_cell: {name}: {bbox.width():.2f} x {bbox.height():.2f} um -> {gds} "
      f"({time.monotonic() - t0:.1f} s)", flush=True)
png = str(globals().get("png", ""))
if png:
    from fascil.pcells.figure import render_gds
    w = 1200
    h = max(240, min(900, round(w * (bbox.height() + 1.2) / (bbox.width() + 1.2))))
    render_gds(gds, png, size=(w, h))
    print(f"build_cell: picture -> {png}", flush=True)
