"""Release 1 current-mode cells in the 7.56 um template.

Every cell is one wired row of sg13_lv_nmos fingers (``fascil.primitives.mosrow``,
gate buses below the diffusion, source/drain buses above it) plus its rppd/rsil load
pair (``fascil.primitives.resload.draw_loads``) to the right, inside the template's
ptap ring, with

* VSS: the sources of the tail fingers taken down on Metal2 straps, across the gate
  buses, to the ring's bottom side (joined to the VSS rail); the pieces of the ring's
  top side between the VDD crossings are joined by Metal2 bridges,
* VB (buffer) : the tail gate bus, stretched left of the row, dropped onto the
  template's Metal3 bias track,
* VDD: the loads' VDD heads taken up over the ring to the VDD rail on Metal1,
* outputs: the drain buses (Metal2, doubled on Metal3 where Metal2 alone cannot carry
  the tail current in the room there) run to Metal1 drops beside the loads, which
  reach the loads' output heads on stubs.

Every element a branch current flows through is sized from that current with the
kit's figures (fascil.tech ``EM_*``); the generator keeps a ledger of them
(``cell.em``), which tests/test_cml_cells.py checks against the built layout.

rppd loads (the default) are one short upright strip per resistor, their VDD heads at
the top.  rsil loads are several segments of about 8 um each, longer than the 5.7 um
inside the ring: they are *folded* (``resload.draw_folded``): horizontal strips in
four rows A, B, B, A, turned at the right end, VDD at the left end of the upper two
rows on one Metal1 strap up to the rail (no series link lies between that strap and
the rail), outputs at the left end of the lower two rows, reached by Metal1 drops from
the drain buses left of the VDD strap.  The fold fills the inside height, so in the
master-slave cells the clock gate buses cross under the master's loads on Metal2
instead of Metal1.

Every size comes from one plan (:class:`fascil.sizing.plan.StagePlan`) per stage: each
cell's entry point asks :func:`stage_plan` for it, which passes this module's layout
limits -- the row's finger cap (:func:`_fit`, checked against the template) and the load
width (:func:`load_width`, the narrowest load whose head contacts carry the tail
current) -- to :func:`fascil.sizing.catalogue.stage_plan` and checks that the load it
gets back stands in the ring (:func:`check_load`).  The plan holds the sizes reconciled
with the layout's one-row rule (all fingers of a row share one finger width: the tail
gets the switching pair's finger width; the latches' clocked tails the finger count
sized by simulation at that width, the buffer's tail the sizing's width in whole
fingers); the drawing reads them through :class:`Devices`, a view of the plan, and
sizes nothing itself.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from pdkmaster.technology import geometry as geo

from .. import tech as t
from ..layout import Canvas, snap, snap_up
from ..pcells import Limits, Param, PCellDef, register
from ..primitives import resload as rl
from ..primitives.diffpair import pair_strip
from ..primitives.mosrow import (M1_BUS_PITCH, M1_BUS_W, M1_STRAP_W, M2_BUS_W, Finger, MosRow,
                                 Strip, bus_space, gate_offset)
from ..sizing import catalogue
# the catalogue's sizing choices (swing, gains, load types), re-exported for the cells
from ..sizing.catalogue import GAIN, LATCH_GAIN, RES_KINDS, SWING, V_SW  # noqa: F401
from ..sizing.plan import MosSize as Mos, StagePlan
from ..template import (M1_WIDE_SPACE, BIAS_NET, BIAS_Y, HEIGHT, RAIL_IN, RING_ACT_W, RING_INSET,
                        RING_M1_W, RING_TOP, SITE_W)
from ..template.frame import draw_bias_track, draw_ptap_ring, draw_rails
# the layout facts the sizing reads (the loads' head rows and width, the finger caps)
from ..template.stage import FINGER_CAP as MAX_WF, HEAD_ROWS, load_width  # noqa: F401
from . import schematic as _schem

#: tail currents (uA) the PCells accept, per load type.  Lower ends: the smallest tails
#: `make cml-limits` builds and checks (kit DRC) for the four cells; below, the rppd
#: load grows too long to stand between the ring's top and the master-slave clock
#: buses (see :func:`rppd_pad_bottom`, checked in :func:`_join_stages`), and the sizing itself refuses tails below about
#: 25 uA (finger width).  Upper ends: rsil -- the widest load the fold holds
#: (:func:`rsil_max_ua`, template height); rppd -- the largest tail `make cml-limits`
#: builds and checks (2 mA, also a catalogue buffer); larger ones are not checked.
I_TAIL_UA = {"rppd": (200, 2000), "rsil": (200, None)}


def rsil_max_ua() -> int:
    """Largest tail (uA) whose rsil load folds into the ring: the load is as wide as
    its current needs (:func:`load_width`), the fold four strips plus three gaps."""
    lo, hi = fold_room()
    w = math.floor(((hi - lo - 3 * rl.strip_gap()) / 4) / 0.01 + 1e-6) * 0.01
    while rl.fold_height(w) > hi - lo + 1e-9:
        w = round(w - 0.01, 2)
    ua = math.floor(1e3 * min(rl.m1_imax_ma(w), HEAD_ROWS["rsil"]
                              * rl.contacts_per_end("rsil", w) * rl.cont_imax_ma()) + 1e-6)
    return int(ua)


def tail_range(res: str) -> tuple[int, int]:
    lo, hi = I_TAIL_UA[res]
    return lo, (rsil_max_ua() if hi is None else hi)


#: why the tail range ends where it does, per load type (shown with the range)
TAIL_RULE = {
    "rppd": "lower end: the smallest rppd tail `make cml-limits` builds and checks (the "
            "load grows with 1/I_tail; below, it no longer stands between the ring's top "
            "and the master-slave clock buses); upper end: the largest rppd tail it "
            "builds and checks (I_TAIL_UA)",
    "rsil": "lower end: the smallest rsil tail `make cml-limits` builds and checks "
            "(I_TAIL_UA); upper end: the widest rsil load whose fold of four rows stands "
            "inside the ring (fold_room, rsil_max_ua)",
}


def tail_limits(values: dict) -> Limits:
    """The tail-current range (uA) of a current-mode PCell for its load type
    (``values["res"]``, rppd when the cell has no such parameter) and the rule."""
    res = values.get("res", "rppd")
    if res not in SWING:
        raise ValueError(f"res={res!r}: must be one of {' | '.join(RES_KINDS)}")
    lo, hi = tail_range(res)
    return Limits(lo, hi, TAIL_RULE[res], f"res={res}")


def tail_param(default: int, description: str = "Tail current", res_kinds=RES_KINDS) -> Param:
    """The ``i_tail_ua`` parameter of a current-mode PCell whose loads may be of
    ``res_kinds``: unit, range per load type and rule (:func:`tail_limits`)."""
    ranges = {r: tail_range(r) for r in res_kinds}
    text = ", ".join(f"{r} {lo}..{hi}" for r, (lo, hi) in ranges.items()) + " uA"
    span = (min(lo for lo, _ in ranges.values()), max(hi for _, hi in ranges.values()))
    return Param("i_tail_ua", "int", default, description, unit="uA", limits=tail_limits,
                 span=span, range_text=text)


def res_param(res_kinds=RES_KINDS) -> Param:
    return Param("res", "string", res_kinds[0], "Load resistor", choices=tuple(res_kinds))


def check_params(i_tail_ua, res) -> None:
    """The PCells' parameter check: ``res`` one of :data:`RES_KINDS`, ``i_tail_ua`` an
    integer in :func:`tail_range` (ValueError names the range and the rule)."""
    if res not in SWING:
        raise ValueError(f"res={res!r}: must be one of {' | '.join(RES_KINDS)}")
    if isinstance(i_tail_ua, bool) or not isinstance(i_tail_ua, (int, float)) \
            or int(i_tail_ua) != i_tail_ua:
        raise ValueError(f"i_tail_ua={i_tail_ua!r}: must be an integer (uA)")
    lim = tail_limits({"res": res})
    if not lim.lo <= i_tail_ua <= lim.hi:
        side, end = ("below", lim.lo) if i_tail_ua < lim.lo else ("above", lim.hi)
        raise ValueError(f"i_tail_ua={i_tail_ua}: {side} {end} uA, outside the {res} range "
                         f"{lim.text('uA')}: {lim.rule}")


#: gap between the ring's pSD and a content's n+ Activ / between row and loads
CONTENT_MARGIN = snap_up(t.PSD_ACTIV_ENC + t.spacing("Activ", "pSD") + 0.1)
LOAD_GAP = 1.0
#: poly resistor to the ring: the load's implant, the pSD space, the ring's pSD
RES_MARGIN = snap_up(2 * t.PSD_ACTIV_ENC + t.pSD.min_space)


@dataclass(frozen=True)
class Devices:
    """Layout-ready sizes of one current-mode stage (all in um): a view of its
    :class:`~fascil.sizing.plan.StagePlan` (:meth:`of`), or, for a stage the catalogue
    does not size (the converters' amplifier), given directly."""
    i_tail: float          # A
    switch: Mos            # each device of the switching (and latching) pair
    tail: Mos              # the tail / each clocked tail
    res_kind: str
    res_w: float
    res_l: float           # total body length of one load (all its segments)
    res_segments: int = 1  # series strips of one load

    @classmethod
    def of(cls, plan: StagePlan) -> "Devices":
        """The plan's pair, its tail (the constant tail of a buffer, each clocked tail
        of a latch) and its load (total body length of its segments)."""
        tail = plan.m_clk if plan.topology == "clocked_tail" else plan.m_tail
        ld = plan.load
        return cls(plan.i_tail, plan.m_switch, tail, ld.kind, ld.w,
                   round(ld.l * ld.segments, 6), ld.segments)


#: gate-bus levels of each family's row: the buffer's (inputs and VB) and the latch's
#: (D, Q, DN, QN and the two clocks; the clock-control cells' two pairs and tails)
GATE_LEVELS = {"buf": 3, "latch": 6}


def stage_plan(i_tail: float, res: str = "rppd", family: str = "buf") -> StagePlan:
    """The plan one stage of ``family`` (``"buf"``: a pair on a constant tail,
    ``"latch"``: a clocked-tail latch row) is drawn from:
    :func:`fascil.sizing.catalogue.stage_plan` with this module's layout limits as its
    inputs, the row's finger cap (:func:`_fit`, checked to fit the template) and the
    load width (:func:`load_width`); then :func:`check_load`.  The same plan as
    :func:`fascil.sizing.catalogue.plan`, which reads the same limits from
    :mod:`fascil.template.stage` without the template checks."""
    if family not in GATE_LEVELS:
        raise ValueError(f"family={family!r}: one of {', '.join(GATE_LEVELS)}")
    if res not in SWING:
        raise ValueError(f"res={res!r}: must be one of {', '.join(RES_KINDS)}")
    p = catalogue.stage_plan(i_tail, res, clocked=family == "latch",
                             max_wf=_fit(family, GATE_LEVELS[family], res),
                             load_w=load_width(i_tail, res))
    check_load(p)
    return p


def check_load(plan: StagePlan) -> None:
    """The plan's load as the cells place it: rppd as one upright segment hung from
    :func:`load_top_y` no lower than :func:`rppd_floor`; rsil as two or more segments
    folded in four rows no taller than the ring's room (:func:`fold_room`).
    ValueError names the limit."""
    i_tail, res, ld = plan.i_tail, plan.res_type, plan.load
    seg, w = ld.segments, ld.w
    if res == "rppd" and seg != 1:
        raise ValueError(f"i_tail={i_tail * 1e6:g} uA: the rppd load needs {seg} segments; "
                         f"the cells place rppd loads of one upright segment only")
    if res == "rppd":
        bottom = rppd_poly_bottom(ld.l)
        if bottom < rppd_floor() - 1e-9:
            raise ValueError(f"i_tail={i_tail * 1e6:g} uA: the upright rppd load "
                             f"({ld.l} um) would reach down to y={bottom:.2f} um, below "
                             f"{rppd_floor():.2f} um (its implants keep pSD.b from the ring)")
    if res == "rsil":
        if seg < 2:
            raise ValueError(f"i_tail={i_tail * 1e6:g} uA: the rsil load is a single "
                             f"segment ({ld.l} um); the fold needs 2 or more")
        room = fold_room()
        if rl.fold_height(w) > room[1] - room[0] + 1e-9:
            raise ValueError(f"i_tail={i_tail * 1e6:g} uA: the rsil load width {w} um "
                             f"folds to {rl.fold_height(w):.2f} um of poly, more than the "
                             f"{room[1] - room[0]:.2f} um the ring leaves "
                             f"(4 strips + 3 gaps; EXTB.c to the ring's pSD)")


def head_rows(i_tail: float, kind: str, w: float) -> int:
    """Contact rows per head: one if a row across the width carries I_tail, else two."""
    one = rl.contacts_per_end(kind, w) * rl.cont_imax_ma() >= i_tail * 1e3 - 1e-9
    return 1 if one else 2


def rppd_poly_bottom(l: float) -> float:
    """Bottom of the poly of an upright rppd load of body length ``l`` hung from
    :func:`load_top_y` (what :meth:`_Builder.loads` draws)."""
    return snap(load_top_y("rppd") - rl.cont_y("rppd") - l - rl.head_ext("rppd"))


def rppd_pad_bottom(l: float) -> float:
    """Bottom of the Metal1 pad of an upright rppd load's lower (output) head."""
    return snap(load_top_y("rppd") - 2 * rl.cont_y("rppd") - l - HEAD_PAD / 2)


def rppd_floor() -> float:
    """Lowest poly of an rppd load: its implants (pSD, EXTBlock) around the poly keep
    the pSD space from the ring's pSD."""
    encs = t.resistor("rppd").min_implant_enclosure
    impl = max(e.max() for e in encs)
    return snap_up(RING_INSET + RING_ACT_W + t.PSD_ACTIV_ENC + t.pSD.min_space + impl)


def fold_room() -> tuple[float, float]:
    """(bottom, top) of the poly of a folded rsil load inside the ring: its EXTBlock
    (Rsil.e, 0.18 um around the poly) keeps the EXTBlock-pSD space (EXTB.c) from the
    ring's pSD at the bottom and the top."""
    ext = rl._tech_enc_extblock()
    space = t.spacing("EXTBlock", "pSD")
    psd_bottom = RING_INSET + RING_ACT_W + t.PSD_ACTIV_ENC
    psd_top = RING_TOP - RING_ACT_W - t.PSD_ACTIV_ENC
    return snap_up(psd_bottom + space + ext), snap(psd_top - space - ext)


def drop_cuts(i_tail: float) -> int:
    """Via1 cuts where an output drop meets its drain bus: they carry I_tail."""
    return t.cuts_for("Via1", i_tail * 1e3)


def drop_width(i_tail: float) -> float:
    """Width of the Metal1 drop from a drain bus to a load's output head: it carries
    I_tail (fascil.tech.metal_width_for), and holds a row of :func:`drop_cuts` Via1 cuts
    along the bus (Via1 space, Metal1's wide enclosure at the ends)."""
    n = drop_cuts(i_tail)
    row = n * t.Via1.width + (n - 1) * t.Via1.min_space + 2 * t.enclosure(t.Via1, t.Metal1)[1]
    return max(snap_up(row), snap_up(t.metal_width_for("Metal1", i_tail * 1e3, M2_BUS_W + 0.06)))


HEAD_PAD = snap_up(t.Cont.width + 2 * t.enclosure(t.Cont, t.Metal1, top=True)[1])


def ring_top_m1() -> float:
    """Centre of the ring's top Metal1 side."""
    return snap(RING_TOP - (RING_ACT_W - RING_M1_W) / 2 - RING_M1_W / 2)


def load_top_y(kind: str) -> float:
    """Centre of the loads' VDD heads: as high as the ring allows (the loads'
    implants keep the pSD space from the ring's pSD, the head Metal1 its space
    from the ring's Metal1)."""
    ring_m1_bottom = ring_top_m1() - RING_M1_W / 2
    ring_psd_inner = RING_TOP - RING_ACT_W - t.PSD_ACTIV_ENC
    encs = t.resistor(kind).min_implant_enclosure
    impl = max(e.max() for e in encs) if encs else 0.0
    beyond = rl.head_ext(kind) - rl.cont_y(kind)      # poly past the contact row
    return snap(min(ring_m1_bottom - t.Metal1.min_space - HEAD_PAD / 2,
                    ring_psd_inner - t.pSD.min_space - impl - beyond))


#: highest Metal2/Metal3 a bus may reach: the wide-metal space (M2.e, 0.24 um) to a
#: flipped neighbour row that keeps only half the narrow space (0.105 um) from the edge
BUS_TOP = snap(HEIGHT - (t.Metal2.space_table[0][1] - t.Metal2.min_space / 2))
#: highest Via1 row of a bus: a strap's Metal1 around it keeps the Metal1 space from
#: the ring's top side
VIA_TOP = snap(RING_TOP - (RING_ACT_W - RING_M1_W) / 2 - RING_M1_W - t.Metal1.min_space
               - t.Via1.width / 2 - t.enclosure(t.Via1, t.Metal1)[1])
#: bus levels above the diffusion: drain buses (2) and the source bus(es) (one level:
#: the latch's two source nets lie side by side on it)
BUS_LEVELS = 3


def diffusion_bottom(n_gate_levels: int) -> float:
    """Bottom of a row's diffusion with ``n_gate_levels`` gate buses below it."""
    ring_m1_top = RING_INSET + (RING_ACT_W + RING_M1_W) / 2
    return snap_up(ring_m1_top + M1_WIDE_SPACE + M1_BUS_W / 2 + gate_offset()
                   + (n_gate_levels - 1) * M1_BUS_PITCH)


def bus_stack(w: float, levels: int = BUS_LEVELS) -> float:
    """Height from the diffusion edge to the far edge of ``levels`` buses of width w."""
    return t.Metal2.min_space + levels * w + (levels - 1) * bus_space(w, w)


def buses_fit(top: float, w: float) -> bool:
    """Buses of width w above a diffusion ending at ``top``: under :data:`BUS_TOP`, and
    the outermost one reaches down to a via row at :data:`VIA_TOP` or below."""
    via_low = (top + bus_stack(w) - w + t.Via1.width / 2
               + t.enclosure(t.Via1, t.Metal2, top=True)[0])
    return top + bus_stack(w) <= BUS_TOP + 1e-9 and via_low <= VIA_TOP + 1e-9


def bus_plan(i_tail: float, n_gate_levels: int, wf: float) -> tuple[float, bool]:
    """(width, doubled on Metal3) of the drain and source buses of a stage: they carry
    I_tail (fascil.tech, Metal2 limits).  Metal2 alone while its buses fit under
    :data:`BUS_TOP` above a row of fingers ``wf``; else Metal2 and Metal3 in parallel,
    each carrying half."""
    top = diffusion_bottom(n_gate_levels) + wf
    w = t.metal_width_for("Metal2", i_tail * 1e3)
    if buses_fit(top, w):
        return w, False
    w = t.metal_width_for("Metal2", i_tail * 1e3 / 2)
    if not buses_fit(top, w):
        raise ValueError(f"i_tail={i_tail * 1e6:g} uA: buses of {w} um on Metal2+Metal3 "
                         f"do not fit above fingers of {wf} um")
    return w, True


def max_finger_w(n_gate_levels: int, kind: str, i_tail: float | None = None) -> float:
    """Widest finger (0.01 um steps) whose row fits in the template: gate buses below
    the diffusion from the ring up, the three buses above it (sized for ``i_tail``,
    default the largest tail of ``kind``; Metal2+Metal3 where Metal2 alone does not
    fit) under :data:`BUS_TOP`.  The output drops run beside the loads, so the buses
    may pass above the loads' VDD heads."""
    i_tail = tail_range(kind)[1] * 1e-6 if i_tail is None else i_tail
    w = t.metal_width_for("Metal2", i_tail * 1e3 / 2)
    wf = math.floor((BUS_TOP - bus_stack(w) - diffusion_bottom(n_gate_levels)) / 0.01
                    + 1e-6) * 0.01
    while wf > 0 and not buses_fit(diffusion_bottom(n_gate_levels) + wf, w):
        wf = round(wf - 0.01, 2)
    return wf


#: finger-width cap per cell family (um): :data:`MAX_WF` (fascil.template.stage.FINGER_CAP),
#: fixed, so the sizes (and the hand-written CDL that carries them) do not move with
#: every template detail; :func:`_fit` checks that it fits


def _fit(family: str, n_gate_levels: int, kind: str, i_tail: float | None = None) -> float:
    cap = MAX_WF[family]
    room = max_finger_w(n_gate_levels, kind, i_tail)
    if cap > room + 1e-9:
        raise ValueError(f"{family}: finger cap {cap} um no longer fits the template "
                         f"row ({room:.2f} um with {n_gate_levels} gate buses)")
    return cap


def ring_bottom_m1() -> float:
    """Centre of the ring's bottom Metal1 side (joined to the VSS rail)."""
    return snap(RING_INSET + RING_ACT_W / 2)


class _Builder:
    """Shared assembly: row, loads, frame and the fixed connections."""

    def __init__(self, name: str, nets: list[str]):
        self.cv = Canvas.new(name, ["VDD", "VSS", BIAS_NET, *nets])
        self.vdd_gaps: list[tuple[float, float]] = []
        self.load_m1_bottom: float | None = None
        #: electromigration ledger: every element of a branch-current path, the current
        #: it carries and where to measure it in the layout (tests/test_cml_cells.py)
        self.em: list[dict] = []

    def em_width(self, what: str, layers, i_ma: float, x: float, y: float, axis: str,
                 w: float):
        """A line of ``layers`` (one, or parallel layers sharing the current) drawn
        ``w`` wide, measured across ``axis`` ("x": its width along x) at (x, y)."""
        layers = (layers,) if isinstance(layers, str) else tuple(layers)
        self.em.append(dict(kind="width", what=what, layers=layers, i_ma=i_ma,
                            at=(snap(x), snap(y)), axis=axis, w=round(w, 6)))

    def em_cuts(self, what: str, layer: str, i_ma: float, box, n: int):
        """``n`` cuts of ``layer`` inside ``box`` (x0, y0, x1, y1) carry ``i_ma``."""
        self.em.append(dict(kind="cuts", what=what, layers=(layer,), i_ma=i_ma,
                            box=tuple(snap(v) for v in box), n=n))

    def row(self, wf: float, strips: list[Strip], gate_order: list[str],
            sd_order: list, x0: float | None = None, i_tail: float = 1e-3) -> MosRow:
        """Draw a row; ``x0`` defaults to just inside the ring (see :func:`_first_x`
        for room for jumpers on the left).  The VSS source columns go down on Metal2 to
        the ring's bottom side (joined to the VSS rail); the drain and source buses are
        sized for ``i_tail`` (:func:`bus_plan`)."""
        if x0 is None:
            x0 = _first_x(0)
        w, m3 = bus_plan(i_tail, len(gate_order), wf)
        nets = [n for g in sd_order for n in (g if isinstance(g, (tuple, list)) else (g,))]
        row = MosRow("sg13_lv_nmos", wf, strips, bulk="VSS", gate_order=gate_order,
                     sd_order=sd_order, straps_down={"VSS": ring_bottom_m1()},
                     bus_w={n: w for n in nets}, bus_m3=set(nets) if m3 else set(),
                     via_limit=VIA_TOP)
        # lowest gate bus keeps the wide-metal space (M1.e) from the ring's bottom
        # side, which is joined to the VSS rail into one wide Metal1 shape
        ring_m1_top = RING_INSET + (RING_ACT_W + RING_M1_W) / 2
        lowest = ring_m1_top + M1_WIDE_SPACE + M1_BUS_W / 2
        y0 = diffusion_bottom(len(row.gate_levels()))
        row.draw(self.cv, x0=x0, y0=y0, gates_below=True)
        low = min(row.gate_bus_y.values())
        if low < lowest - 1e-9:
            raise AssertionError("gate buses overlap the ring")
        if row.bus_edge > BUS_TOP + 1e-9:
            raise AssertionError(f"buses reach {row.bus_edge} um, above {BUS_TOP} um")
        self._em_row(row, i_tail, w, m3)
        return row

    def _em_row(self, row: MosRow, i_tail: float, w: float, m3: bool):
        """Ledger of a row: every bus (I_tail), a VSS down strap and its vias (I_tail
        over the fewest VSS columns of one strip), the contacts of a drain column."""
        i_ma = i_tail * 1e3
        layers = ("Metal2", "Metal3") if m3 else ("Metal2",)
        for net, y in row.sd_bus_y.items():
            xs = [x for x, n in zip(row.sd_x, row.sd) if n == net]
            self.em_width(f"{net} bus", layers, i_ma, (min(xs) + max(xs)) / 2, y, "y", w)
        cols = [sum(1 for n in st.sd if n == "VSS") for st in row.strips]
        cols = [c for c in cols if c]
        if cols:
            i_col = i_ma / min(cols)
            x = next(x for x, n in zip(row.sd_x, row.sd) if n == "VSS")
            y_mid = snap((row.active[1] + row.active[3]) / 2)
            y_low = ring_bottom_m1()
            self.em_width("VSS down strap", "Metal2", i_col, x, (y_mid + y_low) / 2, "x",
                          M2_BUS_W)
            for yv in (y_mid, y_low):
                self.em_cuts("VSS down strap via", "Via1", i_col,
                             (x - 0.15, yv - 0.15, x + 0.15, yv + 0.15), 1)
        for net in row.sd_bus_y:
            xcol = [x for x, n in zip(row.sd_x, row.sd) if n == net]
            i_col = i_ma / len(xcol)
            self.em_cuts(f"{net} column contacts", "Cont", i_col,
                         (xcol[0] - 0.1, row.active[1], xcol[0] + 0.1, row.active[3]),
                         t.cuts_for("Cont", i_col))

    def loads(self, dev: Devices, x0: float, outs: dict) -> dict:
        """Upright rppd load pair right of x0, VDD heads up (each on its own strap to
        the rail, :meth:`vdd_straps`), in the order drop A, load A, load B, drop B: each
        output head gets a Metal1 stub out to its drop (beside the load, so that the
        drain bus may pass above the VDD heads), stub and drop sized for I_tail.
        Returns {net: (x of the drop, y of the stub)} for both outputs, "VDD_A",
        "VDD_B" (the VDD heads) and "right" (the block's right edge)."""
        i_ma = dev.i_tail * 1e3
        p = rl.plan(dev.res_kind, dev.res_w, l=dev.res_l, segments=1, i_ma=i_ma)
        top_y = load_top_y(dev.res_kind)
        y0 = snap(top_y - rl.cont_y(dev.res_kind))
        self.load_plan = p
        wd, w = drop_width(dev.i_tail), dev.res_w
        sp = M1_WIDE_SPACE
        x_da = snap_up(x0 + wd / 2)
        heads = rl.draw_loads(self.cv, p, x0=snap_up(x_da + wd / 2 + sp + w / 2), y0=y0,
                              flip=True, nets=outs, vdd_link=False, pad_h=HEAD_PAD)
        net_a = outs.get("OUTP", "OUTP")
        net_b = outs.get("OUTN", "OUTN")
        (xa, ya), (xb, yb) = heads[net_a], heads[net_b]
        hs = max(HEAD_PAD, t.metal_width_for("Metal1", i_ma))
        x_db = snap_up(xb + w / 2 + sp + wd / 2)
        self.cv.rect(net_a, t.Metal1, x_da - wd / 2, ya - hs / 2, xa + w / 2, ya + hs / 2)
        self.cv.rect(net_b, t.Metal1, xb - w / 2, yb - hs / 2, x_db + wd / 2, yb + hs / 2)
        enc = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal1)[1]   # drop below the stub
        self.load_m1_bottom = snap(min(ya, yb) - max(hs / 2, enc))
        for net, (xh, yh), xs in ((net_a, (xa, ya), (x_da + wd / 2, xa - w / 2)),
                                  (net_b, (xb, yb), (xb + w / 2, x_db - wd / 2))):
            self.em_width(f"{net} output stub", "Metal1", i_ma, sum(xs) / 2, yh, "y", hs)
            self.em_cuts(f"{net} load head contacts", "Cont", i_ma,
                         (xh - w / 2, yh - 0.15, xh + w / 2, yh + 0.15), p.contacts)
        for key in ("VDD_A", "VDD_B"):
            xh, yh = heads[key]
            self.em_cuts("VDD load head contacts", "Cont", i_ma,
                         (xh - w / 2, yh - 0.15, xh + w / 2, yh + 0.15), p.contacts)
        return {net_a: (x_da, ya), net_b: (x_db, yb), "VDD_A": heads["VDD_A"],
                "VDD_B": heads["VDD_B"], "right": snap(x_db + wd / 2)}

    def folded_loads(self, dev: Devices, x0: float, row: MosRow, outs: tuple[str, str]):
        """Folded rsil load pair (``resload.draw_folded``) from x0, as high as the ring
        allows (:func:`fold_room`), its VDD strap up to the rail through a gap in the
        ring's top side, each output dropped onto from its drain bus (``outs``: the
        nets of resistors A and B).  Returns the pins and the block's right edge."""
        p = rl.plan("rsil", dev.res_w, l=dev.res_l, segments=dev.res_segments,
                    i_ma=dev.i_tail * 1e3, rows=head_rows(dev.i_tail, "rsil", dev.res_w))
        self.load_plan = p
        pins = rl.draw_folded(self.cv, p, x0, fold_room()[1],
                              {"OUTP": outs[0], "OUTN": outs[1]},
                              vdd_top=HEIGHT - RAIL_IN / 2, drop_w=drop_width(dev.i_tail))
        self.vdd_gaps.append(pins["VDD"])
        for net in outs:
            self.drain_to_head(row, net, pins[net], dev.i_tail, stub_h=dev.res_w)
        i_ma = dev.i_tail * 1e3
        xv0, xv1 = pins["VDD"]
        self.em_width("VDD strap (fold)", "Metal1", i_ma, (xv0 + xv1) / 2,
                      (pins["bbox"][3] + HEIGHT - RAIL_IN) / 2, "x", xv1 - xv0)
        for net in outs:
            xd, yd = pins[net]
            self.em_width(f"{net} output stub (fold)", "Metal1", i_ma, xd, yd, "y", p.w)
        for key, box in pins["heads"].items():
            self.em_cuts(f"{key} load head contacts (fold)", "Cont", i_ma, box, p.contacts)
        return pins, pins["bbox"][2]

    def vdd_straps(self, heads: dict, w: float):
        """Each VDD head straight up to the VDD rail on a Metal1 strap as wide as the
        load (it carries the load current); the ring's top side leaves a gap in its
        contacts and Metal1 there (drawn by :meth:`frame`)."""
        for key in ("VDD_A", "VDD_B"):
            x, y = heads[key]
            self.cv.rect("VDD", t.Metal1, x - w / 2, y - HEAD_PAD / 2, x + w / 2,
                         HEIGHT - RAIL_IN / 2)
            self.vdd_gaps.append((snap(x - w / 2), snap(x + w / 2)))
            self.em_width("VDD strap", "Metal1", self.load_plan.i_ma, x,
                          (y + HEIGHT - RAIL_IN) / 2, "x", w)

    def frame(self, width: float):
        cv = self.cv
        cv.layouter.layout.boundary = geo.Rect(left=0.0, bottom=0.0, right=width,
                                               top=HEIGHT)
        draw_rails(cv, width)
        draw_ptap_ring(cv, width, top_gaps=self.vdd_gaps)
        self.ring_bridges()
        draw_bias_track(cv, width)

    def ring_bridges(self):
        """Join the pieces of the ring's top Metal1 side across each supply crossing
        with a Metal2 bridge (Via1 at both ends): without it a piece between two
        crossings reaches VSS only through the ring's ptap diffusion."""
        sp = max(v for (_w, v) in [(0, t.Metal1.min_space), *t.Metal1.space_table] if v < 0.5)
        keep = sorted((g0 - sp, g1 + sp) for g0, g1 in self.vdd_gaps)
        merged: list[list[float]] = []
        for k0, k1 in keep:
            if merged and k0 <= merged[-1][1] + 1e-9:
                merged[-1][1] = max(merged[-1][1], k1)
            else:
                merged.append([k0, k1])
        y = ring_top_m1()
        reach = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal1)[1]
        ext = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1]
        for k0, k1 in merged:
            xa, xb = snap(k0 - reach), snap(k1 + reach)
            for x in (xa, xb):
                self.cv.via("VSS", t.Via1, x, y, bottom_enclosure="wide",
                            top_enclosure="wide")
            self.cv.rect("VSS", t.Metal2, xa - ext, y - M2_BUS_W / 2, xb + ext,
                         y + M2_BUS_W / 2)

    def via_stack(self, net: str, x: float, y_from: float, y_to: float, to_m3: bool):
        """Via1 at (x, y_from) on a Metal1 bus, Metal2 to y_to, then Via2 onto Metal3
        (``to_m3``) or Via1 down onto Metal1 (a rail)."""
        cv = self.cv
        cv.via(net, t.Via1, x, y_from, bottom_enclosure="wide", top_enclosure="tall")
        ext = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1]
        ya, yb = sorted((y_from, y_to))
        ya, yb = ya - ext, yb + ext
        short = t.Metal2.min_area / M2_BUS_W - (yb - ya)         # M2.d on a short piece
        if short > 0:
            ya, yb = ya - snap_up(short / 2), yb + snap_up(short / 2)
        cv.rect(net, t.Metal2, x - M2_BUS_W / 2, ya, x + M2_BUS_W / 2, yb)
        if to_m3:
            cv.via(net, t.Via2, x, y_to, bottom_enclosure="tall", top_enclosure="wide")
        else:
            cv.via(net, t.Via1, x, y_to, bottom_enclosure="wide", top_enclosure="tall")

    def drain_to_head(self, row: MosRow, net: str, head: tuple[float, float],
                      i_tail: float, stub_h: float | None = None):
        """Run drain bus ``net`` to a load's output drop at ``head`` = (x of the drop,
        y of the output stub): a row of :func:`drop_cuts` Via1 cuts (and Via2 where the
        bus is doubled on Metal3) on the bus, a Metal1 drop :func:`drop_width` wide down
        or up to the stub."""
        cv = self.cv
        x, yh = head
        y = row.sd_via_y[net]
        n = drop_cuts(i_tail)
        pitch = t.Via1.width + t.Via1.min_space
        xs = [snap(x + (k - (n - 1) / 2) * pitch) for k in range(n)]
        row.extend_sd_bus(cv, net, x, half=(n - 1) * pitch / 2)
        for xv in xs:
            cv.via(net, t.Via1, xv, y, bottom_enclosure="tall", top_enclosure="wide")
            if net in row.bus_m3:
                cv.via(net, t.Via2, xv, y, bottom_enclosure="wide", top_enclosure="wide")
        wd = drop_width(i_tail)
        enc = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal1)[1]
        ya, yb = sorted((y, yh))
        cv.rect(net, t.Metal1, x - wd / 2, ya - enc, x + wd / 2, yb + enc)
        i_ma = i_tail * 1e3
        # probe the drop where it is alone: between the output stub and the bus
        stub_h = max(HEAD_PAD, t.metal_width_for("Metal1", i_ma)) if stub_h is None else stub_h
        sgn = 1 if y > yh else -1
        a = yh + sgn * stub_h / 2
        b = row.sd_bus_y[net] - sgn * row.bus_width(net) / 2
        # (a tall stub may reach the bus: then stub and drop are one plate, probed at
        # the via row)
        y_probe = (a + b) / 2 if sgn * (b - a) > 0 else y
        self.em_width(f"{net} drop", "Metal1", i_ma, x, y_probe, "x", wd)
        box = (xs[0] - 0.15, y - 0.15, xs[-1] + 0.15, y + 0.15)
        self.em_cuts(f"{net} drop to bus", "Via1", i_ma, box, n)
        if net in row.bus_m3:
            self.em_cuts(f"{net} bus Metal2 to Metal3 at the drop", "Via2", i_ma / 2, box, n)


