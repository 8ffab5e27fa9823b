"""PMOS active load pair: two matched sg13_lv_pmos from VDD to OUTP / OUTN with a
common gate VBP (tie it to VSS for a triode load, or to a bias), in an NWell ringed by
its ntap to VDD.  Fingers placed common-centroid (A B B A ...) on one diffusion strip.
"""
from __future__ import annotations

from .. import tech as t
from ..layout import Canvas
from ..pcells import Param, PCellDef, register
from .checks import check_fingers, check_l, check_w
from .diffpair import pair_strip
from .mosrow import Finger, MosRow, Strip
from .ring import wrap_in_ring

PINS = ("OUTP", "OUTN", "VBP", "VDD")
DEVICE = "sg13_lv_pmos"
RENAME = {"D1": "OUTP", "D2": "OUTN", "S": "VDD", "G1": "VBP", "G2": "VBP"}


def _check(w, l, fingers):
    check_l("l", l)
    check_fingers("fingers", fingers)
    return check_w("w", w, fingers)


def pmosload(w: float = 2.0, l: float = 0.13, fingers: int = 2, ring: bool = True,
             name: str | None = None) -> Canvas:
    """``w``: W of each load device (total, um)."""
    wf = _check(w, l, fingers)
    name = name or f"pmosload_w{w:g}_f{fingers}"
    sd, gates = pair_strip(fingers, "common_centroid", l)
    strip = Strip([RENAME[n] for n in sd], [Finger(RENAME[g], l) for g in gates],
                  prefix="MP")
    cv = Canvas.new(name, list(PINS))
    row = MosRow(DEVICE, wf, [strip], bulk="VDD").draw(cv)
    cv.label("VBP", t.Metal1, row.gate_x[0], row.gate_bus_y["VBP"])
    for net in ("OUTP", "OUTN", "VDD"):
        xs = [sx for sx, n in zip(row.sd_x, row.sd) if n == net]
        cv.label(net, t.Metal2, xs[0], row.sd_bus_y[net])
    if ring:
        wrap_in_ring(cv, kind="n", net="VDD", row=row)
    return cv


def schematic(w: float = 2.0, l: float = 0.13, fingers: int = 2, ring: bool = True,
              name: str | None = None) -> str:
    _check(w, l, fingers)
    name = name or f"pmosload_w{w:g}_f{fingers}"
    return (f".SUBCKT {name} {' '.join(PINS)}\n"
            f"MLP OUTP VBP VDD VDD {DEVICE} w={w:g}u l={l:g}u ng={fingers} m=1\n"
            f"MLN OUTN VBP VDD VDD {DEVICE} w={w:g}u l={l:g}u ng={fingers} m=1\n"
            f".ENDS\n")


PCELL = register(PCellDef(
    name="pmosload",
    description="PMOS active load pair in NWell with ntap ring",
    params=(
        Param("w", "double", 2.0, "W of each load (um)"),
        Param("l", "double", 0.13, "L (um)"),
        Param("fingers", "int", 2, "Fingers per device"),
        Param("ring", "bool", True, "Draw the ntap ring"),
    ),
    generator=pmosload,
    schematic=schematic,
))
