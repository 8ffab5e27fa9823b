"""Design points of the current-mode stage at 1.2 V and the plans they give.

A design point fixes the choices of the method ("Predictive Models for Power Dissipation
in Optical Transceivers", 2.9.2 MCML Design Rules): the swing V_sw = 2 I0 R = I_tail R,
the switching pairs' current density J = I0 / W (which, through gm/W(J) from the device
table, gives the gain), the topology of the latch, the clocked tails' or clock pair's
density, and how the clock reaches the clocked devices.  :func:`plans` turns a point and
a tail current into the :class:`fascil.sizing.plan.StagePlan` of its latch, its buffer
and its clock driver; nothing downstream computes a size.

The points compared in docs/sizing.md ("Speed sizing") are :data:`POINTS`;
:data:`CHOSEN` is the one the cells are to be redrawn to.  The study that measures
them is :mod:`fascil.sim.speed` (``make speed-study``).
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from ..sim.ngspice import CORNERS
from . import nmos_table
from .errors import SizingError
from .method import SWITCH_L, MosSize, fingers, vsb_solve
from .plan import Bias, Branch, ClockDrive, Levels, StagePlan, Wiring
from .resistor import geometry
from .rules import VDD_NOM


@dataclass(frozen=True)
class WiringBudget:
    """Wiring capacitance (fF to ground) a drawn stage may add to each node; the study
    adds it on top of the kit's schematic view.  Derivation in docs/sizing.md."""
    latch_out: float = 10.0
    buffer_out: float = 6.0
    clock_in: float = 20.0


@dataclass(frozen=True)
class DesignPoint:
    """The choices that make a design point (densities in uA/um, swings in V).

    ``j_pair``: sampling-pair density I0/W at balance; ``latch_ratio``: latching pair W
    over sampling pair W; ``j_clk``: density of one clocked tail (clocked_tail) or clock
    device (stacked) carrying I_tail; ``j_tail``: density of a constant tail (buffer,
    stacked latch) carrying I_tail; ``clock``: how the clock reaches the clocked devices
    ("ac" or "follower", :class:`fascil.sizing.plan.ClockDrive`); ``clock_i_ratio`` and
    ``clock_v_sw``: the clock buffer's tail (x I_tail) and swing, ``clock_j_pair`` its pair
    density; ``buf_j_pair``: the data buffer's pair density (None: the latch's).  Every
    constant tail (buffers, clock buffer, stacked latch) mirrors one V_bias, so all are
    at ``j_tail``;
    ``replica_n``: the replica's scale (ac); ``c_couple``: coupling capacitor (fF, ac);
    ``r_bias``: the clock inputs' bias resistors (ohm, ac); both at 1 mA, scaled up
    with larger tail currents by :func:`plans`."""
    name: str
    topology: str
    v_sw: float
    j_pair: float
    latch_ratio: float
    j_clk: float
    j_tail: float
    clock: str
    clock_v_sw: float
    clock_i_ratio: float = 2.0
    clock_j_pair: float | None = None
    buf_j_pair: float | None = None
    replica_n: int = 4
    c_couple: float = 400.0
    r_bias: float = 10000.0
    res_type: str = "rppd"
    why: str = ""


#: the clock driver every clocked-tail point gets: a 2 mA CML clock buffer swinging
#: 0.42 V (pairs at 20 uA/um), 800 fF coupling capacitors, a 1/4 replica
_DRIVER = dict(clock_v_sw=0.42, clock_j_pair=20.0, c_couple=800.0)

