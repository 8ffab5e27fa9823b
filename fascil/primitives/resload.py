"""``resload``: a matched pair of poly load resistors (rppd or rsil) for a CML stage,
inside its own ptap guard ring.

Nets: ``VDD`` -- R_P -- ``OUTP`` and ``VDD`` -- R_N -- ``OUTN``; the resistors' substrate
terminal is ``VSS`` (the ptap ring drawn by :func:`fascil.primitives.guardring.ring_around`).
CDL pin order: ``VDD OUTP OUTN VSS``.

Geometry
--------
* Each resistor is ``segments`` equal vertical strips in series (strip length
  ``l / segments``), drawn with the PDKMaster ``Rppd``/``Rsil`` primitive
  (``cv.layouter.place`` of a circuit instance, params width/length).
* Strip order, left to right, for the 2 x segments strips: pairs ``AB``, ``BA``,
  ``AB``, ``BA`` ... (A = R_P, B = R_N), i.e. ``AB BA AB BA``: common-centroid for an
  even segment count, mirror-symmetric pairs otherwise.
* Strips of one resistor are joined head to head by Metal1 (top and bottom
  alternately).  With this order the links never cross: a link between two adjacent
  strips runs along the head pads (level 0), a link over another resistor's link runs
  in a Metal1 track outside the heads (level 1), reached by Metal1 stubs.
* Each head has as many contacts across the strip width as fit (the PDKMaster
  primitive's contact row: ``floor((w - 2 enc - cont) / pitch) + 1``); the head's
  Metal1 pad spans the whole strip width and is tall enough for rule M1.d and for the
  design current (``i_ma``, Metal1 DC current density from the kit's tech LEF).
* ``PolyRes`` (GDS 128/0), which the kit LVS needs to recognise rppd/rsil and which
  the PDKMaster tech has no layer for, is added over each strip body at GDS export
  (``cell.gds_extra``, written by :func:`fascil.layout.export_gds` and the PCell library); rsil also gets the EXTBlock the kit deck
  requires (Rsil.e: 0.18 um around the poly).

Current per contact
-------------------
``i_ma`` is the DC current of one resistor (the whole tail current of the CML stage,
which one load carries at a time).  The current per contact is ``i_ma / contacts per
end``; the limit is the kit's 0.3 mA per contact and the Metal1 limits of the process
specification (:data:`fascil.tech.EM_SOURCE`, :data:`CONT_IMAX_SOURCE`).  A parameter
set above them raises ``ValueError``.

Resistance from ``ohms``
------------------------
``R = segments * (rsh * ls / (w + dw_subckt + dw_model) + 2 * rzspec / w)`` (per
strip: body plus two heads), with ``rsh`` from cornerRES.lib section ``res_typ`` and
``dw``/``rzspec`` from the subckt and model card in resistors_mod.lib -- both parsed
from the kit's files at import (:func:`model_params`).
"""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import tech as t
from ..layout import Canvas, export_gds, snap, snap_up
from ..pcells import Param, PCellDef, register
from .guardring import ring_around, _m1_space

G = t.GRID
G2 = round(2 * G, 6)   # strip width/length step: the strips are centred on grid points


def _snap2(v: float) -> float:
    return round(round(v / G2) * G2, 6)
NETS = ["VDD", "OUTP", "OUTN", "VSS"]
POLYRES_GDS = (128, 0)   # kit layer PolyRes (sg13g2.lyp 128/0), absent from the PDKMaster tech
_EXTBlock = t.prims["EXTBlock"]
KINDS = ("rppd", "rsil")
#: kit DRC rule names for the resistor minimum width / length
_RULE_W = {"rppd": "Rppd.a (min GatPoly width)", "rsil": "Rsil.a (min GatPoly width)"}
_RULE_L = {"rppd": "Rppd.e (min SalBlock length)", "rsil": "Rsil.f (min RES length)"}
MAX_SEGMENTS = 16


# --- kit model numbers (parsed from the kit's files) -----------------------------------------
def _num(s: str) -> float:
    s = s.strip().lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", s)
    if not m:
        raise ValueError(f"not a number: {s!r}")
    v = float(m.group(1))
    if m.group(2):
        v *= scale.get(m.group(2)[0], 1.0) if m.group(2) != "meg" else 1e6
    return v


