"""CMOS row cells on the Fascil template (7.56 um x 0.48 um site), tapless.

Cells: inverter and buffer (x1, x4), tie-high, tie-low, a D-latch (transmission
gates as split gates, :func:`_dlatch`), a positive-edge D flip-flop of two such
latches (:func:`_dff`), a tap cell (ptap by VSS, ntap strip in the
NWell band) and fill cells of 1, 2, 4, 8 sites.  Every cell is one
diffusion strip per device type: NMOS in the lower half, PMOS in the NWell half,
gates as vertical poly fingers crossing from one to the other.  The layout is drawn
here shape by shape (no generator library, no kit cell):

* source/drain *columns* at the contacted pitch (contact, two contact-to-gate spaces,
  gate length); a supply column's Metal1 strap runs into its rail; a signal column's
  strap carries a Via1 at the contact nearest the middle gap;
* each signal net is one vertical Metal2 line joining its NMOS and PMOS vias (and the
  Via1 of its gate level, if it also drives a gate); the output's line lies on a
  Metal2 track x = k * 0.48 and is the output pin;
* each gate net has one *level* in the gap between the strips (a Metal1 track
  y = k * 0.42): a poly pad with a contact there, a poly bar joining its fingers, and
  Metal1: the input pin, or a horizontal line to its driving column.

Every dimension comes from :mod:`fascil.tech` / :mod:`fascil.template`.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from pdkmaster.technology import geometry as geo

from .. import tech as t
from ..layout import Canvas, snap, snap_up
from ..template import (H_PITCH, HALO, HEIGHT, NWELL_Y, RAIL_IN, SITE_W, M1_WIDE_SPACE,
                        check_width)
from ..template.frame import _tap_bar, draw_nwell_band, draw_rails

SUPPLY = ("VDD", "VSS")
PREFIX = "fascil_"

# --- derived dimensions (all from rules) -------------------------------------------------
L = t.MOS_MIN_L                                   # 0.13 gate length
CW = t.Cont.width                                 # 0.16
CS = t.Cont.min_space                             # 0.18
C_ACT = t.enclosure(t.Cont, t.Activ)[0]           # 0.07
C_POLY = t.enclosure(t.Cont, t.GatPoly)[0]        # 0.07
C_M1_END = t.enclosure(t.Cont, t.Metal1, top=True)[1]   # 0.05
V1 = t.Via1.width                                 # 0.19
V1_M1 = t.enclosure(t.Via1, t.Metal1)             # (0.01, 0.05)
V1_M2 = t.enclosure(t.Via1, t.Metal2, top=True)   # (0.005, 0.05)
PITCH = snap(CW + 2 * t.CONT_GATE_SPACE + L)      # 0.51 column to column
ACT_EXT = snap(CW / 2 + C_ACT)                    # column centre to Activ end
STRAP_W = CW                                      # supply strap: the contact's width
SIG_W = snap_up(V1 + 2 * V1_M1[0])                # signal strap: encloses a Via1
POLY_PAD = snap_up(CW + 2 * C_POLY)
M1_PAD_H = snap_up(max(CW + 2 * C_M1_END, V1 + 2 * V1_M1[0]))   # 0.26 level line (< 0.30: not wide)
M2_W = t.Metal2.min_width
M2_MIN_LEN = snap_up(t.Metal2.min_area / M2_W)
M1_MIN_LEN_SIG = snap_up(t.Metal1.min_area / SIG_W)
PSD_GATE_ENC = t.mosfet("sg13_lv_pmos").min_gateimplant_enclosure[0].max()   # 0.30
#: x of a p+ Activ from the cell's side edge: pSD keeps half its space from the edge
P_ACT_INSET = snap_up(HALO["pSD"] + t.PSD_ACTIV_ENC)
#: x of an n+ Activ from the side edge: half the Activ space; also clear of a
#: neighbour's pSD (which keeps HALO["pSD"] from the edge)
N_ACT_INSET = snap_up(max(HALO["Activ"], t.spacing("Activ", "pSD") - HALO["pSD"]))
INSET = max(P_ACT_INSET, N_ACT_INSET)             # one strip of columns for both
#: bottom of the NMOS Activ: half the Activ space from the row edge (a mirrored row
#: meets there), rounded up to keep the source straps short
N_BOT = snap_up(max(HALO["Activ"], 0.36))
#: top of the PMOS Activ: its pSD (enclosing the gates by PSD_GATE_ENC) keeps half the
#: pSD space from the top edge, so flipped rows never make pSD slivers or notches there
P_TOP = snap(HEIGHT - HALO["pSD"] - PSD_GATE_ENC - t.GRID / 2)
assert P_TOP <= HEIGHT - t.ACTIV_IN_NWELL_ENC
N_TOP_MAX = snap(NWELL_Y - t.ACTIV_OUTSIDE_NWELL)
P_BOT_MIN = snap(NWELL_Y + t.ACTIV_IN_NWELL_ENC)
#: a signal strap keeps the wide-metal space from the rails
SIG_LOW = snap(RAIL_IN + M1_WIDE_SPACE)
SIG_HIGH = snap(HEIGHT - RAIL_IN - M1_WIDE_SPACE)
#: a gate level keeps Metal1 space + half its line from the straps, poly/contact
#: spacing from the Activ
LEVEL_CLEAR = snap_up(t.Metal1.min_space + M1_PAD_H / 2)
LEVEL_ACT = snap_up(max(t.CONT_ACTIV_SPACE + CW / 2, t.GATE_POLY_ACTIV_SPACE + POLY_PAD / 2))
LEVEL_STEP = 2 * H_PITCH                          # 0.84: two Metal1 tracks
#: largest offset between a signal column and the Metal2 track of its output via
TRACK_TOL = snap(PITCH - STRAP_W / 2 - SIG_W / 2 - t.Metal1.min_space)


@dataclass
class RowSpec:
    """One row cell: columns of (NMOS net, PMOS net), gates between them."""
    name: str
    pins: tuple[str, ...]               # signal pins (inputs first, output last)
    output: str | None = None
    wn: float = 0.74                    # NMOS finger width
    wp: float = 1.12                    # PMOS finger width
    columns: list[tuple[str, str]] = field(default_factory=list)
    #: one entry per pair of neighbouring columns: a gate net (one poly finger from
    #: NMOS to PMOS), a split gate (NMOS net, PMOS net) — two fingers, the NMOS one
    #: ending at its net's lowest level, the PMOS one starting at its net's highest —
    #: or BREAK (no gate: the diffusion strips end there); (net, None) / (None, net) is a
    #: one-sided gate: one finger, on the NMOS / PMOS side only (the converters' PMOS
    #: current mirror, fascil/cells/conv.py), the other side's diffusion cut there
    gates: list = field(default_factory=list)
    level: dict[str, str] = field(default_factory=dict)   # gate net -> "low" | "high"
    #: explicit gate levels, bottom to top, two Metal1 tracks apart: each level holds
    #: the nets listed (side by side, they must not overlap); a driven net may appear
    #: on two levels (both reach its Metal2 line).  Empty: ``level`` decides.
    stack: tuple[tuple[str, ...], ...] = ()
    #: input pin -> index of a supply column (no Metal2 there) that the pin's Metal1
    #: is stretched over, so a router's Via1 can land on it clear of the cell's Metal2
    pin_access: dict[str, int] = field(default_factory=dict)
    kind: str = "logic"                 # logic | tiehigh | tielow | tap | fill
    sites: int = 0                      # fixed width (tap, fill); 0 = as narrow as fits
    devices: list[str] = field(default_factory=list)      # CDL lines (doc only)

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(p for p in self.pins if p != self.output)


BREAK = None          # a gap in the diffusion strips instead of a gate


def _gate_nets(g) -> tuple[str, str] | None:
    """(NMOS net, PMOS net) of a gates entry, None for BREAK.  A one-sided gate
    (net, None) / (None, net) has a finger on one side only: the other side's
    diffusion is cut there (its columns' nets are None where no finger remains)."""
    if g is BREAK:
        return None
    if isinstance(g, tuple):
        return g
    return g, g


def _contacts(lo: float, hi: float) -> list[float]:
    """Centres of a column of contacts whose cuts lie within [lo, hi]."""
    n = int(math.floor((hi - lo + CS) / (CW + CS) + 1e-9))
    if n < 1:
        raise ValueError(f"no room for a contact between {lo} and {hi}")
    span = n * CW + (n - 1) * CS
    y0 = lo + (hi - lo - span) / 2 + CW / 2
    return [snap(y0 + i * (CW + CS)) for i in range(n)]


def _place(spec: RowSpec) -> tuple[int, float, float | None]:
    """(sites, x of the first column, x of the output track): the narrowest width in
    which the strip fits between the insets and the output column lies within
    TRACK_TOL of an inner Metal2 track."""
    span = (len(spec.columns) - 1) * PITCH + 2 * ACT_EXT
    out_i = [i for i, (n, p) in enumerate(spec.columns) if spec.output in (n, p)]
    n = max(1, math.ceil((span + 2 * INSET) / SITE_W - 1e-9))
    while n < 64:
        w = n * SITE_W
        lo, hi = INSET + ACT_EXT, w - INSET - ACT_EXT - (len(spec.columns) - 1) * PITCH
        best = None
        steps = int(round((hi - lo) / t.GRID)) if hi >= lo else -1
        for s in range(steps + 1):
            x0 = snap(lo + s * t.GRID)
            if not out_i:
                d, tr = 0.0, None
            else:
                cx = x0 + out_i[0] * PITCH
                k = min(max(round(cx / SITE_W), 1), n - 1)
                tr = round(k * SITE_W, 6)
                d = abs(cx - tr)
            cost = (round(d, 6), abs(x0 - (lo + hi) / 2))
            if d <= TRACK_TOL + 1e-9 and (best is None or cost < best[0]):
                best = (cost, x0, tr)
        if best is not None:
            return n, best[1], best[2]
        n += 1
    raise ValueError(f"{spec.name}: no width fits")


def _levels(spec: RowSpec, n_strap_top: float, p_strap_bot: float) -> dict[str, list[float]]:
    """y of each gate net's level(s): Metal1 tracks (k * 0.42) in the gap, two tracks
    apart.  With ``spec.stack``: its levels from the NMOS side up.  Otherwise 'low'
    nets from the NMOS side up, 'high' ones from the PMOS side down."""
    lo = max(n_strap_top + LEVEL_CLEAR, spec_n_top(spec) + LEVEL_ACT)
    hi = min(p_strap_bot - LEVEL_CLEAR, spec_p_bot(spec) - LEVEL_ACT)
    k_lo, k_hi = math.ceil(lo / H_PITCH - 1e-9), math.floor(hi / H_PITCH + 1e-9)
    out: dict[str, list[float]] = {}
    if spec.stack:
        for i, nets in enumerate(spec.stack):
            for g in nets:
                out.setdefault(g, []).append(round((k_lo + 2 * i) * H_PITCH, 6))
        gates = {n for g in spec.gates if g is not BREAK for n in _gate_nets(g)
                 if n is not None}
        if set(out) != gates:
            raise ValueError(f"{spec.name}: stack nets {sorted(out)} != gate nets {sorted(gates)}")
    else:
        nets = list(dict.fromkeys(spec.gates))
        low = [g for g in nets if spec.level.get(g, "low") == "low"]
        high = [g for g in nets if spec.level.get(g, "low") == "high"]
        for i, g in enumerate(low):
            out[g] = [round((k_lo + 2 * i) * H_PITCH, 6)]
        for i, g in enumerate(high):
            out[g] = [round((k_hi - 2 * i) * H_PITCH, 6)]
    ys = sorted({y for v in out.values() for y in v})
    if ys and (ys[0] < lo - 1e-9 or ys[-1] > hi + 1e-9
               or any(b - a < LEVEL_STEP - 1e-9 for a, b in zip(ys, ys[1:]))):
        raise ValueError(f"{spec.name}: gate levels do not fit in the gap")
    return out


def spec_n_top(spec: RowSpec) -> float:
    return snap(N_BOT + spec.wn)


def spec_p_bot(spec: RowSpec) -> float:
    return snap(P_TOP - spec.wp)


def _draw_logic(cv: Canvas, spec: RowSpec, width: float, x0: float, track: float | None):
    n_b, n_t = N_BOT, spec_n_top(spec)
    p_b, p_t = spec_p_bot(spec), P_TOP
    if n_t > N_TOP_MAX or p_b < P_BOT_MIN:
        raise ValueError(f"{spec.name}: wn={spec.wn}/wp={spec.wp} do not fit their half")
    xs = [snap(x0 + i * PITCH) for i in range(len(spec.columns))]
    gx = [snap((a + b) / 2) for a, b in zip(xs, xs[1:])]
    if len(spec.gates) != len(xs) - 1:
        raise ValueError(f"{spec.name}: {len(spec.gates)} gates for {len(xs)} columns")
    a_l, a_r = snap(xs[0] - ACT_EXT), snap(xs[-1] + ACT_EXT)
    # diffusion (one strip per run of columns between BREAKs, per side also between
    # one-sided gates that have no finger on that side), implant
    for side, (b, tp) in enumerate(((n_b, n_t), (p_b, p_t))):
        cuts = [i for i, g in enumerate(spec.gates)
                if g is BREAK or _gate_nets(g)[side] is None]
        for i0, i1 in zip([0] + [c + 1 for c in cuts], cuts + [len(xs) - 1]):
            nets = [c[side] for c in spec.columns[i0:i1 + 1]]
            if i0 == i1:                  # a column with no finger on this side
                if nets[0] is not None:
                    raise ValueError(f"{spec.name}: column {i0} has net {nets[0]} on the "
                                     f"{'NP'[side]}MOS side but no finger there")
                continue
            if None in nets:
                raise ValueError(f"{spec.name}: columns {i0}..{i1} hold fingers on the "
                                 f"{'NP'[side]}MOS side: every one needs a net")
            cv.shape(t.Activ, xs[i0] - ACT_EXT, b, xs[i1] + ACT_EXT, tp)
    cv.shape(t.pSD, a_l - t.PSD_ACTIV_ENC, p_b - PSD_GATE_ENC, a_r + t.PSD_ACTIV_ENC,
             p_t + PSD_GATE_ENC)

    vias: dict[str, list[tuple[float, float]]] = {}
    n_strap_top, p_strap_bot = n_b, p_t
    for x, (nn, pn) in zip(xs, spec.columns):
        for net, side in ((nn, "n"), (pn, "p")):
            if net is None:               # no diffusion on this side (one-sided gates)
                continue
            lo, hi = (n_b + C_ACT, n_t - C_ACT) if side == "n" else (p_b + C_ACT, p_t - C_ACT)
            if net in SUPPLY:
                cys = _contacts(lo, hi)
                for cy in cys:
                    cv.shape(t.Cont, x - CW / 2, cy - CW / 2, x + CW / 2, cy + CW / 2)
                if side == "n":
                    cv.rect(net, t.Metal1, x - STRAP_W / 2, 0.0, x + STRAP_W / 2,
                            cys[-1] + CW / 2 + C_M1_END)
                    n_strap_top = max(n_strap_top, cys[-1] + CW / 2 + C_M1_END)
                else:
                    cv.rect(net, t.Metal1, x - STRAP_W / 2, cys[0] - CW / 2 - C_M1_END,
                            x + STRAP_W / 2, HEIGHT)
                    p_strap_bot = min(p_strap_bot, cys[0] - CW / 2 - C_M1_END)
                continue
            if side == "n":
                cys = _contacts(max(lo, SIG_LOW + C_M1_END), hi)
                vy = cys[-1]
                bot = cys[0] - CW / 2 - C_M1_END
                top = max(cys[-1] + CW / 2 + C_M1_END, vy + V1 / 2 + V1_M1[1],
                          bot + M1_MIN_LEN_SIG)
                n_strap_top = max(n_strap_top, top)
            else:
                cys = _contacts(lo, min(hi, SIG_HIGH - C_M1_END))
                vy = cys[0]
                top = cys[-1] + CW / 2 + C_M1_END
                bot = min(cys[0] - CW / 2 - C_M1_END, vy - V1 / 2 - V1_M1[1],
                          top - M1_MIN_LEN_SIG)
                p_strap_bot = min(p_strap_bot, bot)
            for cy in cys:
                cv.shape(t.Cont, x - CW / 2, cy - CW / 2, x + CW / 2, cy + CW / 2, net=None)
            cv.rect(net, t.Metal1, x - SIG_W / 2, bot, x + SIG_W / 2, top)
            vx = track if (net == spec.output and track is not None) else x
            if vx != x:   # Via1 pad on the track, overlapping the strap
                cv.rect(net, t.Metal1, min(x, vx) - SIG_W / 2, vy - V1 / 2 - V1_M1[1],
                        max(x, vx) + SIG_W / 2, vy + V1 / 2 + V1_M1[1])
            vias.setdefault(net, []).append((vx, vy))

    levels = _levels(spec, n_strap_top, p_strap_bot)
    # gates: a finger from NMOS to PMOS, or a split pair (the NMOS finger up to its
    # net's lowest level, the PMOS finger down from its net's highest level)
    attach: dict[tuple[str, float], list[int]] = {}    # (net, level y) -> finger indices
    bot, top = n_b - t.POLY_ACTIVE_EXT, p_t + t.POLY_ACTIVE_EXT
    for i, (g, x) in enumerate(zip(spec.gates, gx)):
        nets = _gate_nets(g)
        if nets is None:
            continue
        gn, gp = nets
        if gn is None or gp is None:      # one-sided: a finger on one side only
            g1 = gp if gn is None else gn
            y = levels[g1][-1] if gn is None else levels[g1][0]
            if gn is None:
                cv.rect(g1, t.GatPoly, x - L / 2, y - POLY_PAD / 2, x + L / 2, top)
            else:
                cv.rect(g1, t.GatPoly, x - L / 2, bot, x + L / 2, y + POLY_PAD / 2)
            attach.setdefault((g1, y), []).append(i)
            continue
        if gn == gp:
            cv.rect(gn, t.GatPoly, x - L / 2, bot, x + L / 2, top)
            attach.setdefault((gn, levels[gn][0]), []).append(i)
            continue
        yn, yp = levels[gn][0], levels[gp][-1]
        if yp - yn < LEVEL_STEP - 1e-9:
            raise ValueError(f"{spec.name}: split gate {g}: the PMOS net's level must be "
                             f"above the NMOS net's ({yn} / {yp})")
        cv.rect(gn, t.GatPoly, x - L / 2, bot, x + L / 2, yn + POLY_PAD / 2)
        cv.rect(gp, t.GatPoly, x - L / 2, yp - POLY_PAD / 2, x + L / 2, top)
        attach.setdefault((gn, yn), []).append(i)
        attach.setdefault((gp, yp), []).append(i)
    m1_level: dict[float, list[tuple[float, float, str]]] = {}
    for (g, y), fi in attach.items():
        # runs of neighbouring fingers: a poly bar over each, a contact at its first
        runs: list[list[int]] = []
        for i in fi:
            if runs and i == runs[-1][-1] + 1:
                runs[-1].append(i)
            else:
                runs.append([i])
        cxs = []
        for run in runs:
            fx0, fx1 = gx[run[0]], gx[run[-1]]
            cv.rect(g, t.GatPoly, fx0 - POLY_PAD / 2, y - POLY_PAD / 2, fx1 + POLY_PAD / 2,
                    y + POLY_PAD / 2)
            cv.shape(t.Cont, fx0 - CW / 2, y - CW / 2, fx0 + CW / 2, y + CW / 2)
            cxs.append(fx0)
        f_last = gx[fi[-1]]
        if g in spec.inputs:
            if len(levels[g]) > 1:
                raise ValueError(f"{spec.name}: input {g} on two levels (no Metal2 line)")
            half = snap_up(max(t.Metal1.min_area / M1_PAD_H, CW + 2 * C_M1_END) / 2)
            left, right = cxs[0] - half, max(cxs[0] + half, f_last + CW / 2 + C_M1_END)
            if g in spec.pin_access:
                ci = spec.pin_access[g]
                if not set(spec.columns[ci]) <= set(SUPPLY):
                    raise ValueError(f"{spec.name}: pin {g} reaches over column {ci}, "
                                     f"which is not a supply column")
                reach = V1 / 2 + V1_M1[1]
                left, right = min(left, xs[ci] - reach), max(right, xs[ci] + reach)
            cv.rect(g, t.Metal1, left, y - M1_PAD_H / 2, right, y + M1_PAD_H / 2)
            cv.rect(g, t.Metal1, left, y - M1_PAD_H / 2, right, y + M1_PAD_H / 2, pin=True)
        else:
            # a driven net: Metal1 from the gate contact(s) to the Via1 above its column
            if g not in vias:
                raise ValueError(f"{spec.name}: gate net {g} is neither an input nor "
                                 f"driven by a column")
            cx = vias[g][0][0]
            end = V1 / 2 + V1_M1[1]
            left = min(cxs[0] - CW / 2 - C_M1_END, cx - end)
            right = max(cxs[-1] + CW / 2 + C_M1_END, cx + end)
            cv.rect(g, t.Metal1, left, y - M1_PAD_H / 2, right, y + M1_PAD_H / 2)
            vias[g].append((cx, y))
        m1_level.setdefault(y, []).append((left, right, g))
    for y, segs in m1_level.items():     # nets sharing a level keep the Metal1 space
        segs.sort()
        for (_, r0, a), (l1, _, b) in zip(segs, segs[1:]):
            if l1 - r0 < t.Metal1.min_space - 1e-9:
                raise ValueError(f"{spec.name}: nets {a} and {b} overlap on level y={y}")
    # Metal2 per signal net, Via1 at each point
    for net, pts in vias.items():
        x = pts[0][0]
        assert all(abs(px - x) < 1e-9 for px, _ in pts), f"{net}: vias not in one column"
        ys = [py for _, py in pts]
        lo, hi = min(ys) - V1 / 2 - V1_M2[1], max(ys) + V1 / 2 + V1_M2[1]
        if hi - lo < M2_MIN_LEN:   # a lone via: grow toward the middle gap
            if ys[0] > HEIGHT / 2:
                lo = hi - M2_MIN_LEN
            else:
                hi = lo + M2_MIN_LEN
        for px, py in pts:
            cv.via(net, t.Via1, px, py)
        cv.rect(net, t.Metal2, x - M2_W / 2, lo, x + M2_W / 2, hi)
        if net == spec.output:
            cv.rect(net, t.Metal2, x - M2_W / 2, lo, x + M2_W / 2, hi, pin=True)
    return levels


def _draw_tap(cv: Canvas, width: float):
    """ptap along VSS (its pSD keeps half the pSD space from every edge), ntap strip
    along VDD in the NWell band (template.draw_nwell_band)."""
    inset = P_ACT_INSET
    bottom = inset                       # pSD half a space above the row edge too
    top = snap(bottom + snap_up(CW + 2 * C_ACT))
    _tap_bar(cv, "VSS", inset, bottom, width - inset, top, kind="p")
    cv.rect("VSS", t.Metal1, inset, RAIL_IN / 2, width - inset, (bottom + top) / 2)


def build(spec: RowSpec, name: str | None = None) -> Canvas:
    name = name or spec.name
    if spec.kind in ("tap", "fill"):
        n, x0, track = spec.sites, None, None
    else:
        n, x0, track = _place(spec)
    width = check_width(n * SITE_W)
    cv = Canvas.new(name, [*spec.pins, "VDD", "VSS"],
                    boundary=geo.Rect(left=0.0, bottom=0.0, right=width, top=HEIGHT))
    draw_rails(cv, width)
    draw_nwell_band(cv, width, ntap=(spec.kind == "tap"))
    if spec.kind == "tap":
        _draw_tap(cv, width)
    elif spec.kind != "fill":
        _draw_logic(cv, spec, width, x0, track)
    # the placement boundary (prBoundary): LEF SIZE and the assemblies read it
    cv.cell.gds_extra = {t.gds_layers["prBoundary"]: [(0.0, 0.0, width, HEIGHT)]}
    cv.spec = spec
    return cv


# --- the cells ------------------------------------------------------------------------
def _inv(drive: int) -> RowSpec:
    if drive == 1:
        return RowSpec("fascil_inv_x1", ("A", "Y"), "Y", 0.74, 1.12,
                       [("VSS", "VDD"), ("Y", "Y")], ["A"])
    # x4: two fingers of twice the x1 width, drain shared in the middle
    return RowSpec("fascil_inv_x4", ("A", "Y"), "Y", 1.48, 2.24,
                   [("VSS", "VDD"), ("Y", "Y"), ("VSS", "VDD")], ["A", "A"])


def _buf(drive: int) -> RowSpec:
    if drive == 1:
        return RowSpec("fascil_buf_x1", ("A", "X"), "X", 0.74, 1.12,
                       [("n1", "n1"), ("VSS", "VDD"), ("X", "X")], ["A", "n1"])
    # x4: a x2 first stage (one wide finger) driving a two-finger x4 stage
    return RowSpec("fascil_buf_x4", ("A", "X"), "X", 1.48, 2.24,
                   [("n1", "n1"), ("VSS", "VDD"), ("X", "X"), ("VSS", "VDD")],
                   ["A", "n1", "n1"])


#: latch device widths (um): every device of the latch.  WP/WN puts the trip point of
#: its inverters at mid-supply at tt (docs/rowcells.md; `make latch-trip` simulates it)
DLATCH_WN, DLATCH_WP = 0.74, 1.00


def _dlatch() -> RowSpec:
    """Transparent-high D-latch (thesis Figure 3.25: two inverters, two transmission
    gates) with the clock inverted inside, D through an input inverter, Q buffered:

        CLK -> CLKN;  D -> Dn;  TG1 (on while CLK high): Dn - X;
        X -> XB (I1);  XB -> fb (I2);  TG2 (on while CLK low): fb - X;  X -> Q (I3)

    One strip, left to right (NMOS/PMOS net of each column, gate between):
    Q |X| VSS |X| XB  (break)  VSS |XB| fb |CLKN/CLK| X |CLK/CLKN| Dn |D| VSS |CLK| CLKN
    The transmission gates have split gates; CLKN reaches them on two levels.  D's
    Metal1 pin reaches over the VSS column beside it, where no Metal2 runs, so that a
    router's Via1 lands on it clear of the Dn and CLKN lines."""
    return RowSpec(
        "fascil_dlatch_x1", ("D", "CLK", "Q"), "Q", DLATCH_WN, DLATCH_WP,
        [("Q", "Q"), ("VSS", "VDD"), ("XB", "XB"), ("VSS", "VDD"), ("fb", "fb"),
         ("X", "X"), ("Dn", "Dn"), ("VSS", "VDD"), ("CLKN", "CLKN")],
        ["X", "X", BREAK, "XB", ("CLKN", "CLK"), ("CLK", "CLKN"), "D", "CLK"],
        stack=(("CLKN",), ("CLK",), ("CLKN",), ("X",), ("XB", "D")),
        pin_access={"D": 7})


def _dff() -> RowSpec:
    """Positive-edge D flip-flop: two latches of the dlatch's style (transmission
    gates as split gates, inverter feedback), master transparent while CLK is low,
    slave while CLK is high; one clock inverter, D through an input inverter, Q
    buffered:

        CLK -> CLKN;  D -> Dn
        master: TG1m (on while CLK low): Dn - X1;  X1 -> X1B (I1);  X1B -> fb1 (I2);
                TG2m (on while CLK high): fb1 - X1
        slave:  TG1s (on while CLK high): X1B - X2;  X2 -> X2B (I3);  X2B -> fb2 (I4);
                TG2s (on while CLK low): fb2 - X2;  X2B -> Q (I5): Q = X2 = X1B = D

    One strip, left to right (NMOS/PMOS net of each column, gate between):
    Q |X2B| VSS |X2| X2B  (break)  VSS |X2B| fb2 |CLKN/CLK| X2 |CLK/CLKN| X1B |X1| VSS
      |X1B| fb1 |CLK/CLKN| X1 |CLKN/CLK| Dn |D| VSS |CLK| CLKN
    The gate levels are the dlatch's five: CLKN, CLK, CLKN (the split gates), then
    X2B and X1B side by side, then X2, X1 and D side by side.  D's Metal1 pin reaches
    over the VSS column beside it, as in the latch."""
    return RowSpec(
        "fascil_dff_x1", ("D", "CLK", "Q"), "Q", DLATCH_WN, DLATCH_WP,
        [("Q", "Q"), ("VSS", "VDD"), ("X2B", "X2B"), ("VSS", "VDD"), ("fb2", "fb2"),
         ("X2", "X2"), ("X1B", "X1B"), ("VSS", "VDD"), ("fb1", "fb1"), ("X1", "X1"),
         ("Dn", "Dn"), ("VSS", "VDD"), ("CLKN", "CLKN")],
        ["X2B", "X2", BREAK, "X2B", ("CLKN", "CLK"), ("CLK", "CLKN"), "X1", "X1B",
         ("CLK", "CLKN"), ("CLKN", "CLK"), "D", "CLK"],
        stack=(("CLKN",), ("CLK",), ("CLKN",), ("X2B", "X1B"), ("X2", "X1", "D")),
        pin_access={"D": 11})


SPECS: dict[str, RowSpec] = {
    "fascil_inv_x1": _inv(1),
    "fascil_inv_x4": _inv(4),
    "fascil_buf_x1": _buf(1),
    "fascil_buf_x4": _buf(4),
    # tie-high: diode-connected NMOS holds the PMOS gate low; the PMOS drives H
    "fascil_tiehi": RowSpec("fascil_tiehi", ("H",), "H", 0.74, 1.12,
                            [("VSS", "VDD"), ("nlo", "H")], ["nlo"], {"nlo": "low"},
                            kind="tiehigh"),
    # tie-low: diode-connected PMOS holds the NMOS gate high; the NMOS drives L
    "fascil_tielo": RowSpec("fascil_tielo", ("L",), "L", 0.74, 1.12,
                            [("VSS", "VDD"), ("L", "nhi")], ["nhi"], {"nhi": "high"},
                            kind="tielow"),
    "fascil_tap": RowSpec("fascil_tap", (), None, kind="tap", sites=3),
    **{f"fascil_fill{n}": RowSpec(f"fascil_fill{n}", (), None, kind="fill", sites=n)
       for n in (1, 2, 4, 8)},
    "fascil_dlatch_x1": _dlatch(),
    "fascil_dff_x1": _dff(),
}
TAP = "fascil_tap"
LOGIC = [n for n, s in SPECS.items() if s.kind not in ("tap", "fill")]


def rowcell(cell: str, name: str | None = None) -> Canvas:
    """Generator: the row cell ``cell`` (a key of SPECS)."""
    if cell not in SPECS:
        raise ValueError(f"cell='{cell}': unknown row cell; known: {sorted(SPECS)}")
    return build(SPECS[cell], name)
