"""The catalogue's stages as plans: one :class:`~fascil.sizing.plan.StagePlan` per
current-mode stage the library draws.

Sizing flows one way: this module turns a request (tail current, load type, stage
kind) into a plan; the drawing code (``fascil.cells``) and the benches (``fascil.sim``)
read the plan and never size anything themselves.  The catalogue's sizing choices live
here: the swing and clock swing per load type (:data:`SWING`), the DC gain of the
buffers (:data:`GAIN`) and of the latch family (:data:`LATCH_GAIN`).

A stage's plan (:func:`stage_plan`) is the method's sizing (:func:`sizing`,
``fascil.sizing.method.size_cml``) reconciled with the layout's one-row rule (all
fingers of a row share one finger width):

* the switching (and latching) pair re-fingered to the row's finger cap
  (:func:`drawn_pair`), keeping the sized total W or more;
* the latches' clocked tails (``clocked``): the finger count sized by simulation at
  that finger width (the clocked-tail fit, :func:`fascil.sizing.tailtable.tail_fingers`,
  docs/sizing.md): narrow fingers carry less current per um at the mirror's V_bias;
* the buffer's constant tail: the sizing's width in whole fingers of that width;
* the load: the sizing's, its width the narrowest that carries I_tail.

The two layout limits the sizing needs -- the row's finger cap and the load width --
are inputs (``max_wf``, ``load_w``): the cells pass the values they checked against the
template.  :func:`plan` fills them from the template facts
(:mod:`fascil.template.stage`) for readers that draw nothing (the benches, the fit).

:func:`sized_plan` / :func:`sized` give the sizing's own design point as a plan: the
table's devices, before the row's rule (point ``"sized"``): the benches' schematic CML
drivers and the sized latch the clocked-tail fit compares against.

Levels: at tt only (the corners' levels are simulated: reports/op_point.md).
"""
from __future__ import annotations

from functools import lru_cache

from ..template.stage import FINGER_CAP, load_width
from .errors import SizingError
from .method import CmlSizes, MosSize, fingers, size_cml
from .plan import Bias, Branch, Levels, StagePlan, Wiring
from .tailtable import CSV_PATH, tail_fingers

#: the switching pair of every cell at 1.2 V: V_sw = I_tail R and DC gain
V_SW = 0.30
GAIN = 1.5
#: DC gain requested for the latch-family stages (dlatch, dff, div2: sampling and
#: latching pairs) per load type.  rppd: GAIN.  rsil: lower, for speed: at V_sw =
#: 0.25 V gain 1.5 needs gm/ID >= 12 /V plus the gds term (the method lands at
#: 7.3 uA/um, 69 um pairs against rppd's 35 um), and the rsil load is 1.44x its tt
#: value at ss, where the extracted latches then settled too slowly (reports/settling.md,
#: docs/sizing.md "rsil latch gain").
#: The buffers keep GAIN (a chain of buffers must restore levels at every corner).
LATCH_GAIN = {"rppd": GAIN, "rsil": 1.3}
#: single-ended swing and clock swing (None: = V_sw) per load type.  rsil's
#: +3100 ppm/K and its res_wcs sheet leave at most 0.287 V of swing at ss
#: (docs/sizing.md); its cells swing 0.25 V with a 0.30 V clock, the rsil variant of
#: reports/op_point.md (`make op`).
SWING = {"rppd": (V_SW, None), "rsil": (0.25, 0.30)}
RES_KINDS = tuple(SWING)
#: tail currents (uA) the catalogue sizes stages for, per load type: the ends of the
#: clocked-tail fit's grid (fascil.sizing.tailfit.GRID_UA, data/latch_tail_fit.csv), one
#: range for every stage (a buffer and a latch of one current share bias and load).
#: The PCells' ranges (fascil.cells.cml.tail_range, the layout's limits) lie inside.
TAIL_UA = {"rppd": (200, 2000), "rsil": (200, 1030)}
#: stage families: a buffer row (constant tail) and a latch row (clocked tails)
FAMILIES = tuple(FINGER_CAP)

POINT = "catalogue"
SIZED_POINT = "sized"
WIRING = Wiring(c_out=0.0, c_clock=0.0,
                source="catalogue cells: drawn, their wiring measured by extraction")
NOTES = ("levels at tt only: the corners' levels are simulated (reports/op_point.md)",)


def check_request(i_tail: float, res: str) -> None:
    """``res`` one of :data:`RES_KINDS`, ``i_tail`` (A) inside :data:`TAIL_UA`;
    SizingError names the limit."""
    if res not in SWING:
        raise SizingError(f"res={res!r}: must be one of {' | '.join(RES_KINDS)}")
    lo, hi = TAIL_UA[res]
    ua = i_tail * 1e6
    why = (f"the catalogue's {res} tail range (TAIL_UA: the ends of the clocked-tail fit, "
           f"{CSV_PATH.name})")
    if not ua >= lo - 1e-6:
        raise SizingError(f"i_tail={ua:g} uA: below {lo} uA, the lower end of {why}")
    if ua > hi + 1e-6:
        raise SizingError(f"i_tail={ua:g} uA: above {hi} uA, the upper end of {why}")


def stage_gain(res: str, clocked: bool) -> float:
    """The DC gain a stage is sized for: :data:`LATCH_GAIN` for the latch family
    (clocked tails), :data:`GAIN` for the buffers."""
    return LATCH_GAIN[res] if clocked else GAIN