def cml_buf(i_tail_ua: int = 1000, res: str = "rppd", name: str | None = None) -> Canvas:
    """CML buffer (thesis Fig. 3.22): INP/INN -> OUTP/OUTN, tail gate on VB."""
    check_params(i_tail_ua, res)
    plan = stage_plan(i_tail_ua * 1e-6, res, "buf")
    dev = Devices.of(plan)
    name = name or f"cml_buf_{i_tail_ua}u" + ("" if res == "rppd" else f"_{res}")
    b = _Builder(name, ["INP", "INN", "OUTP", "OUTN"])
    sd, gates = pair_strip(dev.switch.ng, "common_centroid", dev.switch.l)
    ren = {"D1": "OUTN", "D2": "OUTP", "S": "S", "G1": "INP", "G2": "INN"}
    pair = Strip([ren[n] for n in sd], [Finger(ren[g], dev.switch.l) for g in gates], "MP")

    def tail(n, prefix):
        return Strip(["VSS" if k % 2 == 0 else "S" for k in range(n + 1)],
                     [Finger("VB", dev.tail.l)] * n, prefix)

    nl = (dev.tail.ng + 1) // 2
    strips = [tail(nl, "MTL"), pair] + ([tail(dev.tail.ng - nl, "MTR")]
                                         if dev.tail.ng - nl else [])
    # room for the VB drop left of the row: the tail's VSS columns go down on Metal2
    row = b.row(dev.switch.wf, strips, gate_order=["INP", "INN", "VB"],
                sd_order=["OUTN", "OUTP", "S"], x0=_first_x(1), i_tail=dev.i_tail)
    # loads right of the row, VDD heads near the top
    x_load = row.active[2] + LOAD_GAP
    if dev.res_kind == "rsil":
        _pins, right = b.folded_loads(dev, x_load, row, ("OUTP", "OUTN"))
        _close(b, right)
    else:
        heads = b.loads(dev, x_load, {})
        # VDD: load heads up over the ring to the rail
        b.vdd_straps(heads, dev.res_w)
        _close(b, heads["right"])
    # VB: tail gate bus, stretched left of the row, to the Metal3 bias track
    xvb = row.jumper_x("left")
    row.extend_gate_bus(b.cv, "VB", xvb)
    b.via_stack(BIAS_NET, xvb, row.gate_bus_y["VB"], BIAS_Y, to_m3=True)
    if dev.res_kind != "rsil":
        for net in ("OUTP", "OUTN"):
            b.drain_to_head(row, net, heads[net], dev.i_tail)
    # pins
    cv = b.cv
    for net in ("INP", "INN"):
        xs = [gx for gx, f in zip(row.gate_x, row.gates) if f.gate == net]
        cv.label(net, t.Metal1, xs[0], row.gate_bus_y[net])
    for net in ("OUTP", "OUTN"):
        xs = [sx for sx, n in zip(row.sd_x, row.sd) if n == net]
        cv.label(net, t.Metal2, xs[0], row.sd_bus_y[net])
    cv.cell.devices = dev
    cv.cell.plan = plan
    cv.cell.em = b.em
    return cv