@dataclass(frozen=True)
class ResModel:
    kind: str
    rsh: float      # ohm/sq, cornerRES.lib res_typ
    dw: float       # um added to w: subckt weff (w + x) plus model card xw
    rzspec: float   # ohm*um per end (divided by w in um)
    source: str


@functools.lru_cache(maxsize=None)
def model_params(kind: str, section: str = "res_typ") -> ResModel:
    """rsh, dw, rzspec of ``kind`` from the kit's cornerRES.lib / resistors_mod.lib."""
    corner = t.MODELS_DIR / "cornerRES.lib"
    mod = t.MODELS_DIR / "resistors_mod.lib"
    ctext = corner.read_text()
    sec = re.search(rf"^\.LIB\s+{section}\b(.*?)^\.ENDL", ctext, re.M | re.S | re.I)
    if not sec:
        raise RuntimeError(f"no section {section} in {corner}")
    m = re.search(rf"rsh_{kind}\s*=\s*(\S+)", sec.group(1))
    rsh = _num(m.group(1))
    mtext = mod.read_text()
    sub = re.search(rf"^\.subckt\s+{kind}\b(.*?)^\.ends", mtext, re.M | re.S | re.I).group(1)
    weff = re.search(r"weff\s*=\s*w\s*\+\s*(\S+)", sub).group(1)
    rz = re.search(r"rzspec\s*=\s*(\S+)", sub).group(1)
    xw = re.search(r"^\+\s*xw\s*=\s*(\S+)", sub, re.M).group(1)   # model card, in um
    dw = _num(weff) * 1e6 + float(xw)
    return ResModel(kind, rsh, dw, _num(rz) * 1e6,
                    f"{corner.name} {section} rsh_{kind}; {mod.name} .subckt {kind} "
                    f"weff/rzspec and model card xw")


def resistance(kind: str, w: float, l: float, segments: int = 1) -> float:
    """Typical (res_typ, 27 C) resistance of ``segments`` series strips of total
    body length ``l``."""
    m = model_params(kind)
    ls = l / segments
    return segments * (m.rsh * ls / (w + m.dw) + 2 * m.rzspec / w)


# --- current limits (kit process specification, fascil.tech) ---------------------------------
TECH_LEF = t.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
CONT_IMAX_SOURCE = f"IMAXCNT, {t.EM_SOURCE}"


@functools.lru_cache(maxsize=None)
def lef_dc_density(layer: str) -> float:
    """``DCCURRENTDENSITY AVERAGE`` of ``layer`` in the kit tech LEF (mA/um or mA/cut)."""
    text = TECH_LEF.read_text()
    m = re.search(rf"^LAYER\s+{layer}\b(.*?)^END\s+{layer}\b", text, re.M | re.S)
    d = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([\d.eE+-]+)", m.group(1))
    return float(d.group(1))


def cont_imax_ma() -> float:
    """DC limit per contact (Cont) [mA]."""
    return t.cut_imax_ma("Cont")


def m1_imax_ma(w: float) -> float:
    """DC limit of a Metal1 line of width ``w`` [mA] (0.36 mA flat up to 0.36 um)."""
    return t.metal_imax_ma("Metal1", w)


# --- geometry from the tech ---------------------------------------------------------------
_CW = t.Cont.width
_CS = t.Cont.min_space
_ENC_POLY = t.enclosure(t.Cont, t.GatPoly)[0]
_M1_END = t.enclosure(t.Cont, t.Metal1, top=True)[1]


def contacts_per_end(kind: str, w: float) -> int:
    """Contacts across a head of width ``w`` (as many as fit)."""
    return int(math.floor((w - 2 * _ENC_POLY - _CW) / (_CW + _CS) + 1e-9)) + 1


def strip_gap() -> float:
    """Space between neighbouring strips: poly space (Gat.b) and the wide-metal Metal1
    space (M1.e) between their full-width head pads."""
    return snap_up(max(t.GatPoly.min_space, _m1_space()[0]))


#: contact rows a head may have: folded (rsil) loads take a second row when one row of
#: contacts across the strip cannot carry the current (Cont 0.3 mA per cut)
MAX_HEAD_ROWS = 2


def head_ext(kind: str, rows: int = 1) -> float:
    """Poly head beyond the body: contact space to the body, ``rows`` contact rows at
    the contact pitch, enclosure."""
    r = t.resistor(kind)
    return snap(r.min_contact_space + _CW + _ENC_POLY + (rows - 1) * (_CW + _CS))


