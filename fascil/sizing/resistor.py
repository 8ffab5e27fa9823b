"""Poly load resistors of the IHP SG13G2 kit (rppd, rsil): resistance model
and geometry for a target value.

Source of the numbers: the kit's ngspice model files
``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/``

* ``cornerRES.lib``: sheet resistance per corner section
  (res_typ: rsh_rppd = 260.0, rsh_rsil = 7.0; res_wcs: 286.0 / 7.98;
  res_bcs: 234.0 / 6.02 ohm/sq).
* ``resistors_mod.lib`` (subckts ``rppd`` / ``rsil``, r3_cmc model):
  the subckt widens the body (``weff = w + 0.006u`` for rppd, ``w + 0.01u``
  for rsil) and the r3_cmc model card adds ``xw`` (0.006 / 0.01 um) once
  more, so the body is ``rsh * l / (w + 2 dw)``; each of the two ends adds
  ``rz = rzspec / w`` (rzspec = 35e-6 ohm m for rppd, 4.5e-6 ohm m for
  rsil).  Temperature: tc1 = 170e-6 / tc2 = 0.4e-6 (rppd body),
  tc1rc = -950e-6 (rppd ends), tc1 = tc1rc = 3100e-6 / tc2 = tc2rc = 0.3e-6
  (rsil).

The formula reproduces the kit subckt: ``tests/test_sizing.py`` simulates
the subckt for several geometries and requires agreement within 1 %.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from .errors import SizingError
from .rules import GRID, RES_MAX_SEGMENT_L, RES_MAX_W, RES_MIN_L, RES_MIN_W


@dataclass(frozen=True)
class ResKind:
    name: str
    rsh: dict            # corner section -> ohm/sq
    dw: float            # um, added to w twice (subckt weff and model xw)
    rzspec: float        # ohm*um end resistance per end, divided by w [um]
    tc1: float
    tc2: float
    tc1_end: float
    tc2_end: float


KINDS = {
    "rppd": ResKind("rppd", {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0},
                    0.006, 35.0, 170e-6, 0.4e-6, -950e-6, 0.0),
    "rsil": ResKind("rsil", {"res_typ": 7.0, "res_wcs": 7.98, "res_bcs": 6.02},
                    0.01, 4.5, 3100e-6, 0.3e-6, 3100e-6, 0.3e-6),
}


def kind(name: str) -> ResKind:
    try:
        return KINDS[name]
    except KeyError:
        raise SizingError(f"load resistor type must be 'rppd' or 'rsil', "
                          f"not {name!r}") from None


def resistance(name: str, w: float, l: float, segments: int = 1,
               section: str = "res_typ", temp: float = 27.0) -> float:
    """Resistance [ohm] of *segments* series segments of w x l [um]."""
    k = kind(name)
    dt = temp - 27.0
    body = k.rsh[section] * l / (w + 2 * k.dw) * (1 + k.tc1 * dt + k.tc2 * dt * dt)
    ends = 2 * k.rzspec / w * (1 + k.tc1_end * dt + k.tc2_end * dt * dt)
    return segments * (body + ends)


def length_for(name: str, r: float, w: float, segments: int = 1) -> float:
    """Segment length [um] giving total resistance *r* at tt, 27 C."""
    k = kind(name)
    per_seg = r / segments - 2 * k.rzspec / w
    return per_seg * (w + 2 * k.dw) / k.rsh["res_typ"]


@dataclass(frozen=True)
class ResSize:
    """Resistor geometry for the layout PCell: *segments* equal segments of
    ``w`` x ``l`` um in series; ``r`` is the resulting tt/27 C value."""
    kind: str
    w: float
    l: float
    segments: int
    r: float


def _snap_up(x: float) -> float:
    return math.ceil(round(x / GRID, 6)) * GRID


def _snap(x: float) -> float:
    return round(round(x / GRID) * GRID, 6)


def geometry(name: str, r: float, w: float | None = None,
             max_segment_l: float = RES_MAX_SEGMENT_L) -> ResSize:
    """Pick w, l, segments for resistance *r* [ohm].

    With ``w`` given, only l and the segment count are chosen; a length
    below the rule raises :class:`SizingError`.  Without ``w`` the narrowest
    width (from the minimum, 0.05 um steps) is used whose segment meets the
    minimum length and whose body (sheet) part is at least half of the
    value, so that the resistor follows the sheet-resistance corners rather
    than the end (contact) resistance."""
    k = kind(name)
    if r <= 0:
        raise SizingError(f"resistance must be positive, got {r} ohm")
    if w is not None and w < RES_MIN_W:
        raise SizingError(f"{name} width {w} um is below the minimum width "
                          f"{RES_MIN_W} um")
    widths = [w] if w is not None else \
        [round(RES_MIN_W + i * 0.05, 6) for i in range(int((RES_MAX_W - RES_MIN_W) / 0.05) + 1)]
    for ww in widths:
        seg = 1
        while True:
            l = length_for(name, r, ww, seg)
            if l <= max_segment_l or l <= 0:
                break
            seg += 1
        l = _snap(l)
        body_ok = 2 * k.rzspec / ww * seg <= 0.5 * r
        if w is not None or (l >= RES_MIN_L and body_ok):
            if l < RES_MIN_L:
                raise SizingError(
                    f"{name} of {r:.4g} ohm at w={ww} um needs l={l:.3g} um, "
                    f"shorter than the minimum length {RES_MIN_L} um "
                    f"(end resistance alone is {2 * k.rzspec / ww:.3g} ohm)")
            return ResSize(name, ww, l, seg, resistance(name, ww, l, seg))
    raise SizingError(f"{name} of {r:.4g} ohm needs a segment shorter than the "
                      f"minimum length {RES_MIN_L} um even at w={RES_MAX_W} um")