def _pair(dev: Devices, ren: dict, prefix: str) -> Strip:
    sd, gates = pair_strip(dev.switch.ng, "common_centroid", dev.switch.l)
    return Strip([ren[n] for n in sd], [Finger(ren[g], dev.switch.l) for g in gates], prefix)


def _tail(dev: Devices, n: int, s: str, gate: str, prefix: str) -> Strip:
    return Strip(["VSS" if k % 2 == 0 else s for k in range(n + 1)],
                 [Finger(gate, dev.tail.l)] * n, prefix)


#: half width of a vertical Metal1 jumper, with the Metal1 of a Via1 on it
JUMPER_HALF = snap_up(max(M1_BUS_W, t.Via1.width + 2 * t.enclosure(t.Via1, t.Metal1)[1]) / 2)
#: pitch of vertical Metal1 jumpers side by side
JUMPER_PITCH = snap_up(2 * JUMPER_HALF + t.Metal1.min_space + 0.1)


def _latch_stage(b: _Builder, dev: Devices, x0: float | None, n: dict, tag: str,
                 clocks: tuple[str, str] = ("CK", "CKN")):
    """Clocked-tail SCFL D-latch (docs/sizing.md): sampling pair D/DN on its tail
    (gate CK), latching pair cross-coupled on Q/QN on its tail (gate CKN), loads.
    ``n`` maps D, DN, CK, CKN, Q, QN, S1, S2 to the cell's nets; ``clocks`` orders the
    two clock gate buses (the lowest last), so that two latches driven by the same
    clock nets can keep each net on the same level.  The cross-coupling
    jumpers stand right of the row (Q inner, QN outer; the QN gate bus is the lower,
    so neither stretch crosses the other jumper); the loads follow.  The left side
    stays free for the D/DN connections.  Returns the row, the load heads and the
    right edge of the stage.

    The gate buses go D, Q, DN, QN: D/DN span the sampling pair only and Q/QN the
    latching pair only, so each complementary pair lies two levels apart (their
    coupling capacitance is a differential, Miller-doubled load on the outputs; in
    the master-slave cells D/DN of one latch are the other's outputs)."""
    samp = _pair(dev, {"D1": n["QN"], "D2": n["Q"], "S": n["S1"], "G1": n["D"],
                       "G2": n["DN"]}, f"MS{tag}")
    latch = _pair(dev, {"D1": n["QN"], "D2": n["Q"], "S": n["S2"], "G1": n["Q"],
                        "G2": n["QN"]}, f"ML{tag}")
    strips = [_tail(dev, dev.tail.ng, n["S1"], n["CK"], f"MT1{tag}"), samp, latch,
              _tail(dev, dev.tail.ng, n["S2"], n["CKN"], f"MT2{tag}")]
    row = b.row(dev.switch.wf, strips,
                gate_order=[n["D"], n["Q"], n["DN"], n["QN"], *(n[c] for c in clocks)],
                sd_order=[n["QN"], n["Q"], (n["S1"], n["S2"])], x0=x0, i_tail=dev.i_tail)
    xq = row.jumper_x("right")
    row.tie_gate_to_sd(b.cv, n["Q"], x=xq)
    row.tie_gate_to_sd(b.cv, n["QN"], x=snap(xq + JUMPER_PITCH))
    x_load = snap(xq + JUMPER_PITCH + LOAD_GAP)
    if dev.res_kind == "rsil":
        heads, right = b.folded_loads(dev, x_load, row, (n["Q"], n["QN"]))
        return row, heads, right
    heads = b.loads(dev, x_load, {"OUTP": n["Q"], "OUTN": n["QN"], "VDD": "VDD"})
    b.vdd_straps(heads, dev.res_w)
    for net in (n["Q"], n["QN"]):
        b.drain_to_head(row, net, heads[net], dev.i_tail)
    return row, heads, heads["right"]