def cont_y(kind: str) -> float:
    """Contact row centre distance from the body end."""
    return snap(t.resistor(kind).min_contact_space + _CW / 2)


@dataclass(frozen=True)
class Plan:
    kind: str
    w: float
    seg_l: float
    segments: int
    total_l: float
    ohms: float          # typical resistance of one resistor as drawn
    contacts: int        # per head
    i_ma: float
    ma_per_contact: float
    pad_h: float         # head pad / link track height
    order: str           # strip order, e.g. "ABBAAB"
    rows: int = 1        # contact rows per head (2: folded loads only)


def plan(kind: str = "rppd", w: float = 1.0, l: float | None = None,
         ohms: float | None = None,
         segments: int = 1, i_ma: float = 0.3, rows: int = 1) -> Plan:
    """Check the parameters and work out the drawn sizes (ValueError names the rule).
    ``rows``: contact rows per head (2 only for :func:`draw_folded`)."""
    if kind not in KINDS:
        raise ValueError(f"kind={kind!r}: must be 'rppd' or 'rsil'")
    prim = t.resistor(kind)
    if int(segments) != segments or not 1 <= segments <= MAX_SEGMENTS:
        raise ValueError(f"segments={segments}: must be an integer 1..{MAX_SEGMENTS}")
    segments = int(segments)
    if not w >= prim.min_width - 1e-9:
        raise ValueError(f"w={w}: below the {kind} minimum width {prim.min_width} um "
                         f"({_RULE_W[kind]})")
    if abs(w / G2 - round(w / G2)) > 1e-6:
        raise ValueError(f"w={w}: not a multiple of {G2} um (twice the {G} um grid: the "
                         f"strip is centred on grid points)")
    w = snap(w)
    l = l or 0.0
    ohms = ohms or 0.0
    if (l > 0) == (ohms > 0):
        raise ValueError(f"l={l}, ohms={ohms}: give exactly one of l (total body length "
                         f"per resistor, um) or ohms (per resistor, typical)")
    if l < 0 or ohms < 0:
        raise ValueError(f"l={l}, ohms={ohms}: must not be negative")
    m = model_params(kind)
    if ohms > 0:
        ends = segments * 2 * m.rzspec / w
        if ohms <= ends:
            raise ValueError(f"ohms={ohms}: not above the {ends:.4g} ohm the {2 * segments} "
                             f"heads alone give at w={w} ({_RULE_L[kind]} cannot be met)")
        seg_l = _snap2((ohms / segments - 2 * m.rzspec / w) * (w + m.dw) / m.rsh)
        what = f"ohms={ohms} (l/segment {seg_l} um at w={w}, segments={segments})"
    else:
        seg_l = l / segments
        if abs(seg_l / G2 - round(seg_l / G2)) > 1e-6:
            near = _snap2(seg_l) * segments
            raise ValueError(f"l={l}: l/segments={seg_l:g} um is not a multiple of {G2} um "
                             f"(twice the {G} um grid, strips are centred on grid points); "
                             f"e.g. l={near:g}")
        seg_l = snap(seg_l)
        what = f"l={l} (l/segment {seg_l} um, segments={segments})"
    if seg_l < prim.min_length - 1e-9:
        raise ValueError(f"{what}: strip length below the {kind} minimum length "
                         f"{prim.min_length} um ({_RULE_L[kind]})")
    if rows not in range(1, MAX_HEAD_ROWS + 1):
        raise ValueError(f"rows={rows}: contact rows per head must be 1..{MAX_HEAD_ROWS}")
    n = rows * contacts_per_end(kind, w)
    if not i_ma > 0:
        raise ValueError(f"i_ma={i_ma}: the design current must be positive")
    per = i_ma / n
    if per > cont_imax_ma() + 1e-12:
        raise ValueError(f"i_ma={i_ma}: {per:.3g} mA per contact ({n} per head at w={w}) "
                         f"exceeds {cont_imax_ma()} mA ({CONT_IMAX_SOURCE})")
    if i_ma > m1_imax_ma(w) + 1e-12:
        raise ValueError(f"i_ma={i_ma}: Metal1 stubs of width w={w} may carry at most "
                         f"{m1_imax_ma(w):.3g} mA ({t.EM_SOURCE})")
    pad_h = snap_up(max(_CW + 2 * _M1_END, t.Metal1.min_area / w,
                        t.metal_width_for("Metal1", i_ma)))
    order = "".join("AB" if k % 2 == 0 else "BA" for k in range(segments))
    total = snap(seg_l * segments)
    return Plan(kind, w, seg_l, segments, total, resistance(kind, w, total, segments),
                n, i_ma, per, pad_h, order, rows)