#: the points of the study (docs/sizing.md "Speed sizing"), at 1 mA per stage
POINTS: tuple[DesignPoint, ...] = (
    DesignPoint("today", "clocked_tail", 0.30, 14.15, 1.0, 22.07, 22.07, "ac", **_DRIVER,
                why="the catalogue cells' sizing: gain 1.5 at V_sw 0.30 V, 35 um/mA pairs"),
    DesignPoint("stacked_sf", "stacked", 0.40, 50.0, 1.0, 30.0, 30.0, "follower", 0.40,
                why="three high (data pair on a clock pair on a mirrored tail), dense pairs, "
                    "the clock level-shifted by source followers as in SCFL"),
    DesignPoint("stacked", "stacked", 0.36, 25.0, 1.0, 40.0, 30.0, "ac_stacked", **_DRIVER,
                why="three high with the pairs of 'fit', the clock coupled onto a common "
                    "mode that leaves the mirrored tail its VDSAT + 50 mV"),
    DesignPoint("dense", "clocked_tail", 0.45, 55.0, 1.0, 80.0, 30.0, "ac", **_DRIVER,
                why="two high, pairs at 9 um/mA and I R = 0.45 V: the smallest devices"),
    DesignPoint("mid", "clocked_tail", 0.40, 40.0, 1.0, 80.0, 30.0, "ac", **_DRIVER,
                why="two high, pairs at 12.5 um/mA, I R = 0.40 V"),
    DesignPoint("fit", "clocked_tail", 0.36, 22.0, 1.0, 30.0, 30.0, "ac", **_DRIVER,
                why="two high, the densest pairs and clocked tails that keep every "
                    "must-saturate device 50 mV from VDSAT at ss (1.08 V, 125 C)"),
)
CHOSEN = "fit"


def point(name: str) -> DesignPoint:
    for p in POINTS:
        if p.name == name:
            return p
    raise SizingError(f"no design point {name!r}; points: {', '.join(p.name for p in POINTS)}")


def _mos(w: float, l: float = SWITCH_L) -> MosSize:
    return fingers(w, l)


def _buffer(dp: DesignPoint, i_tail: float, v_sw: float, tab, wiring: Wiring,
            name: str, j_pair: float) -> StagePlan:
    i0 = i_tail / 2
    load = geometry(dp.res_type, v_sw / i_tail)
    m_sw = _mos(i0 / (j_pair * 1e-6))
    m_tail = _mos(i_tail / (dp.j_tail * 1e-6))
    return StagePlan(name, "buffer", i_tail, v_sw, dp.res_type, load, m_sw, None, None,
                     m_tail, bias(dp, i_tail, tab), levels(dp, v_sw), Branch.for_current(i_tail),
                     wiring)


def bias(dp: DesignPoint, i_tail: float, tab=None, ratio: int = 4) -> Bias:
    """The constant tails' mirror: a 1/``ratio`` reference at the tail density, its
    drain held by ``r_ref`` at the tail's drain voltage at tt (the pair's common source
    with the gate at VDD), as in :func:`fascil.sizing.size_cml`."""
    tab = tab or nmos_table.load()
    m_tail = _mos(i_tail / (dp.j_tail * 1e-6))
    m_ref = _mos(m_tail.w / ratio)
    i_ref = i_tail * m_ref.w / m_tail.w
    vbias = tab.at("tt", SWITCH_L, dp.j_tail)["vgs"]
    v_a, _ = vsb_solve(tab, "tt", SWITCH_L, 2 * dp.j_pair, VDD_NOM)
    r = (vbias - v_a) / i_ref
    r_ref = geometry(dp.res_type, r) if r > 10 else None
    return Bias(i_ref, m_ref, ratio, r_ref, vbias)


def levels(dp: DesignPoint, v_sw: float, clock: tuple[float, float] | None = None
           ) -> dict[str, Levels]:
    """Nominal (tt) levels; the corners' own are measured by the study."""
    hi, lo = clock if clock else (None, None)
    return {"tt": Levels("tt", VDD_NOM, VDD_NOM, VDD_NOM - v_sw, hi, lo)}


@dataclass(frozen=True)
class PointPlans:
    point: DesignPoint
    latch: StagePlan
    buffer: StagePlan
    clock: ClockDrive


