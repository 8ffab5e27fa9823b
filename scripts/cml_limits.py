"""`make cml-limits`: the four current-mode cells (and cmos2cml, rppd) at both ends of each load type's
tail-current range (fascil.cells.cml.tail_range), built from the generators and run
through the kit DRC (--no_density, no rule skipped), plus the first value outside each
end, which the PCell check must refuse.  Slow (minutes): not part of `make test`.

    python scripts/cml_limits.py [--jobs N] [--build build]
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fascil.cells import cml, conv
from fascil.layout import export_gds
from fascil.verify.drc import run_drc

CELLS = ("cml_buf", "cml_dlatch", "cml_dff", "cml_div2")

ap = argparse.ArgumentParser()
ap.add_argument("--jobs", type=int, default=2)
ap.add_argument("--build", type=Path, default=Path("build"))
a = ap.parse_args()
out = a.build / "limits"
out.mkdir(parents=True, exist_ok=True)

refused, cases = [], []
for res in cml.RES_KINDS:
    lo, hi = cml.tail_range(res)
    for ua in (lo - 1, hi + 1):
        try:
            cml.check_params(ua, res)
            refused.append(f"{res} {ua} uA: ACCEPTED (should be refused)")
        except ValueError as e:
            refused.append(f"{res} {ua} uA: refused ({e})")
    cases += [(fn, ua, res) for ua in (lo, hi) for fn in CELLS]
    if res == "rppd":       # the CMOS-to-CML converter takes the buffer's rppd range
        cases += [("cmos2cml", ua, res) for ua in (lo, hi)]

built = []
for i, (fn, ua, res) in enumerate(cases, 1):
    t0 = time.monotonic()
    name = f"{fn}_{ua}u_{res}_lim"
    cv = (conv.cmos2cml if fn == "cmos2cml" else getattr(cml, fn))(ua, res, name=name)
    gds = export_gds(cv.cell, out / f"{name}.gds") and out / f"{name}.gds"
    built.append((name, gds, cv.cell.devices))
    print(f"[{i}/{len(cases)}] built {name} ({time.monotonic() - t0:.0f} s)", flush=True)


def drc(item):
    name, gds, _dev = item
    r = run_drc(gds, run_dir=out / f"drc_{name}", topcell=name)
    print(f"DRC {name}: {r.summary()} ({r.seconds:.0f} s)", flush=True)
    return name, r


with ThreadPoolExecutor(a.jobs) as ex:
    results = dict(ex.map(drc, built))

print("\n| cell | devices | DRC |\n|---|---|---|")
for name, _gds, dev in built:
    print(f"| {name} | switch {dev.switch.w} um/{dev.switch.ng}, tail {dev.tail.w} um/"
          f"{dev.tail.ng}, {dev.res_kind} {dev.res_w} x {dev.res_l} um in "
          f"{dev.res_segments} | {results[name].summary()} |")
print()
for line in refused:
    print(line)
bad = [n for n, r in results.items() if not r.clean] + [x for x in refused if "ACCEPTED" in x]
print("FAILED: " + ", ".join(bad) if bad else "all limit cells DRC clean, outside values refused")
sys.exit(1 if bad else 0)