# --- links between strips --------------------------------------------------------------------
def _chains(p: Plan):
    """Per resistor: strip positions in chain order, link list [(pos_a, pos_b, side)],
    the free end (pos, side) and the start (pos, 'bottom')."""
    out = {}
    for r in "AB":
        pos = [i for i, c in enumerate(p.order) if c == r]
        links = []
        for k in range(len(pos) - 1):
            side = "top" if k % 2 == 0 else "bottom"
            links.append((pos[k], pos[k + 1], side))
        end_side = "top" if (len(pos) - 1) % 2 == 0 else "bottom"
        out[r] = (pos, links, (pos[-1], end_side))
    return out


def _levels(links):
    """Nesting level of every link on one side (0: nothing inside)."""
    iv = sorted(links, key=lambda x: x[1] - x[0])
    lev = {}
    for a, b in iv:
        inner = [lev[(c, d)] for (c, d) in lev if a < c and d < b]
        for (c, d) in lev:   # no crossing links on one layer
            if (a < c < b < d) or (c < a < d < b):
                raise AssertionError(f"links {(a, b)} and {(c, d)} cross")
        lev[(a, b)] = 1 + max(inner) if inner else 0
    return lev


# --- the generator ---------------------------------------------------------------------------
def _name(p: Plan) -> str:
    def f(v):
        return f"{v:g}".replace(".", "p")
    return f"fascil_resload_{p.kind}_w{f(p.w)}_l{f(p.total_l)}_s{p.segments}"