def sizing(i_tail: float, res: str, *, load_w: float, clocked: bool = False,
           v_sw: float | None = None, gain: float | None = None) -> CmlSizes:
    """The method's sizing of a catalogue stage: the load type's swing and clock swing
    (:data:`SWING`; ``v_sw`` overrides the swing), the stage's gain
    (:func:`stage_gain`; ``gain`` overrides it), the load ``load_w`` wide."""
    check_request(i_tail, res)
    gain = stage_gain(res, clocked) if gain is None else gain
    sw_def, v_clk = SWING[res]
    v_sw = sw_def if v_sw is None else v_sw
    return size_cml(i_tail, v_sw, gain, res, res_w=load_w, v_clk=v_clk)


def drawn_pair(m: MosSize, max_wf: float) -> MosSize:
    """The pair ``m`` re-fingered to at most ``max_wf`` per finger (0.01 um steps),
    keeping its total W or more."""
    return m if m.wf <= max_wf + 1e-9 else fingers(m.w, m.l, max_wf)


def _bias(sz: CmlSizes) -> Bias:
    return Bias(sz.i_ref, sz.m_ref, sz.mirror_ratio, sz.r_ref, sz.vbias)


def _levels(sz: CmlSizes, clocked: bool) -> dict[str, Levels]:
    clk = (sz.v_clk_high, sz.v_clk_low) if clocked else (None, None)
    return {"tt": Levels("tt", sz.vdd, sz.v_data_high, sz.v_data_low, *clk)}


def _plan(sz: CmlSizes, point: str, clocked: bool, switch: MosSize, tail: MosSize,
          notes: tuple[str, ...]) -> StagePlan:
    return StagePlan(
        point=point, topology="clocked_tail" if clocked else "buffer", i_tail=sz.i_tail,
        v_sw=sz.v_sw, res_type=sz.res_type, load=sz.load, m_switch=switch,
        m_latch=switch if clocked else None, m_clk=tail if clocked else None,
        m_tail=None if clocked else tail, bias=_bias(sz), levels=_levels(sz, clocked),
        branch=Branch.for_current(sz.i_tail), wiring=WIRING, notes=NOTES + notes)


def stage_plan(i_tail: float, res: str, *, clocked: bool, max_wf: float, load_w: float,
               v_sw: float | None = None, gain: float | None = None) -> StagePlan:
    """The plan of one catalogue stage as the cells draw it (module docstring): a
    buffer (constant tail ``m_tail``) or, ``clocked``, a clocked-tail latch (sampling
    pair ``m_switch``, latching pair ``m_latch``, each on a clocked tail ``m_clk``).
    ``max_wf``: the row's finger cap; ``load_w``: the load width (um)."""
    sz = sizing(i_tail, res, load_w=load_w, clocked=clocked, v_sw=v_sw, gain=gain)
    sw = drawn_pair(sz.m_switch, max_wf)
    wf = sw.wf
    if clocked:
        n_tail = tail_fingers(i_tail, res, sz.m_tail.w, wf)
        how = f"clocked tails: {n_tail} fingers of {wf:g} um from the tail fit ({CSV_PATH.name})"
    else:
        n_tail = max(1, round(sz.m_tail.w / wf))
        how = f"tail: the sizing's {sz.m_tail.w:g} um in whole fingers of {wf:g} um"
    tail = MosSize(round(n_tail * wf, 6), sz.m_tail.l, n_tail)
    return _plan(sz, POINT, clocked, sw, tail, (how,))


def sized_plan(i_tail: float, res: str, *, clocked: bool, load_w: float,
               v_sw: float | None = None, gain: float | None = None) -> StagePlan:
    """The sizing's own design point of a catalogue stage as a plan (point
    ``"sized"``): the table's devices (fingers of up to 2.5 um), before the row's
    one-width rule."""
    sz = sizing(i_tail, res, load_w=load_w, clocked=clocked, v_sw=v_sw, gain=gain)
    return _plan(sz, SIZED_POINT, clocked, sz.m_switch, sz.m_tail,
                 ("the table's devices (schematic), not drawn",))


def _family(family: str) -> bool:
    if family not in FAMILIES:
        raise SizingError(f"family={family!r}: one of {', '.join(FAMILIES)}")
    return family == "latch"


@lru_cache(maxsize=None)
def plan(i_tail: float, res: str = "rppd", family: str = "buf", *,
         v_sw: float | None = None, gain: float | None = None) -> StagePlan:
    """:func:`stage_plan` of a stage of ``family`` (``"buf"``: a buffer row,
    ``"latch"``: a clocked-tail latch row) with the template's finger cap
    (:data:`fascil.template.stage.FINGER_CAP`) and load width
    (:func:`fascil.template.stage.load_width`): the plan the catalogue cell of that
    current is drawn from."""
    clocked = _family(family)
    check_request(i_tail, res)
    return stage_plan(i_tail, res, clocked=clocked, max_wf=FINGER_CAP[family],
                      load_w=load_width(i_tail, res), v_sw=v_sw, gain=gain)


@lru_cache(maxsize=None)
def sized(i_tail: float, res: str = "rppd", family: str = "buf", *,
          v_sw: float | None = None, gain: float | None = None) -> StagePlan:
    """:func:`sized_plan` of a stage of ``family`` with the template's load width: the
    schematic design the benches drive and load their cells with."""
    clocked = _family(family)
    check_request(i_tail, res)
    return sized_plan(i_tail, res, clocked=clocked, load_w=load_width(i_tail, res),
                      v_sw=v_sw, gain=gain)