def _close(b: _Builder, right: float) -> float:
    width = math.ceil((right + RES_MARGIN + RING_ACT_W + RING_INSET) / SITE_W - 1e-9) * SITE_W
    width = round(width, 6)
    b.frame(width)
    return width


def _gate_pin(cv: Canvas, row: MosRow, net: str):
    xs = [gx for gx, f in zip(row.gate_x, row.gates) if f.gate == net]
    cv.label(net, t.Metal1, xs[0], row.gate_bus_y[net])


def _drain_pin(cv: Canvas, row: MosRow, net: str):
    xs = [sx for sx, m in zip(row.sd_x, row.sd) if m == net]
    cv.label(net, t.Metal2, xs[0], row.sd_bus_y[net])


def _first_x(n_left_jumpers: int) -> float:
    """x of the first row's diffusion: inside the ring, with room for
    ``n_left_jumpers`` vertical Metal1 jumpers between ring and row."""
    ring_m1_right = RING_INSET + (RING_ACT_W + RING_M1_W) / 2
    x = RING_INSET + RING_ACT_W + CONTENT_MARGIN
    if n_left_jumpers:
        probe = MosRow("sg13_lv_nmos", 1.0, [])
        probe.active = (0.0, 0.0, 0.0, 0.0)
        first = ring_m1_right + t.Metal1.min_space + JUMPER_HALF
        x = max(x, snap_up(first + (n_left_jumpers - 1) * JUMPER_PITCH
                           - probe.jumper_x("left")))
    return x


