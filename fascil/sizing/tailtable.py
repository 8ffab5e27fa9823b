"""The clocked-tail fit table, read: ``data/latch_tail_fit.csv``.

:mod:`fascil.sizing.tailfit` simulates the drawn latches and writes the table (``make
tail-fit``); this module only reads it, so that the catalogue's plans
(:mod:`fascil.sizing.catalogue`) take the drawn clocked tails' finger count from it
without importing the fit's simulation machinery.  Per load type and tail current the
table holds the factor k = n* wf / m_tail.w (the simulated finger count n* of the drawn
finger width wf over the sizing's tail width).
"""
from __future__ import annotations

import csv
import math
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..sim.ngspice import REPO
from .errors import SizingError

CSV_PATH = REPO / "data" / "latch_tail_fit.csv"


@lru_cache(maxsize=2)
def load(path: Path = CSV_PATH) -> dict:
    """res -> (I_tail [uA] array, k array)."""
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run `make nmos-table`")
    with open(path) as fh:
        lines = [ln for ln in fh if not ln.startswith("#")]
    out: dict[str, list] = {}
    for r in csv.DictReader(lines):
        out.setdefault(r["res"], []).append((float(r["i_tail_ua"]), float(r["k"])))
    return {k: tuple(np.array(c) for c in zip(*sorted(v))) for k, v in out.items()}


def tail_fingers(i_tail: float, res: str, w_sized: float, wf: float) -> int:
    """Clocked-tail finger count at finger width ``wf`` for the sizing's tail width
    ``w_sized`` (k interpolated in I_tail from the fit table, rounded up)."""
    tab = load()
    if res not in tab:
        raise SizingError(f"no clocked-tail fit for {res} loads in {CSV_PATH.name}")
    ua, k = tab[res]
    x = i_tail * 1e6
    if not ua[0] - 1e-6 <= x <= ua[-1] + 1e-6:
        raise SizingError(f"I_tail={x:g} uA is outside the clocked-tail fit "
                          f"{ua[0]:g}..{ua[-1]:g} uA for {res} ({CSV_PATH.name})")
    return max(1, math.ceil(float(np.interp(x, ua, k)) * w_sized / wf - 1e-6))
