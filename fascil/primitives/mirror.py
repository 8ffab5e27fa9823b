"""NMOS bias current mirror: diode-connected reference MREF (IREF) and output MOUT
(IOUT), both on VSS, output/reference ratio an integer number of equal fingers.

Finger order: the reference fingers sit in the middle of the output fingers (one row,
same W and L), fingers of one device share their drain in pairs; a lone finger ends
its diffusion strip.  The diode connection is a Metal1 jumper beside the row from the
gate bus to the IREF bus.
"""
from __future__ import annotations

from .. import tech as t
from ..layout import Canvas
from ..pcells import Param, PCellDef, register
from .checks import check_fingers, check_l, check_w
from .mosrow import Finger, MosRow, Strip
from .ring import wrap_in_ring

PINS = ("IREF", "IOUT", "VSS")
DEVICE = "sg13_lv_nmos"
DRAIN = {"R": "IREF", "O": "IOUT"}


def finger_order(ref_fingers: int, ratio: int) -> list[str]:
    n_out = ref_fingers * ratio
    left = n_out // 2
    return ["O"] * left + ["R"] * ref_fingers + ["O"] * (n_out - left)


def strips_for(order: list[str], l: float) -> list[Strip]:
    strips, sd, gates = [], ["VSS"], []
    i = 0
    while i < len(order):
        dev = order[i]
        if i + 1 < len(order) and order[i + 1] == dev:
            sd += [DRAIN[dev], "VSS"]
            gates += [Finger("IREF", l)] * 2
            i += 2
        else:                                  # lone finger: its drain ends the strip
            sd += [DRAIN[dev]]
            gates += [Finger("IREF", l)]
            strips.append(Strip(sd, gates, prefix=f"M{len(strips)}_"))
            sd, gates = ["VSS"], []
            i += 1
    if gates:
        strips.append(Strip(sd, gates, prefix=f"M{len(strips)}_"))
    return strips


def _check(w, l, ref_fingers, ratio):
    check_l("l", l)
    check_fingers("ref_fingers", ref_fingers)
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio={ratio}: the output/reference ratio must be a whole "
                         f"number >= 1 (equal fingers match)")
    return check_w("w", w, ref_fingers)


def mirror(w: float = 2.0, l: float = 0.5, ref_fingers: int = 1, ratio: int = 4,
           ring: bool = True, name: str | None = None) -> Canvas:
    """``w``: reference W (total, um); the output is ``ratio`` x w."""
    wf = _check(w, l, ref_fingers, ratio)
    name = name or f"mirror_w{w:g}_r{ratio}"
    cv = Canvas.new(name, list(PINS))
    row = MosRow(DEVICE, wf, strips_for(finger_order(ref_fingers, ratio), l),
                 bulk="VSS").draw(cv)
    row.tie_gate_to_sd(cv, "IREF", side="left")
    cv.label("IREF", t.Metal1, row.jumper_x("left"), row.gate_bus_y["IREF"])
    for net in ("IOUT", "VSS"):
        xs = [sx for sx, n in zip(row.sd_x, row.sd) if n == net]
        cv.label(net, t.Metal2, xs[0], row.sd_bus_y[net])
    if ring:
        wrap_in_ring(cv, kind="p", net="VSS", row=row)
    return cv


def schematic(w: float = 2.0, l: float = 0.5, ref_fingers: int = 1, ratio: int = 4,
              ring: bool = True, name: str | None = None) -> str:
    _check(w, l, ref_fingers, ratio)
    name = name or f"mirror_w{w:g}_r{ratio}"
    n_out = ref_fingers * ratio
    return (f".SUBCKT {name} {' '.join(PINS)}\n"
            f"MREF IREF IREF VSS VSS {DEVICE} w={w:g}u l={l:g}u ng={ref_fingers} m=1\n"
            f"MOUT IOUT IREF VSS VSS {DEVICE} w={w * ratio:g}u l={l:g}u ng={n_out} m=1\n"
            f".ENDS\n")


PCELL = register(PCellDef(
    name="mirror",
    description="NMOS bias current mirror, diode-connected reference",
    params=(
        Param("w", "double", 2.0, "Reference W, total (um)"),
        Param("l", "double", 0.5, "L (um)"),
        Param("ref_fingers", "int", 1, "Reference fingers"),
        Param("ratio", "int", 4, "Output/reference ratio (whole number)"),
        Param("ring", "bool", True, "Draw the ptap guard ring"),
    ),
    generator=mirror,
    schematic=schematic,
))