LATCH_NETS = {"D": "D", "DN": "DN", "CK": "CK", "CKN": "CKN", "Q": "Q", "QN": "QN",
              "S1": "S1", "S2": "S2"}


def cml_dlatch(i_tail_ua: int = 1000, res: str = "rppd", name: str | None = None) -> Canvas:
    """SCFL D-latch, clocked tails: transparent while CK is high (Q follows D)."""
    check_params(i_tail_ua, res)
    plan = stage_plan(i_tail_ua * 1e-6, res, "latch")
    dev = Devices.of(plan)
    name = name or f"cml_dlatch_{i_tail_ua}u" + ("" if res == "rppd" else f"_{res}")
    b = _Builder(name, ["D", "DN", "CK", "CKN", "Q", "QN"])
    row, heads, right = _latch_stage(b, dev, _first_x(0), LATCH_NETS, "")
    _close(b, right)
    for net in ("D", "DN", "CK", "CKN"):
        _gate_pin(b.cv, row, net)
    for net in ("Q", "QN"):
        _drain_pin(b.cv, row, net)
    b.cv.cell.devices = dev
    b.cv.cell.plan = plan
    b.cv.cell.em = b.em
    return b.cv


# --- PCells ---------------------------------------------------------------------------

_CML_PARAMS = (tail_param(1000), res_param())
register(PCellDef("cml_buf", "CML buffer (7.56 um template, ptap ring, VB on Metal3)",
                  _CML_PARAMS, cml_buf, schematic=_schem.cml_buf))