def draw_loads(cv: Canvas, p: Plan, x0: float = 0.0, y0: float = 0.0,
               flip: bool = False, nets: dict | None = None, vdd_link: bool = True,
               pad_h: float | None = None) -> dict:
    """Draw the load pair of plan ``p`` into ``cv`` with its local origin at (x0, y0)
    (mirrored about x when ``flip``: the VDD heads then face up).  ``nets`` renames
    VDD/OUTP/OUTN.  Without ``vdd_link`` the two VDD heads are not joined in Metal1
    (the caller takes each head up on Metal2, which then carries the current; the
    head pads may then be as low as ``pad_h``).  Returns the head centre of each pin
    net {net: (x, y)}; without the link also {"VDD_A": .., "VDD_B": ..}."""
    if p.rows != 1:
        raise ValueError(f"rows={p.rows}: upright loads have one contact row per head "
                         f"(two rows: draw_folded)")
    nets = {"VDD": "VDD", "OUTP": "OUTP", "OUTN": "OUTN", **(nets or {})}
    fy = -1.0 if flip else 1.0

    def X(x):
        return snap(x0 + x)

    def Y(y):
        return snap(y0 + fy * y)

    def rect(net, layer, xa, ya, xb, yb):
        ya, yb = sorted((Y(ya), Y(yb)))
        cv.rect(nets.get(net, net), layer, X(xa), ya, X(xb), yb)

    prim = t.resistor(p.kind)
    w, ls = p.w, p.seg_l
    pitch = snap(w + strip_gap())
    xs = [snap(i * pitch) for i in range(2 * p.segments)]
    chains = _chains(p)
    out_net = {"A": "OUTP", "B": "OUTN"}
    tag = cv.cell.name if nets["OUTP"] == "OUTP" else nets["OUTP"]

    # nets of every strip end: node k of resistor r sits between its strips k-1 and k
    ends = {}   # (pos, side) -> net
    for r, (pos, links, _end) in chains.items():
        nodes = ["VDD"] + [f"n{tag}{r}{k}" for k in range(1, p.segments)] + [out_net[r]]
        for k, x in enumerate(pos):
            lo, hi = nodes[k], nodes[k + 1]
            bottom, top = (lo, hi) if k % 2 == 0 else (hi, lo)
            ends[(x, "bottom")], ends[(x, "top")] = bottom, top
            inst = cv.ckt.instantiate(prim, name=f"R{tag}{r}{k}", width=w, length=ls)
            b, tp = (top, bottom) if flip else (bottom, top)
            cv.net(nets.get(b, b)).childports += inst.ports["port1"]
            cv.net(nets.get(tp, tp)).childports += inst.ports["port2"]
            cv.layouter.place(inst, x=X(xs[x]), y=Y(ls / 2))

    # head pads: the full strip width, centred on the contact row
    hp = p.pad_h if pad_h is None else pad_h
    if hp < t.Cont.width + 2 * t.enclosure(t.Cont, t.Metal1, top=True)[1] - 1e-9:
        raise ValueError(f"pad_h={hp}: below a contact plus its Metal1 enclosure")
    if vdd_link is False and p.segments != 1:
        raise ValueError("vdd_link=False needs single-segment loads")
    yc = {"bottom": snap(-cont_y(p.kind)), "top": snap(ls + cont_y(p.kind))}
    for (x, side), net in ends.items():
        rect(net, t.Metal1, xs[x] - w / 2, yc[side] - hp / 2, xs[x] + w / 2,
             yc[side] + hp / 2)

    # links; VDD joins the two chain starts (positions 0 and 1, bottom) at level 0
    sp = _m1_space()[0]
    links = {"top": [], "bottom": [(0, 1, "VDD")] if vdd_link else []}
    for r, (pos, lk, _e) in chains.items():
        for a, b, side in lk:
            links[side].append((a, b, ends[(a, side)]))
    for side, lst in links.items():
        lev = _levels([(a, b) for a, b, _n in lst])
        sgn = -1 if side == "bottom" else 1
        for a, b, net in lst:
            k = lev[(a, b)]
            xa, xb = xs[a] - w / 2, xs[b] + w / 2
            c = yc[side] + sgn * k * (hp + sp)     # track centre
            rect(net, t.Metal1, xa, c - hp / 2, xb, c + hp / 2)
            if k:
                for xx in (xs[a], xs[b]):         # stubs from the pads out to the track
                    ya, yb = sorted((yc[side], c))
                    rect(net, t.Metal1, xx - w / 2, ya - hp / 2, xx + w / 2, yb + hp / 2)

    # rsil: EXTBlock around all the poly (Rsil.e), one rectangle
    if p.kind == "rsil":
        enc = _tech_enc_extblock()
        he = head_ext(p.kind)
        ya, yb = sorted((Y(-he - enc), Y(ls + he + enc)))
        cv.shape(_EXTBlock, X(xs[0] - w / 2 - enc), ya, X(xs[-1] + w / 2 + enc), yb)

    # PolyRes over each body: added at GDS export (no such layer in the PDKMaster tech)
    extra = cv.cell.__dict__.setdefault("gds_extra", {})
    for i in range(2 * p.segments):
        ya, yb = sorted((Y(0.0), Y(ls)))
        extra.setdefault(POLYRES_GDS, []).append((X(xs[i] - w / 2), ya, X(xs[i] + w / 2), yb))

    pins = {nets["VDD"]: (X((xs[0] + xs[1]) / 2), Y(yc["bottom"]))}
    if not vdd_link:
        for r, (pos, _lk, _e) in chains.items():
            pins[f"VDD_{r}"] = (X(xs[pos[0]]), Y(yc["bottom"]))
    for r, (_pos, _lk, (x, side)) in chains.items():
        pins[nets[out_net[r]]] = (X(xs[x]), Y(yc[side]))
    return pins


# --- folded pair: horizontal strips in four rows (cells of the 7.56 um template) --------------
#: rows of a folded pair, top to bottom: resistor A, B, B, A (common centroid in y)
FOLD_ROWS = ("A", "B", "B", "A")


def fold_height(w: float) -> float:
    """Poly height of a folded pair: four strips of width ``w`` and three strip gaps."""
    return snap(4 * w + 3 * strip_gap())


def fold_link_w(p: Plan) -> float:
    """Width of the vertical Metal1 links, the VDD bar and the VDD strap of a folded
    pair: they carry the design current across their width (``p.pad_h`` holds the
    Metal1 current density and the pad rules)."""
    return snap_up(max(p.pad_h, t.Metal1.min_width))