def clock_drive(latch: StagePlan, dp: DesignPoint | str = CHOSEN) -> ClockDrive:
    """The clock driver design point ``dp`` gives a latch drawn to plan ``latch``: the
    rule of :func:`plans` (a clock buffer of ``clock_i_ratio`` x I_tail swinging
    ``clock_v_sw``, its devices at the point's densities; the coupling network and the
    1/N replica of ``latch.m_clk`` cascoded by a 1/N copy of ``latch.m_switch``; loads
    and resistors of ``latch.res_type``), from the latch's ``i_tail``, ``m_clk``,
    ``m_switch`` and ``res_type``.  For the point's own latch it is ``plans(dp,
    i_tail).clock``; for a catalogue latch (:func:`fascil.sizing.catalogue.plan` with
    family "latch") it is the driver the library puts in front of that cell."""
    dp = point(dp) if isinstance(dp, str) else dp
    if latch.topology == "buffer" or latch.m_clk is None:
        raise SizingError(f"{latch.point}: a {latch.topology} plan has no clocked devices")
    if latch.res_type not in ("rppd", "rsil"):
        raise SizingError(f"res_type {latch.res_type!r}: rppd or rsil")
    if latch.res_type != dp.res_type:
        dp = replace(dp, res_type=latch.res_type)
    tab = nmos_table.load()
    i_ck = dp.clock_i_ratio * latch.i_tail
    ck_buf = _buffer(dp, i_ck, dp.clock_v_sw, tab, Wiring(0.0, 0.0, "coupling network"),
                     f"{dp.name}_clock", dp.clock_j_pair or dp.j_pair)
    # above 1 mA the coupling network scales with the clocked devices' gate capacitance
    # (ratio and time constant kept): C with I_tail, the bias resistors with 1 / I_tail;
    # below, the 1 mA network (the clock inputs' wiring does not shrink with the stage)
    k = max(1.0, latch.i_tail / 1e-3)
    c_couple, r_bias = dp.c_couple * k, dp.r_bias / k
    n = dp.replica_n
    if dp.clock == "ac":
        return ClockDrive("ac", ck_buf, c_couple=c_couple,
                          r_bias=geometry(dp.res_type, r_bias),
                          m_cm=_mos(latch.m_clk.w / n), i_cm=latch.i_tail / n,
                          m_casc=_mos(latch.m_switch.w / n), c_cm=500.0)
    if dp.clock == "ac_stacked":
        # the clock pair's common source at the tail's VDSAT + 50 mV (tt)
        i_cm = latch.i_tail / n
        b = tab.at("tt", SWITCH_L, dp.j_tail)["vdsat"] + 0.05
        m_cm = _mos(2 * latch.m_clk.w / n)          # at the crossing density of the clock pair
        return ClockDrive("ac_stacked", ck_buf, c_couple=c_couple,
                          r_bias=geometry(dp.res_type, r_bias), m_cm=m_cm, i_cm=i_cm,
                          r_replica=geometry(dp.res_type, b / i_cm), c_cm=500.0)
    if dp.clock == "follower":
        j_sf = dp.j_tail
        i_sf = latch.i_tail / 2
        return ClockDrive("follower", ck_buf, m_follow=_mos(i_sf / (j_sf * 1e-6)),
                          m_sink=_mos(i_sf / (dp.j_tail * 1e-6)))
    raise SizingError(f"clock {dp.clock!r}: ac, ac_stacked or follower")