register(PCellDef("cml_dlatch", "SCFL D-latch, clocked tails (7.56 um template)",
                  _CML_PARAMS, cml_dlatch, schematic=_schem.cml_dlatch))


def _ms_stages(b: _Builder, dev: Devices, n_left: int, d: str = "D", dn: str = "DN"):
    """Master (transparent on CK low) and slave (on CK high) latches side by side, the
    master's QM/QMN drain buses joined to the slave's QM/QMN gate buses by two jumpers
    in the gap between them.  The master's inputs are nets ``d``/``dn``; ``n_left``
    jumpers' room is kept left of the master."""
    master = {"D": d, "DN": dn, "CK": "CKN", "CKN": "CK", "Q": "QM", "QN": "QMN",
              "S1": "S1M", "S2": "S2M"}
    slave = {"D": "QM", "DN": "QMN", "CK": "CK", "CKN": "CKN", "Q": "Q", "QN": "QN",
             "S1": "S1S", "S2": "S2S"}
    mrow, _mh, mright = _latch_stage(b, dev, _first_x(n_left), master, "M")
    x1 = snap(mright + RES_MARGIN + M1_BUS_W / 2)
    x2 = snap(x1 + JUMPER_PITCH)
    probe = MosRow("sg13_lv_nmos", 1.0, [])
    probe.active = (0.0, 0.0, 0.0, 0.0)
    x_slave = snap_up(x2 + JUMPER_PITCH - probe.jumper_x("left"))
    srow, _sh, sright = _latch_stage(b, dev, x_slave, slave, "S", clocks=("CKN", "CK"))
    _join_stages(b, mrow, srow, x1, x2, dev.res_kind)
    return mrow, srow, sright