def draw_folded(cv: Canvas, p: Plan, x0: float, y_top: float, nets: dict,
                vdd_top: float, drop_w: float) -> dict:
    """Draw the load pair of plan ``p`` *folded*: every strip horizontal (length along
    x), the two resistors in four rows A, B, B, A from the top, ``ceil(segments/2)``
    strips in the upper row of each resistor and the rest in its lower row.

    * Along a row the strips of one resistor follow each other; their facing heads are
      joined by a Metal1 bridge as tall as the strip (it carries the current).
    * Right end: B turns from row 1 to row 2 on a vertical Metal1 link next to the
      heads (level 0); A turns from row 0 to row 3 on a link further out (level 1),
      reached by stubs in rows 0 and 3.  Nothing crosses.
    * Left end: the VDD heads (rows 0 and 1, column 0) share one vertical Metal1 bar
      that goes on up to ``vdd_top`` (the caller's VDD rail); the output heads (rows 2
      and 3) get Metal1 stubs out to the left, A's (row 3) to the block's left edge,
      B's (row 2) one Metal1 pitch less, so that the caller can come down to each on a
      vertical Metal1 drop ``drop_w`` wide (A's passes row 2 left of B's stub, both
      pass rows 0 and 1 left of the VDD bar).
    * The VDD bar, the links and the strap are :func:`fold_link_w` wide, the bridges
      and stubs as tall as the strip: ``plan`` already checked the current density of
      Metal1 at width ``w``.

    ``x0`` is the block's left edge (Metal1), ``y_top`` the top of the row 0 poly.
    ``nets`` maps VDD, OUTP (resistor A) and OUTN (resistor B).  Returns {net: (x, y)}
    of the two output drops (centre of the drop, centre of the stub), "VDD":
    (x_left, x_right) of the strap, and "bbox": (left, bottom, right, top) of
    everything drawn (EXTBlock included).
    """
    if p.kind != "rsil":
        raise ValueError(f"kind={p.kind!r}: only rsil loads are folded (rppd loads are "
                         f"short enough to stand upright, see draw_loads)")
    if p.segments < 2:
        raise ValueError(f"segments={p.segments}: a folded pair needs 2 or more segments "
                         f"per resistor (one strip in each of its two rows)")
    from pdkmaster.technology import geometry as geo

    nets = {"VDD": "VDD", "OUTP": "OUTP", "OUTN": "OUTN", **nets}
    prim = t.resistor(p.kind)
    w, ls, n = p.w, p.seg_l, p.segments
    he = head_ext(p.kind, p.rows)
    strip_l = snap(ls + 2 * he)
    g = strip_gap()
    wl = fold_link_w(p)
    sp = _m1_space()[0]
    pad_out = snap(he - cont_y(p.kind) + _CW / 2 + _M1_END)  # poly end -> pad far edge
    ca = (n + 1) // 2                 # strips in the upper row of each resistor
    cb = n - ca                       # in its lower row, right-aligned
    yc = [snap(y_top - w / 2 - r * (w + g)) for r in range(4)]
    # left zone: the two drops (A outer), then the VDD bar left of column 0's heads
    x_a = snap_up(x0 + drop_w / 2)
    x_b = snap_up(x_a + drop_w + sp)
    cx0 = snap_up(x_b + drop_w / 2 + sp + wl - pad_out)
    pitch = snap(strip_l + g)
    col_x = [snap(cx0 + c * pitch) for c in range(ca)]          # poly left of column c

    def rect(net, layer, xa, ya, xb, yb):
        cv.rect(nets.get(net, net), layer, xa, ya, xb, yb)

    def band(r):
        return yc[r] - w / 2, yc[r] + w / 2

    # strips in chain order per resistor: (row, column, direction +1: left->right)
    lower = list(range(ca - 1, ca - 1 - cb, -1))
    chains = {"A": [(0, c, +1) for c in range(ca)] + [(3, c, -1) for c in lower],
              "B": [(1, c, +1) for c in range(ca)] + [(2, c, -1) for c in lower]}
    tag = cv.cell.name if nets["OUTP"] == "OUTP" else nets["OUTP"]
    out_net = {"A": "OUTP", "B": "OUTN"}
    for r, chain in chains.items():
        nodes = ["VDD"] + [f"n{tag}{r}{k}" for k in range(1, n)] + [out_net[r]]
        for k, (row, c, d) in enumerate(chain):
            first, last = nodes[k], nodes[k + 1]          # chain order
            left, right = (first, last) if d > 0 else (last, first)
            inst = cv.ckt.instantiate(prim, name=f"R{tag}{r}{k}", width=w, length=ls)
            # R90: the primitive's port1 (its lower end at R0) comes to the right
            cv.net(nets.get(right, right)).childports += inst.ports["port1"]
            cv.net(nets.get(left, left)).childports += inst.ports["port2"]
            cv.layouter.place(inst, x=snap(col_x[c] + strip_l / 2), y=yc[row],
                              rotation=geo.Rotation.R90)
            if p.rows > 1:
                _outer_rows(cv, p, col_x[c], strip_l, yc[row],
                            nets.get(left, left), nets.get(right, right))
        # bridges between consecutive strips of one row
        for k in range(len(chain) - 1):
            (r0, c0, _), (r1, c1, _) = chain[k], chain[k + 1]
            if r0 != r1:
                continue
            lo_c, hi_c = sorted((c0, c1))
            ya, yb = band(r0)
            rect(nodes[k + 1], t.Metal1, col_x[lo_c] + strip_l - pad_out, ya,
                 col_x[hi_c] + pad_out, yb)

    # right end: B rows 1-2 (level 0), A rows 0-3 (level 1)
    x_end = col_x[ca - 1] + strip_l
    xl0 = snap(x_end - pad_out)
    nb = f"n{tag}B{ca}"
    na = f"n{tag}A{ca}"
    rect(nb, t.Metal1, xl0, band(2)[0], xl0 + wl, band(1)[1])
    xl1 = snap(xl0 + wl + sp)
    for row in (0, 3):
        rect(na, t.Metal1, xl0, band(row)[0], xl1 + wl, band(row)[1])
    rect(na, t.Metal1, xl1, band(3)[0], xl1 + wl, band(0)[1])
    right = xl1 + wl

    # left end: VDD bar over the column-0 heads of rows 0 and 1, up to vdd_top
    xv = (snap(cx0 + pad_out - wl), snap(cx0 + pad_out))
    rect("VDD", t.Metal1, xv[0], band(1)[0], xv[1], vdd_top)
    pins = {"VDD": xv}
    # output stubs (row 3: A, row 2: B) from the leftmost head out to the drop
    c = ca - cb                       # leftmost column of the lower rows
    for r, row, xd in (("A", 3, x_a), ("B", 2, x_b)):
        ya, yb = band(row)
        rect(out_net[r], t.Metal1, xd - drop_w / 2, ya, col_x[c] + pad_out, yb)
        pins[nets[out_net[r]]] = (xd, yc[row])

    # EXTBlock (rsil: Rsil.e) around all the poly; PolyRes over every body at export
    enc = _tech_enc_extblock()
    ext = (snap(cx0 - enc), snap(yc[3] - w / 2 - enc), snap(x_end + enc),
           snap(yc[0] + w / 2 + enc))
    cv.shape(_EXTBlock, *ext)
    extra = cv.cell.__dict__.setdefault("gds_extra", {})
    for chain in chains.values():
        for row, c, _d in chain:
            ya, yb = band(row)
            extra.setdefault(POLYRES_GDS, []).append(
                (snap(col_x[c] + he), ya, snap(col_x[c] + he + ls), yb))
    pins["bbox"] = (x0, ext[1], max(right, ext[2]), ext[3])
    # the poly heads at the left end (outputs: rows 3 and 2; VDD: rows 0 and 1), for
    # counting their contacts
    heads = {}
    for key, row, col in (("OUTP", 3, ca - cb), ("OUTN", 2, ca - cb), ("VDD_A", 0, 0),
                          ("VDD_B", 1, 0)):
        ya, yb = band(row)
        heads[nets.get(key, key)] = (col_x[col], ya, snap(col_x[col] + he), yb)
    pins["heads"] = heads
    return pins


