"""Contacted guard ring (tap ring) PCell and the ``ring_around`` helper.

``guardring(inner_w, inner_h, kind)`` draws a closed tap ring around an empty inner
rectangle whose lower-left corner is the origin: the ring Activ's inner edges lie on
the rectangle (0, 0)-(inner_w, inner_h), so the rectangle is the Activ-free opening.

* kind ``"p"``: ptap (p+ Activ inside pSD) on net ``VSS`` -- a substrate tie.
* kind ``"n"``: ntap (n+ Activ) inside an NWell annulus on net ``VDD`` -- NWell
  encloses the ring Activ by ``Activ.min_well_enclosure``.

Ring cross-section (from the tech object, as the template's ptap ring):
Activ width ``RING_ACT_W`` = one contact + the Activ enclosure of Cont on both sides,
Metal1 ``RING_M1_W`` centred on the contacts.  The Metal1 of every side runs to the
outer Metal1 edge of the crossing sides, so the Metal1 is one closed rectangular loop
with no notch at the corners.  The corners belong to the top/bottom sides' contact
rows; the left/right sides' contacts keep ``Cont.min_space`` from them.

``ring_around(cv, box=None, kind, net, space=None)`` adds the same ring around what a
canvas already holds, at the smallest distance every spacing rule between the ring's
layers and the content's layers allows (computed per content layer from the tech
object); the content's latch-up distance (LU.a/LU.b) to the ring is checked.

LVS: a ring with no device inside has an empty extracted netlist, which the kit LVS
refuses; the guard ring is therefore checked by the kit DRC alone, and by LVS as a part
of every primitive that is drawn inside one (e.g. ``resload``).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from pdkmaster.technology import geometry as geo

from .. import tech as t
from ..layout import Canvas, snap, snap_up
from ..pcells import Param, PCellDef, register
from ..template import RING_ACT_W, RING_M1_W

G = t.GRID

PRIM_HAND_RULES = t.HAND_RULES

KINDS = {"p": "VSS", "n": "VDD"}

_ThickGateOx = t.prims["ThickGateOx"]
_SalBlock = t.prims["SalBlock"]
_EXTBlock = t.prims["EXTBlock"]
_RES = t.prims["RES"]

_CW = t.Cont.width
_CS = t.Cont.min_space
_ENC_ACT = t.enclosure(t.Cont, t.Activ)[0]
_NW_ENC = t.ACTIV_IN_NWELL_ENC              # NWell enclosure of the ring Activ
_M1_INSET = snap((RING_ACT_W - RING_M1_W) / 2)  # ring Metal1 edge inside ring Activ edge


def _lu_rule(kind: str) -> tuple[float, str]:
    # p ring ties the substrate: N+Activ in PWell (LU.b); n ring ties the NWell:
    # P+Activ in NWell (LU.a).
    v, name = t.HAND_RULES["LU_B" if kind == "p" else "LU_A"]
    return v, name


def _m1_space() -> tuple[float, str]:
    """Metal1 space next to a line that may be wide (M1.e).  Content Metal1 lines
    10 um wide or more (M1.f) are not expected in a primitive and not handled."""
    table = getattr(t.Metal1, "space_table", None) or ()
    vals = [v for (w, _l), v in table if w < 10.0]
    return max([t.Metal1.min_space, *vals]), "M1.b/M1.e"


# --- spacing between a ring layer and a content layer ------------------------------------
def _tech_spacing(a, b) -> float | None:
    best = None
    for p in t.prims:
        if type(p).__name__ != "Spacing":
            continue
        p1, p2 = p.primitives1, p.primitives2
        if (a in p1 and b in p2) or (b in p1 and a in p2):
            best = p.min_space if best is None else max(best, p.min_space)
    return best


#: kit rule names per (ring layer, content layer), for the error messages
_RULE_NAMES = {
    ("Activ", "Activ"): "Act.b", ("pSD", "pSD"): "pSD.b", ("NWell", "NWell"): "NW.b",
    ("Cont", "Cont"): "Cnt.b", ("Metal1", "Metal1"): "M1.b/M1.e",
    ("pSD", "Activ"): "pSD.d", ("pSD", "gate"): "pSD.j",
    ("Activ", "GatPoly"): "Gat.d", ("Cont", "GatPoly"): "Cnt.f", ("Activ", "Cont"): "Cnt.e",
    ("Activ", "SalBlock"): "Sal.d", ("Cont", "SalBlock"): "Sal.e",
    ("pSD", "EXTBlock"): "EXTB.c", ("Activ", "NWell"): "NW.f", ("NWell", "Activ"): "NW.d",
    ("Cont", "RES"): "Rsil.b", ("Activ", "ThickGateOx"): "TGO.b",
}


def _spacing(ring_prim, content_prim) -> float | None:
    """Min distance between a ring layer and a content layer (None: no rule)."""
    if ring_prim is content_prim:
        if ring_prim is t.Metal1:
            return _m1_space()[0]
        return ring_prim.min_space
    if ring_prim is t.Activ and content_prim is t.NWell:
        return max(t.ACTIV_OUTSIDE_NWELL, _tech_spacing(t.NWell, t.Activ) or 0.0)
    if ring_prim is t.NWell and content_prim is t.Activ:
        return max(t.ACTIV_OUTSIDE_NWELL, _tech_spacing(t.NWell, t.Activ) or 0.0)
    if ring_prim is t.Cont and content_prim is _RES:
        return PRIM_HAND_RULES["RSIL_B"][0]
    return _tech_spacing(ring_prim, content_prim)


def _ring_layers(kind: str) -> list[tuple[object, float]]:
    """(layer, how far it reaches inwards past the ring Activ's inner edge)."""
    common = [(t.Activ, 0.0), (t.Cont, -_ENC_ACT), (t.Metal1, -_M1_INSET)]
    if kind == "p":
        return common + [(t.pSD, t.PSD_ACTIV_ENC)]
    return common + [(t.NWell, _NW_ENC)]


_CONTENT_LAYERS = (t.Activ, t.pSD, t.NWell, t.GatPoly, t.Cont, t.Metal1, _SalBlock,
                   _EXTBlock, _RES, _ThickGateOx)


def _gate_spacing(ring_prim, hv: bool) -> float | None:
    """NFET gate to ring pSD (pSD.j): a gate lies inside its Activ, so it is applied
    to the content's Activ."""
    best = None
    for p in t.prims:
        if type(p).__name__ != "Spacing":
            continue
        names = [getattr(x, "name", "") for x in (*p.primitives1, *p.primitives2)]
        gate = [n for n in names if n.startswith("gate:mosfet:")]
        if not gate or ring_prim not in (*p.primitives1, *p.primitives2):
            continue
        if "_hv_" in gate[0] and not hv:
            continue
        best = p.min_space if best is None else max(best, p.min_space)
    return best


def required_gaps(kind: str, content_layers) -> dict:
    """layer name -> (gap from ring Activ inner edge to content layer edge, rule)."""
    gaps = {}
    names = {c.name for c in content_layers}
    has_gate = "Activ" in names and "GatPoly" in names
    for c in content_layers:
        best, rule = 0.0, "-"
        for r, off in _ring_layers(kind):
            s = _spacing(r, c)
            cand = [(s, _RULE_NAMES.get((r.name, c.name), f"{r.name}-{c.name} space"))]
            if c is t.Activ and has_gate:
                cand.append((_gate_spacing(r, "ThickGateOx" in names),
                             _RULE_NAMES.get((r.name, "gate"), f"{r.name}-gate space")))
            for s, rn in cand:
                if s is not None and s + off > best + 1e-9:
                    best, rule = s + off, rn
        gaps[c.name] = (snap_up(best), rule)
    return gaps


# --- checks -----------------------------------------------------------------------------
def inner_limits(kind: str) -> list[tuple[float, str]]:
    """Lower limits of an empty ring's opening side: [(value, rule)]."""
    lim = [(t.Activ.min_space, "Act.b (min Activ space)"),
           (_m1_space()[0] - 2 * _M1_INSET, "M1.b (min Metal1 space)")]
    if kind == "p":
        lim.append((2 * t.PSD_ACTIV_ENC + t.pSD.min_space,
                    "pSD.b (min pSD space: the pSD of opposite ring sides)"))
    else:
        lim.append((2 * _NW_ENC + t.NWell.min_space,
                    "NW.b (min NWell space: the NWell of opposite ring sides)"))
    return [(snap_up(v), r) for v, r in lim]


def min_inner(kind: str) -> float:
    """Smallest opening side for an empty ring of ``kind``."""
    return max(v for v, _r in inner_limits(kind))


def check_inner(kind: str, inner_w: float, inner_h: float, what=("inner_w", "inner_h"),
                latchup: bool = True):
    """Refuse an opening the rules do not allow (ValueError naming the rule).  With
    ``latchup`` the whole opening counts as possible N+/P+ Activ (an empty ring: what
    may be put inside later); ring_around checks the content's own Activ instead."""
    if kind not in KINDS:
        raise ValueError(f"kind={kind!r}: must be 'p' (ptap, VSS) or 'n' (ntap in NWell, VDD)")
    for name, v in zip(what, (inner_w, inner_h)):
        broken = [f"{r} needs {lim} um" for lim, r in inner_limits(kind) if v < lim - 1e-9]
        if broken:
            raise ValueError(f"{name}={v}: below the smallest ring opening "
                             f"{min_inner(kind)} um: " + "; ".join(broken))
    if inner_w * inner_h < PRIM_HAND_RULES["ACT_E"][0] - 1e-9:
        raise ValueError(f"{what[0]}={inner_w}, {what[1]}={inner_h}: opening area below "
                         f"{PRIM_HAND_RULES['ACT_E'][1]}")
    if kind == "p":
        e = 2 * t.PSD_ACTIV_ENC
        if (inner_w - e) * (inner_h - e) < PRIM_HAND_RULES["PSD_L"][0] - 1e-9:
            raise ValueError(f"{what[0]}={inner_w}, {what[1]}={inner_h}: pSD hole area "
                             f"below {PRIM_HAND_RULES['PSD_L'][1]}")
    if not latchup:
        return
    lu, lu_name = _lu_rule(kind)
    far = min(inner_w, inner_h) / 2
    if far > lu + 1e-9:
        raise ValueError(f"{what[0]}={inner_w}, {what[1]}={inner_h}: the centre of the "
                         f"opening is {far:g} um from the ring, more than the {lu} um "
                         f"latch-up limit {lu_name}")


# --- drawing ----------------------------------------------------------------------------
def _contact_centres(lo: float, hi: float) -> list[float]:
    """Centres of a contact row filling [lo, hi] (contact edges inside), centred."""
    length = hi - lo
    if length < _CW - 1e-9:
        return []
    pitch = _CW + _CS
    n = int(math.floor((length - _CW) / pitch + 1e-9)) + 1
    off = math.floor(((length - (n - 1) * pitch - _CW) / 2) / G + 1e-9) * G
    return [snap(lo + off + _CW / 2 + i * pitch) for i in range(n)]


def _runs(centres: list[float]) -> list[list[float]]:
    """Split contact centres into runs at the contact pitch: each run is drawn as one
    contact array (one shape per layer; PDKMaster merges every added shape into the
    net's shapes, so adding the contacts one by one costs quadratic time)."""
    pitch = _CW + _CS
    runs: list[list[float]] = []
    for c in centres:
        if runs and abs(c - runs[-1][-1] - pitch) < G / 2:
            runs[-1].append(c)
        else:
            runs.append([c])
    return runs


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    inner: tuple[float, float, float, float]   # Activ-free opening
    outer: tuple[float, float, float, float]   # outer edge of the ring Activ
    extent: tuple[float, float, float, float]  # outer edge of pSD / NWell


def draw_ring(cv: Canvas, inner, kind: str = "p", net: str | None = None,
              label: bool = True, top_gaps=()) -> Ring:
    """Draw a ring whose Activ opening is ``inner`` = (x0, y0, x1, y1).

    ``top_gaps``: x intervals (x0, x1) where other Metal1 crosses the top side (e.g.
    a supply strap): there the top side keeps its Activ but has no contacts and no
    Metal1, which stop the wide-metal Metal1 space (M1.e) short of the interval."""
    if kind not in KINDS:
        raise ValueError(f"kind={kind!r}: must be 'p' or 'n'")
    net = net or KINDS[kind]
    ix0, iy0, ix1, iy1 = (snap(v) for v in inner)
    a = RING_ACT_W
    X0, Y0, X1, Y1 = snap(ix0 - a), snap(iy0 - a), snap(ix1 + a), snap(iy1 + a)
    n = cv.net(net)
    kw = {"implant": t.pSD} if kind == "p" else {"well": t.NWell, "well_net": n}
    bars = [(X0, Y0, X1, iy0), (X0, iy1, X1, Y1),      # bottom, top: full width
            (X0, iy0, ix0, iy1), (ix1, iy0, X1, iy1)]  # left, right
    for b in bars:
        cv.layouter.add_wire(net=n, wire=t.Activ, shape=geo.Rect(
            left=b[0], bottom=b[1], right=b[2], top=b[3]), **kw)
    vkw = dict(bottom=t.Activ)
    if kind == "p":
        vkw["bottom_implant"] = t.pSD
    else:
        vkw.update(bottom_implant=None, bottom_well=t.NWell, well_net=n)
    # contacts: top/bottom rows over the full width (corners included) ...
    m1_sp = max(sp for _w, sp in [(0, t.Metal1.min_space), *t.Metal1.space_table]
                if sp < 0.5)          # M1.e: the crossing metal may be wide
    keep_out = [(g0 - m1_sp, g1 + m1_sp) for g0, g1 in top_gaps]
    c_half = _CW / 2 + t.enclosure(t.Cont, t.Metal1, top=True)[1]

    def clear(x):
        return all(x + c_half <= k0 or x - c_half >= k1 for k0, k1 in keep_out)

    for yc, gaps in ((snap(Y0 + a / 2), False), (snap(Y1 - a / 2), True)):
        xs = [x for x in _contact_centres(X0 + _ENC_ACT, X1 - _ENC_ACT)
              if not gaps or clear(x)]
        for run in _runs(xs):
            cv.via(net, t.Cont, snap((run[0] + run[-1]) / 2), yc, columns=len(run), **vkw)
    # ... left/right columns keep Cont.min_space from the corner contacts
    lo = iy0 - _ENC_ACT + _CS
    hi = iy1 + _ENC_ACT - _CS
    ys = _contact_centres(lo, hi)
    for xc in (snap(X0 + a / 2), snap(X1 - a / 2)):
        for run in _runs(ys):
            cv.via(net, t.Cont, xc, snap((run[0] + run[-1]) / 2), rows=len(run), **vkw)
    # Metal1: a closed rectangular loop, sides running over the corners
    m0, m1 = _M1_INSET, RING_M1_W
    cv.rect(net, t.Metal1, X0 + m0, Y0 + m0, X1 - m0, Y0 + m0 + m1)
    xa = X0 + m0
    for k0, k1 in sorted(keep_out):
        if k0 > xa:
            cv.rect(net, t.Metal1, xa, Y1 - m0 - m1, snap(k0), Y1 - m0)
        xa = max(xa, snap(k1))
    if xa < X1 - m0:
        cv.rect(net, t.Metal1, xa, Y1 - m0 - m1, X1 - m0, Y1 - m0)
    cv.rect(net, t.Metal1, X0 + m0, Y0 + m0, X0 + m0 + m1, Y1 - m0)
    cv.rect(net, t.Metal1, X1 - m0 - m1, Y0 + m0, X1 - m0, Y1 - m0)
    if label:
        cv.label(net, t.Metal1, snap((X0 + X1) / 2), snap(Y0 + a / 2))
    e = t.PSD_ACTIV_ENC if kind == "p" else _NW_ENC
    return Ring(kind, net, (ix0, iy0, ix1, iy1), (X0, Y0, X1, Y1),
                (snap(X0 - e), snap(Y0 - e), snap(X1 + e), snap(Y1 + e)))


def _present_layers(cv: Canvas) -> dict:
    out = {}
    for p in _CONTENT_LAYERS:
        try:
            out[p.name] = (p, cv.layouter.layout.bounds(mask=p.mask))
        except ValueError:   # layer not drawn
            pass
    return out


def _box_tuple(box):
    if box is None:
        return None
    if isinstance(box, geo.Rect):
        return (box.left, box.bottom, box.right, box.top)
    return tuple(float(v) for v in box)


def ring_around(cv: Canvas, box=None, kind: str = "p", net: str | None = None,
                space: float | None = None, label: bool = True) -> Ring:
    """Add a guard ring around what ``cv`` holds.

    ``box``: the content's bounding box (x0, y0, x1, y1) or a ``geo.Rect``; ``None``
    uses each content layer's own bounds (tighter).  ``space``: distance from the box
    (or each layer's bounds) to the ring Activ; ``None`` = the smallest the rules
    allow; a smaller one raises ``ValueError`` naming the rule.
    """
    if kind not in KINDS:
        raise ValueError(f"kind={kind!r}: must be 'p' (ptap) or 'n' (ntap in NWell)")
    net = net or KINDS[kind]
    layers = _present_layers(cv)
    if not layers:
        raise ValueError("ring_around: the canvas holds nothing to put a ring around")
    gaps = required_gaps(kind, [p for p, _b in layers.values()])
    fixed = _box_tuple(box)
    ix0 = iy0 = math.inf
    ix1 = iy1 = -math.inf
    for name, (_p, b) in layers.items():
        g, rule = gaps[name]
        bx = fixed or (b.left, b.bottom, b.right, b.top)
        if space is not None:
            if space < g - 1e-9:
                raise ValueError(f"space={space}: below {g} um, the distance rule {rule} "
                                 f"needs between the ring and the content's {name}")
            g = space
        ix0, iy0 = min(ix0, bx[0] - g), min(iy0, bx[1] - g)
        ix1, iy1 = max(ix1, bx[2] + g), max(iy1, bx[3] + g)
    ix0 = math.floor(ix0 / G + 1e-6) * G
    iy0 = math.floor(iy0 / G + 1e-6) * G
    ix1 = math.ceil(ix1 / G - 1e-6) * G
    iy1 = math.ceil(iy1 / G - 1e-6) * G
    check_inner(kind, ix1 - ix0, iy1 - iy0, what=("ring opening width", "ring opening height"),
                latchup=False)
    # latch-up: the content's Activ (the only thing LU.a/LU.b measure) to the ring
    if "Activ" in layers:
        b = layers["Activ"][1]
        cx, cy = (ix0 + ix1) / 2, (iy0 + iy1) / 2
        x = min(max(cx, b.left), b.right)
        y = min(max(cy, b.bottom), b.top)
        far = min(min(x - ix0, ix1 - x), min(y - iy0, iy1 - y))
        lu, lu_name = _lu_rule(kind)
        if far > lu + 1e-9:
            raise ValueError(f"ring_around: content Activ reaches {far:g} um from the "
                             f"ring, more than the {lu} um latch-up limit {lu_name}")
    return draw_ring(cv, (ix0, iy0, ix1, iy1), kind=kind, net=net, label=label)


# --- the PCell ----------------------------------------------------------------------------
def guardring(inner_w: float = 2.0, inner_h: float = 2.0, kind: str = "p",
              name: str | None = None) -> Canvas:
    """Closed contacted tap ring around the empty opening (0, 0)-(inner_w, inner_h)."""
    check_inner(kind, inner_w, inner_h)
    inner_w, inner_h = snap(inner_w), snap(inner_h)
    net = KINDS[kind]
    name = name or f"fascil_guardring_{kind}_{_fmt(inner_w)}x{_fmt(inner_h)}"
    cv = Canvas.new(name, [net])
    draw_ring(cv, (0.0, 0.0, inner_w, inner_h), kind=kind, net=net)
    return cv


def schematic(inner_w: float = 2.0, inner_h: float = 2.0, kind: str = "p",
              name: str | None = None) -> str:
    """CDL of the ring: one pin, no device.  Not LVS-able on its own (the kit LVS
    fails on an empty extracted netlist): the ring is checked by DRC, and by LVS
    inside every primitive that uses it."""
    check_inner(kind, inner_w, inner_h)
    inner_w, inner_h = snap(inner_w), snap(inner_h)
    net = KINDS[kind]
    name = name or f"fascil_guardring_{kind}_{_fmt(inner_w)}x{_fmt(inner_h)}"
    return (f"* guardring kind={kind} inner {inner_w} x {inner_h} um (no device)\n"
            f".SUBCKT {name} {net}\n.ENDS {name}\n")


def _fmt(v: float) -> str:
    return f"{v:g}".replace(".", "p").replace("-", "m")


GUARDRING = register(PCellDef(
    name="guardring",
    description="Contacted guard ring (p: ptap to VSS, n: ntap in NWell to VDD) around an "
                "empty opening",
    params=(Param("inner_w", "double", 2.0, "Opening width (um, ring Activ inner edge)"),
            Param("inner_h", "double", 2.0, "Opening height (um)"),
            Param("kind", "string", "p", "p = ptap/VSS, n = ntap in NWell/VDD",
                  choices=("p", "n"))),
    generator=guardring,
    schematic=schematic,
    tags=("primitive",),
))