def _join_stages(b: _Builder, mrow: MosRow, srow: MosRow, x1: float, x2: float,
                 res: str = "rppd"):
    """Master drains QM/QMN to the slave's gate buses (QM: inner jumper x2, its gate
    bus is the higher; QMN: outer x1), and the clock buses straight across (both rows
    keep CKN and CK on the same levels): on Metal1 under the short rppd loads; under
    a folded rsil load, which fills the height, on Metal2 from just left of the
    master's loads to x1 (Via1 at both ends)."""
    mrow.jumper(b.cv, "QM", x2, srow)
    mrow.jumper(b.cv, "QMN", x1, srow)
    x_cross = snap(mrow.jumper_x("right") + JUMPER_PITCH + LOAD_GAP / 2)
    for net in ("CK", "CKN"):
        if abs(mrow.gate_bus_y[net] - srow.gate_bus_y[net]) > 1e-9:
            raise AssertionError(f"{net}: master and slave gate buses on different levels")
        gx = [g for g, f in zip(srow.gate_x, srow.gates) if f.gate == net]
        if res != "rsil":
            # the clock buses pass under the master's upright rppd loads
            top = mrow.gate_bus_y[net] + M1_BUS_W / 2 + M1_WIDE_SPACE
            pad = min(rppd_pad_bottom(b.load_plan.total_l), b.load_m1_bottom)
            if pad < top - 1e-9:
                raise ValueError(f"{net}: the rppd load ({b.load_plan.total_l} um) reaches "
                                 f"down to y={pad:.2f} um, into the clock bus crossing under "
                                 f"it (needs {top:.2f} um, M1.e)")
            mrow.extend_gate_bus(b.cv, net, min(gx))
            continue
        y = mrow.gate_bus_y[net]
        mrow.extend_gate_bus(b.cv, net, x_cross)
        srow.extend_gate_bus(b.cv, net, x1)
        for x in (x_cross, x1):
            b.cv.via(net, t.Via1, x, y, bottom_enclosure="wide", top_enclosure="wide")
        b.cv.rect(net, t.Metal2, x_cross, y - M2_BUS_W / 2, x1, y + M2_BUS_W / 2)


