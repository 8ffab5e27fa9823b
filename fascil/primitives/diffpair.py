"""Differential pair with its tail: two matched sg13_lv_nmos (M1: D1/G1, M2: D2/G2)
on a common source S, and the tail transistor MT (S, gate VB, VSS).

One row, fingers of equal width W/fingers:

    [tail strip] [pair strip] [tail strip]       tail fingers split over both sides

Pair strip placements (A = M1 finger, B = M2 finger):
* ``interdigitated``: S A D1 A S B D2 B S A D1 A S ...  (A A B B groups alternate;
  needs an even finger count per device: two fingers share each drain),
* ``common_centroid``: D1 A S B D2 B S A D1 ...          (A B B A A B B A ...: each
  device's fingers are symmetric about the strip centre; any finger count).
Optional dummies (gate, source and drain-side diffusion on VSS) close each end of the
pair strip.
"""
from __future__ import annotations

from .. import tech as t
from ..layout import Canvas, snap
from ..pcells import Param, PCellDef, register
from .checks import check_fingers, check_l, check_w
from .mosrow import Finger, MosRow, Strip
from .ring import wrap_in_ring

PINS = ("D1", "D2", "G1", "G2", "S", "VB", "VSS")
DEVICE = "sg13_lv_nmos"


def pair_strip(fingers: int, placement: str, l: float) -> tuple[list[str], list[str]]:
    """(sd nets, gate nets) of the pair strip."""
    if placement == "interdigitated":
        if fingers % 2:
            raise ValueError(f"fingers={fingers}: interdigitated placement needs an even "
                             f"number of fingers per device (two fingers share each drain);"
                             f" use placement='common_centroid'")
        sd, gates = ["S"], []
        for k in range(fingers):          # fingers//2 groups per device, alternating
            d, g = ("D1", "G1") if k % 2 == 0 else ("D2", "G2")
            sd += [d, "S"]
            gates += [g, g]
        return sd, gates
    if placement == "common_centroid":
        sd, gates = ["D1"], []
        for k in range(2 * fingers):
            # D1 S D2 S D1 S ...: finger between D1/S is A, between S/D2 is B
            nxt = "S" if k % 2 == 0 else ("D2" if (k // 2) % 2 == 0 else "D1")
            cur = sd[-1]
            gates.append("G1" if "D1" in (cur, nxt) else "G2")
            sd.append(nxt)
        return sd, gates
    raise ValueError(f"placement='{placement}': use 'interdigitated' or 'common_centroid'")


def _sizes(w, l, fingers, tail_w, tail_l, tail_fingers):
    check_l("l", l)
    check_l("tail_l", tail_l)
    check_fingers("fingers", fingers)
    check_fingers("tail_fingers", tail_fingers)
    wf = check_w("w", w, fingers)
    wt = check_w("tail_w", tail_w, tail_fingers)
    if abs(wf - wt) > 1e-9:
        raise ValueError(
            f"w/fingers={wf} um and tail_w/tail_fingers={wt} um: pair and tail share one "
            f"diffusion row, so their finger widths must be equal")
    return wf


def diffpair(w: float = 4.0, l: float = 0.13, fingers: int = 4,
             tail_w: float = 4.0, tail_l: float = 0.13, tail_fingers: int = 4,
             placement: str = "common_centroid", dummies: bool = False,
             ring: bool = True, name: str | None = None) -> Canvas:
    wf = _sizes(w, l, fingers, tail_w, tail_l, tail_fingers)
    sd, gates = pair_strip(fingers, placement, l)
    pair = Strip(sd, [Finger(g, l) for g in gates], prefix="MP")
    strips = []
    left_t = (tail_fingers + 1) // 2
    right_t = tail_fingers // 2

    def tail(n, prefix):
        nets = ["VSS" if k % 2 == 0 else "S" for k in range(n + 1)]
        return Strip(nets, [Finger("VB", tail_l) for _ in range(n)], prefix=prefix)

    strips.append(tail(left_t, "MTL"))
    if dummies:   # dummy fingers on the pair's own diffusion, gate and outer side on VSS
        pair = Strip(["VSS", *sd, "VSS"], [Finger("VSS", l), *pair.gates, Finger("VSS", l)],
                     prefix="MP")
    strips.append(pair)
    if right_t:
        strips.append(tail(right_t, "MTR"))
    name = name or f"diffpair_w{w:g}_f{fingers}"
    cv = Canvas.new(name, list(PINS))
    row = MosRow(DEVICE, wf, strips, bulk="VSS").draw(cv)
    if dummies:      # dummy gates (Metal1 bus "VSS" above) down to the VSS bus
        row.tie_gate_to_sd(cv, "VSS", side="left")
    _pins(cv, row)
    if ring:
        wrap_in_ring(cv, kind="p", net="VSS", row=row)
    return cv


def _pins(cv: Canvas, row: MosRow):
    for net, y in row.gate_bus_y.items():
        if net == "VSS":
            continue
        xs = [gx for gx, f in zip(row.gate_x, row.gates) if f.gate == net]
        cv.label(net, t.Metal1, xs[0], y)
    for net, y in row.sd_bus_y.items():
        xs = [sx for sx, n in zip(row.sd_x, row.sd) if n == net]
        cv.label(net, t.Metal2, xs[0], y)


def schematic(w: float = 4.0, l: float = 0.13, fingers: int = 4,
              tail_w: float = 4.0, tail_l: float = 0.13, tail_fingers: int = 4,
              placement: str = "common_centroid", dummies: bool = False,
              ring: bool = True, name: str | None = None) -> str:
    """CDL from the parameters (not from the layout)."""
    wf = _sizes(w, l, fingers, tail_w, tail_l, tail_fingers)
    ends = pair_strip(fingers, placement, l)[0]       # also checks the placement
    name = name or f"diffpair_w{w:g}_f{fingers}"
    dev = DEVICE
    lines = [f".SUBCKT {name} {' '.join(PINS)}",
             f"M1 D1 G1 S VSS {dev} w={w:g}u l={l:g}u ng={fingers} m=1",
             f"M2 D2 G2 S VSS {dev} w={w:g}u l={l:g}u ng={fingers} m=1",
             f"MT S VB VSS VSS {dev} w={tail_w:g}u l={tail_l:g}u ng={tail_fingers} m=1"]
    if dummies:
        for k, d in enumerate((ends[0], ends[-1])):
            lines.append(f"MD{k} {d} VSS VSS VSS {dev} w={wf:g}u l={l:g}u ng=1 m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


PCELL = register(PCellDef(
    name="diffpair",
    description="NMOS differential pair with tail (sg13_lv_nmos)",
    params=(
        Param("w", "double", 4.0, "Pair device W, total (um)"),
        Param("l", "double", 0.13, "Pair device L (um)"),
        Param("fingers", "int", 4, "Fingers per pair device"),
        Param("tail_w", "double", 4.0, "Tail W, total (um)"),
        Param("tail_l", "double", 0.13, "Tail L (um)"),
        Param("tail_fingers", "int", 4, "Tail fingers"),
        Param("placement", "string", "common_centroid", "Pair placement",
              choices=("common_centroid", "interdigitated")),
        Param("dummies", "bool", False, "Dummy fingers at the pair's ends"),
        Param("ring", "bool", True, "Draw the ptap guard ring"),
    ),
    generator=diffpair,
    schematic=schematic,
))
