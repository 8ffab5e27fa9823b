"""Parameter checks shared by the primitive PCells: a value outside a rule raises a
ValueError that names the parameter and the rule (nothing is drawn)."""
from __future__ import annotations

from .. import tech as t
from ..layout import snap

#: largest L and finger W accepted: the range the sizing tables characterise the
#: kit's PSP model over is much narrower; 10 um bounds the geometry we draw and test
MOS_MAX_L = 10.0
MOS_MAX_WF = 10.0
#: a finger must hold a contact in its source/drain: Cont + Activ enclosure both sides
MOS_MIN_WF = max(t.MOS_MIN_W, t.Cont.width + 2 * t.enclosure(t.Cont, t.Activ)[0])


def check_l(name: str, l: float) -> float:
    g2 = 2 * t.GRID
    if l < t.MOS_MIN_L - 1e-9:
        raise ValueError(f"{name}={l} um: below the minimum gate length {t.MOS_MIN_L} um "
                         f"(rule Gat.a)")
    if l > MOS_MAX_L + 1e-9:
        raise ValueError(f"{name}={l} um: above {MOS_MAX_L} um, outside the model range "
                         f"Fascil draws and tests")
    if abs(round(l / g2) * g2 - l) > 1e-9:
        raise ValueError(f"{name}={l} um: not a multiple of {g2:g} um (gates are drawn "
                         f"centred on the {t.GRID} um grid)")
    return l


def check_fingers(name: str, n: int) -> int:
    if int(n) != n or n < 1:
        raise ValueError(f"{name}={n}: needs a whole number of fingers >= 1")
    return int(n)


def check_w(name: str, w: float, fingers: int) -> float:
    """Finger width of a device of total ``w`` in ``fingers`` fingers."""
    wf = w / fingers
    if wf < MOS_MIN_WF - 1e-9:
        raise ValueError(
            f"{name}={w} um over {fingers} finger(s) = {wf:.3f} um per finger: below "
            f"{MOS_MIN_WF} um (rule Act.a / a contacted source/drain: Cnt.a + 2 x Cnt.c)")
    if wf > MOS_MAX_WF + 1e-9:
        raise ValueError(f"{name}={w} um over {fingers} finger(s) = {wf:.3f} um per "
                         f"finger: above {MOS_MAX_WF} um; use more fingers")
    # fingers are drawn centred on their row: half a finger must be on the grid too
    g2 = 2 * t.GRID
    if abs(round(wf / g2) * g2 - wf) > 1e-9:
        raise ValueError(f"{name}={w} um over {fingers} fingers = {wf:g} um per finger: "
                         f"not a multiple of {g2:g} um (twice the {t.GRID} um grid, as "
                         f"fingers are centred); choose w as a multiple of {fingers} x {g2:g} um")
    return snap(wf)