def cml_dff(i_tail_ua: int = 1000, res: str = "rppd", name: str | None = None) -> Canvas:
    """Master-slave D flip-flop of two clocked-tail latches: Q takes D at the rising
    edge of CK (CK/CKN differential)."""
    check_params(i_tail_ua, res)
    plan = stage_plan(i_tail_ua * 1e-6, res, "latch")
    dev = Devices.of(plan)
    name = name or f"cml_dff_{i_tail_ua}u" + ("" if res == "rppd" else f"_{res}")
    b = _Builder(name, ["D", "DN", "CK", "CKN", "Q", "QN"])
    mrow, srow, right = _ms_stages(b, dev, 0)
    _close(b, right)
    for net in ("D", "DN", "CKN", "CK"):
        _gate_pin(b.cv, mrow, net)
    for net in ("Q", "QN"):
        _drain_pin(b.cv, srow, net)
    b.cv.cell.devices = dev
    b.cv.cell.plan = plan
    b.cv.cell.em = b.em
    return b.cv


#: Metal3 tracks of the divider's feedback (tech LEF pitch 0.42): QN on the track over
#: its own drain bus, Q on the track over the source bus, the outermost level (not side
#: by side: the two lines' coupling is a differential load on the outputs); where the
#: buses are doubled on Metal3 (2 mA), on
#: two tracks over the data gate buses below the diffusion, clear of the clock buses
#: (the lowest two)
FEEDBACK_TRACKS_LOW = (6, 7)


def cml_div2(i_tail_ua: int = 1000, res: str = "rppd", name: str | None = None) -> Canvas:
    """Static divide-by-2 (thesis Fig. 3.10): the master-slave flip-flop with its
    inverted output fed back (Q -> DN, QN -> D); Q/QN toggle at each rising CK edge."""
    name = name or f"cml_div2_{i_tail_ua}u" + ("" if res == "rppd" else f"_{res}")
    return draw_div2(name, i_tail_ua, res)


def draw_div2(name: str, i_tail_ua: int, res: str, master_pins: tuple[str, ...] = ()) -> Canvas:
    """The divider's drawing; `master_pins` (QM, QMN) also pin the master latch's
    outputs (cml_div2_iq, fascil/cells/clkctl.py)."""
    check_params(i_tail_ua, res)
    plan = stage_plan(i_tail_ua * 1e-6, res, "latch")
    dev = Devices.of(plan)
    b = _Builder(name, ["CK", "CKN", "Q", "QN", *master_pins])
    # the master's D/DN are the slave's QN/Q: rename before drawing
    mrow, srow, right = _ms_stages_fb(b, dev)
    _close(b, right)
    for net in ("CKN", "CK"):
        _gate_pin(b.cv, mrow, net)
    for net in ("Q", "QN"):
        _drain_pin(b.cv, srow, net)
    for net in master_pins:
        _drain_pin(b.cv, mrow, net)
    b.cv.cell.devices = dev
    b.cv.cell.plan = plan
    b.cv.cell.em = b.em
    return b.cv


def _ms_stages_fb(b: _Builder, dev: Devices):
    """:func:`_ms_stages` with the master's inputs on the slave's outputs (D = QN,
    DN = Q), fed back on two Metal3 tracks below the bias track: at the slave's right,
    Metal2 verticals from its drain buses down to the tracks (QN, the lower bus, at the
    inner one so that neither crosses the other bus); at the master's left, Metal2
    verticals up to its gate buses."""
    mrow, srow, sright = _ms_stages(b, dev, 2, d="QN", dn="Q")
    # feedback: slave drain buses (right end) -> Metal3 -> master gate buses (left)
    cv = b.cv
    xr1 = snap(sright + RES_MARGIN + M1_BUS_W / 2)
    xr2 = snap(xr1 + JUMPER_PITCH)
    xl2 = mrow.jumper_x("left")                # master DN (= Q) gate bus: level 2
    xl1 = snap(xl2 - JUMPER_PITCH)             # master D (= QN) gate bus: level 0
    ext2 = t.Via2.width / 2 + t.enclosure(t.Via2, t.Metal3, top=True)[1]
    low = bool(srow.bus_m3)
    # Q on the track over the source bus (the outermost level), QN over its own bus:
    # a free track or more between them
    tracks = FEEDBACK_TRACKS_LOW if low else (
        round(srow.sd_bus_y[srow.sd_levels()[-1]] / 0.42), round(srow.sd_bus_y["QN"] / 0.42))
    # going down (low tracks) Q's vertical passes QN's level: it stands outside
    outer = "Q" if low else "QN"
    for net, track in (("Q", tracks[0]), ("QN", tracks[1])):
        xr = xr2 if net == outer else xr1
        xl = xl2 if net == "Q" else xl1
        y3 = snap(track * 0.42)
        # slave side: drain bus stretched right, Metal2 to the track
        srow.extend_sd_bus(cv, net, xr)
        ys = srow.sd_bus_y[net]
        bw = srow.bus_width(net)
        cv.rect(net, t.Metal2, xr - M2_BUS_W / 2, min(y3 - ext2, ys - bw / 2),
                xr + M2_BUS_W / 2, max(y3 + ext2, ys + bw / 2))
        cv.via(net, t.Via2, xr, y3, bottom_enclosure="tall", top_enclosure="wide")
        cv.rect(net, t.Metal3, xl - ext2, y3 - t.Metal3.min_width / 2, xr + ext2,
                y3 + t.Metal3.min_width / 2)
        # master side: Metal2 down from the track to the gate bus, Via1 onto it
        b.via_stack(net, xl, mrow.gate_bus_y[net], y3, to_m3=True)
        mrow.extend_gate_bus(cv, net, xl)
    return mrow, srow, xr2


register(PCellDef("cml_dff", "SCFL master-slave D flip-flop (7.56 um template)",
                  _CML_PARAMS, cml_dff, schematic=_schem.cml_dff))
register(PCellDef("cml_div2", "SCFL static divide-by-2 (7.56 um template)",
                  _CML_PARAMS, cml_div2, schematic=_schem.cml_div2))