def _outer_rows(cv: Canvas, p: Plan, x_left: float, strip_l: float, y: float,
                net_left: str, net_right: str) -> None:
    """The extra contact rows of a horizontal strip from ``x_left`` (poly start) to
    ``x_left + strip_l`` centred on ``y``: the primitive draws the row next to the body;
    the poly goes on by one contact pitch per extra row, with a contact column there and
    Metal1 over all the head's contacts."""
    he1 = head_ext(p.kind)
    he = head_ext(p.kind, p.rows)
    pitch = _CW + _CS
    n = contacts_per_end(p.kind, p.w)
    body0, body1 = x_left + he, x_left + strip_l - he
    for net, sgn, end, edge in ((net_left, -1, body0, x_left),
                                (net_right, +1, body1, x_left + strip_l)):
        xa, xb = sorted((end + sgn * he1, edge))
        cv.rect(net, t.GatPoly, xa, y - p.w / 2, xb, y + p.w / 2)
        xs = [snap(end + sgn * (cont_y(p.kind) + k * pitch)) for k in range(p.rows)]
        for x in xs[1:]:
            cv.via(net, t.Cont, x, y, bottom=t.GatPoly, rows=n)
        m1a, m1b = sorted((xs[0], xs[-1]))
        cv.rect(net, t.Metal1, m1a - _CW / 2 - _M1_END, y - p.w / 2, m1b + _CW / 2 + _M1_END,
                y + p.w / 2)


