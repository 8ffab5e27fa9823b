"""The current-mode stage in the template: the layout facts its sizing reads.

The sizing (:mod:`fascil.sizing.catalogue`) needs two numbers from the drawing: the
finger width a row of the stage's family may use, and the narrowest load that carries
the tail current.  They live here, below both: the sizing reads them without importing
the drawing code (:mod:`fascil.cells`), and the drawing checks them against the
template (``fascil.cells.cml._fit``: the cap must fit the row; the load must fit the
ring).

* :data:`FINGER_CAP`: the finger-width cap of each cell family's row (um).  Fixed
  numbers, so the sizes (and the hand-written CDL that carries them) do not move with
  every template detail.
* :data:`HEAD_ROWS`, :func:`load_width`: the loads' contact rows per head and the
  narrowest load width whose heads and Metal1 carry I_tail (the current limits of
  :func:`fascil.primitives.resload.plan`).
"""
from __future__ import annotations

from .. import tech as t
from ..primitives import resload as rl

#: finger-width cap per cell family (um): the buffer row (3 gate buses) and the latch
#: row (6 gate buses: the latch family, the two-pair clock-control cells)
FINGER_CAP = {"buf": 2.4, "latch": 0.95}

#: most contact rows per load head: the upright rppd loads one (the primitive's row;
#: they grow wider instead), the folded rsil loads two (their width is bound by the
#: fold's height)
HEAD_ROWS = {"rppd": 1, "rsil": rl.MAX_HEAD_ROWS}


def load_width(i_tail: float, kind: str) -> float:
    """Narrowest load width (0.01 um steps) whose head contacts (up to
    :data:`HEAD_ROWS` rows) and Metal1 carry I_tail: the current limits of
    ``resload.plan`` (Cont per cut, Metal1 by width; fascil.tech.EM_SOURCE)."""
    w = t.resistor(kind).min_width
    i_ma = i_tail * 1e3
    while (HEAD_ROWS[kind] * rl.contacts_per_end(kind, w) * rl.cont_imax_ma() < i_ma - 1e-9
           or rl.m1_imax_ma(w) < i_ma - 1e-9):
        w = round(w + 0.01, 2)
    return w
