"""`make bench-cell`: the one-cell command timed on 2 cores.

Runs ``python -m fascil cell cml_div2 i_tail_ua=750 res=rsil --no-sweep --jobs 2`` under
``taskset -c 0,1`` into build/bench_cell/ and appends one row to the CSV: date, commit,
cores, wall minutes, the command's verdict, and the seconds of its steps.
"""
import argparse
import datetime
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PCELL, PARAMS, NAME = "cml_div2", ["i_tail_ua=750", "res=rsil"], "cml_div2_750u_rsil"
HEAD = "date,commit,cores,wall_min,result,steps_s,command\n"

ap = argparse.ArgumentParser()
ap.add_argument("--csv", type=Path, default=ROOT / "reports" / "bench_cell.csv")
ap.add_argument("--out", type=Path, default=ROOT / "build" / "bench_cell")
a = ap.parse_args()
cmd = [sys.executable, "-m", "fascil", "cell", PCELL, *PARAMS, "--no-sweep", "--jobs", "2",
       "--out", str(a.out)]
full = ["taskset", "-c", "0,1", *cmd]
print("bench-cell:", " ".join(full), flush=True)
t0 = time.monotonic()
rc = subprocess.run(full, cwd=ROOT).returncode
wall = time.monotonic() - t0
summ = a.out / NAME / "summary.json"
steps = ""
if summ.is_file():
    d = json.loads(summ.read_text())
    steps = ";".join(f"{c['name']}={c['seconds']:.0f}" for c in d["checks"])
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                        capture_output=True).stdout.strip()
result = "PASSED" if rc == 0 else "FAILED"
new = not a.csv.is_file()
with open(a.csv, "a") as fh:
    if new:
        fh.write(HEAD)
    fh.write(f"{datetime.date.today()},{commit},2,{wall / 60:.2f},{result},\"{steps}\","
             f"\"python -m fascil cell {PCELL} {' '.join(PARAMS)} --no-sweep --jobs 2 "
             f"(taskset -c 0,1)\"\n")
print(f"bench-cell: {result} in {wall / 60:.2f} min; appended to {a.csv}", flush=True)
sys.exit(rc)