def plans(dp: DesignPoint | str, i_tail: float = 1e-3,
          wiring: WiringBudget = WiringBudget()) -> PointPlans:
    """The latch, buffer and clock-driver plans of design point ``dp`` at ``i_tail``."""
    dp = point(dp) if isinstance(dp, str) else dp
    if dp.res_type not in ("rppd", "rsil"):
        raise SizingError(f"res_type {dp.res_type!r}: rppd or rsil")
    if not 0 < dp.v_sw < CORNERS["ss"].vdd:
        raise SizingError(f"V_sw={dp.v_sw} V: must lie between 0 and VDD_ss")
    tab = nmos_table.load()
    for j, what in ((dp.j_pair, "j_pair"), (2 * dp.j_pair, "2 j_pair (conducting)"),
                    (dp.j_clk, "j_clk"), (dp.j_tail, "j_tail")):
        lo, hi = tab.j_range("tt", SWITCH_L)
        if not lo <= j <= hi:
            raise SizingError(f"{what} = {j:g} uA/um is outside the characterised range "
                              f"{lo:g}..{hi:.3g} uA/um")
    w_latch = Wiring(wiring.latch_out, wiring.clock_in, "docs/sizing.md, wiring budget")
    w_buf = Wiring(wiring.buffer_out, 0.0, "docs/sizing.md, wiring budget")
    buf = _buffer(dp, i_tail, dp.v_sw, tab, w_buf, dp.name, dp.buf_j_pair or dp.j_pair)
    i0 = i_tail / 2
    m_sw = _mos(i0 / (dp.j_pair * 1e-6))
    m_l = _mos(m_sw.w * dp.latch_ratio)
    m_clk = _mos(i_tail / (dp.j_clk * 1e-6))
    m_tail = _mos(i_tail / (dp.j_tail * 1e-6)) if dp.topology == "stacked" else None
    latch = StagePlan(dp.name, dp.topology, i_tail, dp.v_sw, dp.res_type,
                      geometry(dp.res_type, dp.v_sw / i_tail), m_sw, m_l, m_clk, m_tail,
                      bias(dp, i_tail, tab), levels(dp, dp.v_sw),
                      Branch.for_current(i_tail), w_latch)
    drive = clock_drive(latch, dp)
    # the clock levels the driver gives this latch at tt (its clock inputs' wiring
    # budget included)
    if dp.clock == "ac":
        n = dp.replica_n
        vgs_on = tab.at("tt", SWITCH_L, dp.j_clk)["vgs"]
        c_gate = tab.at("tt", SWITCH_L, dp.j_clk)["cgg_w"] * m_clk.w * (2 + 1 / n)
        a_pin = dp.clock_v_sw * drive.c_couple / (drive.c_couple + c_gate + wiring.clock_in)
        clock = (vgs_on, vgs_on - a_pin)
    elif dp.clock == "ac_stacked":
        b = tab.at("tt", SWITCH_L, dp.j_tail)["vdsat"] + 0.05
        vcm = b + tab.at("tt", SWITCH_L, dp.j_clk / 2, vsb=b)["vgs"]
        clock = (vcm + dp.clock_v_sw / 2, vcm - dp.clock_v_sw / 2)
    else:
        vgs_sf = vsb_solve(tab, "tt", SWITCH_L, dp.j_tail, VDD_NOM)[0]
        clock = (vgs_sf, vgs_sf - dp.clock_v_sw)
    latch = replace(latch, levels=levels(dp, dp.v_sw, clock), clock=drive)
    return PointPlans(dp, latch, buf, drive)


def table_figures(dp: DesignPoint, corner: str = "tt") -> dict:
    """What the method's table says of a point (no simulation): gm/ID and fT of the pair
    at balance, the gain estimate gm R, the conducting pair's common source and the
    saturation margins it leaves the pair and the clocked tail / clock stack at that
    corner (nominal R and I)."""
    tab = nmos_table.load()
    c = CORNERS[corner]
    vcm = c.vdd - dp.v_sw / 2
    _, q = vsb_solve(tab, corner, SWITCH_L, dp.j_pair, vcm)
    a_on, q_on = vsb_solve(tab, corner, SWITCH_L, 2 * dp.j_pair, c.vdd)
    r = dp.v_sw / 1e-3
    gm = q["gm_w"] * (0.5e-3 / (dp.j_pair * 1e-6)) * 1e-6
    vdsat_clk = tab.at(corner, SWITCH_L, dp.j_clk)["vdsat"]
    return dict(gm_id=q["gm_id"], ft=q["ft"], gain=gm * r, v_a=a_on,
                margin_pair=(c.vdd - dp.v_sw) - a_on - q_on["vdsat"],
                margin_clk=a_on - vdsat_clk, w_pair_per_ma=0.5e3 / dp.j_pair)


def describe(dp: DesignPoint) -> str:
    f = table_figures(dp)
    return (f"{dp.name}: {dp.topology}, V_sw {dp.v_sw} V, J {dp.j_pair:g} uA/um "
            f"({f['w_pair_per_ma']:.1f} um/mA), gm/ID {f['gm_id']:.1f}/V, gain {f['gain']:.2f}")


__all__ = ["CHOSEN", "POINTS", "DesignPoint", "PointPlans", "WiringBudget", "bias",
           "clock_drive", "describe", "plans", "point", "table_figures"]
