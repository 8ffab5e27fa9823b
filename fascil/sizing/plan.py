"""The sizing plan: every number a current-mode stage needs, in one frozen object.

Sizing flows one way: :mod:`fascil.sizing` computes a :class:`StagePlan`; the drawing
code (``fascil.cells``), the schematic writers and the benches read it and never call
back into the sizing.  A plan holds

* the devices (``MosSize``: total W, L, fingers) and the load (``ResSize``: W, L per
  segment, segments, R at tt),
* the bias (:class:`Bias`: the mirror reference the tails copy, V_bias at tt),
* the levels its inputs expect and its outputs deliver (:class:`Levels`, per corner
  where they move with it),
* how the clocked tails get their clock (:class:`ClockDrive`),
* the widths and cuts its branch current needs on each layer (:class:`Branch`),
* the wiring budget its drawing must keep (:class:`Wiring`), the capacitance the
  benches add on top of the kit's schematic view.

All lengths and widths in um, currents in A, voltages in V, capacitances in fF,
resistances in ohm.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field

from .. import tech as t
from .method import MosSize
from .resistor import ResSize

#: stage topologies: a buffer (pair on a constant tail), the clocked-tail latch (sampling
#: and latching pairs each on a clocked current source, two devices high), the stacked
#: latch (both pairs on a clock pair on a constant tail, three high)
TOPOLOGIES = ("buffer", "clocked_tail", "stacked")


@dataclass(frozen=True)
class Bias:
    """The tails' bias: a diode-connected reference ``m_ref`` fed with ``i_ref`` (an
    input of the library, the same at every corner) whose gate is V_bias; a tail of
    ``mirror_ratio`` x ``m_ref`` copies ``mirror_ratio`` x ``i_ref``.  ``r_ref`` (may be
    None) sits between the reference's gate and drain so that its drain matches the
    tail's VDS."""
    i_ref: float
    m_ref: MosSize
    mirror_ratio: float
    r_ref: ResSize | None
    vbias_tt: float


@dataclass(frozen=True)
class Levels:
    """What a stage's inputs expect and its outputs deliver at one corner: data (inputs
    and outputs) high/low; the clock at the clocked tails' gates high/low (None for a
    stage without a clock)."""
    corner: str
    vdd: float
    data_high: float
    data_low: float
    clock_high: float | None = None
    clock_low: float | None = None

    @property
    def clock_cm(self) -> float | None:
        if self.clock_high is None:
            return None
        return (self.clock_high + self.clock_low) / 2


@dataclass(frozen=True)
class ClockDrive:
    """How the library delivers the clock to a stage's clock inputs.

    ``kind``:
      * ``"ideal"``: an ideal source at ``levels`` (a characterisation, no library cell),
      * ``"ac"``: a CML clock buffer (``buffer``) at data levels, coupled through
        ``c_couple`` (kit ``cap_cmim``) to the clock inputs, which are held through
        ``r_bias`` at the common mode V_cm set by a replica: two devices ``m_cm``
        (a 1/N copy of a latch's two clocked tails), gates on the two clock inputs,
        drains joined at the source of ``m_casc`` (a 1/N copy of a conducting pair
        device, gate at VDD, so the replica's drain sits where the tails' drains sit),
        whose drain is V_cm, fed with ``i_cm`` = I_tail / N and decoupled by ``c_cm``.
        The replica's *average* current equals ``i_cm`` at any clock amplitude,
        frequency and corner, so the clocked tails' average current is N x ``i_cm`` =
        I_tail;
      * ``"ac_stacked"``: the same coupling; V_cm from a diode-connected copy ``m_cm`` of
        the clock devices fed with ``i_cm`` over ``r_replica`` to ground, which puts the
        clock pair's common source near I_cm x ``r_replica``;
      * ``"follower"``: a CML clock buffer followed by source followers ``m_follow``
        sunk by ``m_sink`` (gate at V_bias): the SCFL level shift down by one VGS.
    """
    kind: str
    buffer: "StagePlan | None" = None
    c_couple: float | None = None
    r_bias: ResSize | None = None
    m_cm: MosSize | None = None
    i_cm: float | None = None
    r_replica: ResSize | None = None
    m_casc: MosSize | None = None
    c_cm: float | None = None
    m_follow: MosSize | None = None
    m_sink: MosSize | None = None


@dataclass(frozen=True)
class Branch:
    """What the branch current (I_tail, DC) needs on each layer: the narrowest width of
    each metal and the number of cuts of each contact/via (fascil.tech EM figures)."""
    i_ma: float
    metal_w: dict[str, float]
    cuts: dict[str, int]

    @classmethod
    def for_current(cls, i_tail: float) -> "Branch":
        i_ma = i_tail * 1e3
        metals = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
        vias = ("Cont", "Via1", "Via2", "Via3", "Via4")
        return cls(i_ma, {m: t.metal_width_for(m, i_ma) for m in metals},
                   {v: t.cuts_for(v, i_ma) for v in vias})


@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance (fF, to ground) the drawing may add per node and the benches
    add on top of the kit's schematic view: each stage output, each clock input."""
    c_out: float
    c_clock: float
    source: str = ""


@dataclass(frozen=True)
class StagePlan:
    """One current-mode stage at one design point.

    ``m_switch`` is each device of the input (sampling) pair, ``m_latch`` each of the
    cross-coupled pair (latches), ``m_clk`` each clocked tail (clocked_tail) or each
    clock-pair device (stacked), ``m_tail`` the constant tail (buffer, stacked)."""
    point: str
    topology: str
    i_tail: float
    v_sw: float
    res_type: str
    load: ResSize
    m_switch: MosSize
    m_latch: MosSize | None
    m_clk: MosSize | None
    m_tail: MosSize | None
    bias: Bias
    levels: dict[str, Levels]
    branch: Branch
    wiring: Wiring
    clock: ClockDrive | None = None
    notes: tuple[str, ...] = field(default=())

    def __post_init__(self):
        if self.topology not in TOPOLOGIES:
            raise ValueError(f"topology {self.topology!r}: one of {', '.join(TOPOLOGIES)}")
        latch = self.topology != "buffer"
        if latch and (self.m_latch is None or self.m_clk is None):
            raise ValueError(f"{self.topology}: a latch plan needs m_latch and m_clk")
        if self.topology in ("buffer", "stacked") and self.m_tail is None:
            raise ValueError(f"{self.topology}: needs a constant tail m_tail")

    @property
    def r_load(self) -> float:
        return self.load.r

    def as_dict(self) -> dict:
        return asdict(self)