def resload(kind: str = "rppd", w: float = 1.0, l: float | None = None,
            ohms: float | None = None,
            segments: int = 1, i_ma: float = 0.3, name: str | None = None) -> Canvas:
    """Matched load pair VDD-R-OUTP / VDD-R-OUTN in a ptap ring to VSS."""
    p = plan(kind, w, l, ohms, segments, i_ma)
    cv = Canvas.new(name or _name(p), list(NETS))
    pins = draw_loads(cv, p)
    for net, (x, y) in pins.items():
        cv.label(net, t.Metal1, x, y)
    cv.cell.resload_plan = p
    ring_around(cv, kind="p", net="VSS")
    return cv


def _tech_enc_extblock() -> float:
    """EXTBlock enclosure of the rsil poly (Rsil.e): the tech's GatPoly-EXTBlock
    spacing primitive carries the same 0.18 um; Rppd's implant enclosure gives it too."""
    encs = [e.max() for i, e in zip(t.Rppd.implant, t.Rppd.min_implant_enclosure)
            if i is _EXTBlock]
    return encs[0]


# --- GDS export with the layers the PDKMaster tech lacks ---------------------------------------

# --- schematic from the parameters ----------------------------------------------------------
def _um(v: float) -> str:
    return f"{round(v, 6):g}u"


def schematic(kind: str = "rppd", w: float = 1.0, l: float | None = None,
              ohms: float | None = None,
              segments: int = 1, i_ma: float = 0.3, name: str | None = None,
              series: str = "merged") -> str:
    """CDL, pins ``VDD OUTP OUTN VSS``, written from the parameters.

    ``series="merged"``: one resistor per load with the total length (what a designer
    writes; the kit LVS merges the layout's series strips).  ``series="split"``: every
    strip as its own resistor with internal nets.
    """
    p = plan(kind, w, l, ohms, segments, i_ma)
    nm = name or _name(p)
    lines = [f"* resload {kind} w={p.w} l={p.total_l} ({p.segments} x {p.seg_l}) um, "
             f"typ {p.ohms:.1f} ohm per load, {p.contacts} contacts per head",
             f".SUBCKT {nm} VDD OUTP OUTN VSS"]
    for r, out in (("P", "OUTP"), ("N", "OUTN")):
        if series == "merged":
            lines.append(f"R{r} VDD {out} VSS {kind} w={_um(p.w)} l={_um(p.total_l)} b=0 m=1")
        elif series == "split":
            nodes = ["VDD"] + [f"n{r}{k}" for k in range(1, p.segments)] + [out]
            for k in range(p.segments):
                lines.append(f"R{r}{k} {nodes[k]} {nodes[k + 1]} VSS {kind} w={_um(p.w)} "
                             f"l={_um(p.seg_l)} b=0 m=1")
        else:
            raise ValueError(f"series={series!r}: 'merged' or 'split'")
    lines.append(f".ENDS {nm}")
    return "\n".join(lines) + "\n"


RESLOAD = register(PCellDef(
    name="resload",
    description="Matched poly load pair VDD-R-OUTP / VDD-R-OUTN (rppd/rsil) in a ptap ring",
    params=(Param("kind", "string", "rppd", "rppd or rsil", choices=KINDS),
            Param("w", "double", 1.0, "Resistor width (um)"),
            Param("l", "double", 10.0, "Total body length per resistor (um); 0 = use ohms"),
            Param("ohms", "double", 0.0, "Target resistance per resistor, typical (ohm); "
                                         "0 = use l"),
            Param("segments", "int", 1, "Series strips per resistor (order AB BA AB ...)"),
            Param("i_ma", "double", 0.3, "Design DC current per resistor (mA)")),
    generator=resload,
    schematic=schematic,
    tags=("primitive",),
))
