"""The sizing method (docs/sizing.md) as code.

Request: tail current I_tail (= 2 I0, I0 per branch), single-ended logic swing
V_sw (= output high - output low = I_tail R = 2 I0 R; the differential
output swings between +V_sw and -V_sw) and the small-signal DC gain |A_v| at
the balance point, plus the load resistor type.

Steps (after Crain & Perrott as summarised in "Predictive Models for Power Dissipation in Optical Transceivers",
2.9.2 MCML Design Rules):

1. R = V_sw / I_tail.
2. Switching-pair current density J = I0/W: the largest J of the tt table
   (L = 0.13 um, VSB interpolated at the pair's common source) with
   gm/W (J) >= |A_v| (2 J / V_sw + gds/W (J)), i.e. the largest J (highest
   fT, smallest device) that still meets the gain.  W = I0 / J.
3. Headroom at the slow corner (ss, 1.08 V, 125 C): the gate of the
   conducting switching device sits at VDD (its driver's output high), so
   the common source is at A = VDD - VGS(2J) and the device needs
   VGS(2J) - V_sw,ss >= VDSAT + margin (limit on the swing);
   the current source below A needs A >= VDSAT_tail + margin.  The tail
   density J_tail is the largest that meets this and lets the clock swing
   V_clk cut the off (clocked) tail to 1 % of I_tail at tt and ss
   (VGS(J_tail) - VGS(J_tail/100) <= V_clk); W_tail = I_tail / J_tail.
4. Topology: the three-level SCFL latch (data pair on a clock pair on a
   constant tail) leaves no usable margin at 1.08 V unless the switching
   density drops to ~5 uA/um (docs/sizing.md, headroom study);
   the latch uses a clocked tail instead: the sampling pair and the latching
   pair each have their own current-source transistor whose gate is the
   clock.  Clock high = V_bias (the mirror's gate voltage) so the conducting
   tail copies the reference current; clock low = V_bias - V_clk.
5. Bias: a 1:N mirror reference (W_tail / N, I_tail / N) with a series
   resistor between gate and drain that puts the reference drain at the tail
   drain voltage expected at tt, so short-channel DIBL does not skew the
   copy.
"""

from __future__ import annotations

import math
from dataclasses import asdict, dataclass

from ..sim.ngspice import CORNERS
from . import nmos_table
from .errors import SizingError
from .resistor import ResSize, geometry, resistance
from .rules import GRID, MAX_FINGER_W, MOS_MIN_L, MOS_MIN_W, VDD_NOM

SWITCH_L = 0.13
OFF_FRACTION = 0.01   # clock low must cut the off tail to 1 % of I_tail


@dataclass(frozen=True)
class MosSize:
    """One sg13_lv_nmos device: total width ``w`` = ``ng`` x ``wf`` [um]."""
    w: float
    l: float
    ng: int

    @property
    def wf(self) -> float:
        return round(self.w / self.ng, 6)


@dataclass(frozen=True)
class CmlSizes:
    """Device sizes for the CML buffer and the clocked-tail SCFL D-latch
    (all lengths/widths in um, currents in A, voltages in V, R in ohm)."""
    # request
    i_tail: float
    v_sw: float
    gain: float
    res_type: str
    # supply and levels (tt, nominal)
    vdd: float
    v_data_high: float
    v_data_low: float
    vcm_data: float
    vbias: float
    v_clk_high: float
    v_clk_low: float
    vcm_clk: float
    # devices
    load: ResSize          # each of the two load resistors
    m_switch: MosSize      # buffer input pair / latch sampling pair (each)
    m_latch: MosSize       # latch cross-coupled pair (each)
    m_clk: MosSize         # latch clocked tails (each), gate = clock
    m_tail: MosSize        # buffer tail, gate = V_bias
    m_ref: MosSize         # bias mirror reference (diode through r_ref)
    mirror_ratio: int
    i_ref: float
    r_ref: ResSize | None  # VDS-matching resistor of the reference (None: plain diode)
    # design figures from the table (tt unless noted)
    r_load: float          # target R
    j_switch: float        # I0/W at balance [uA/um]
    j_tail: float          # I_tail/W_tail [uA/um]
    gm_id_switch: float
    ft_switch_bal: float   # GHz at I0
    ft_switch_on: float    # GHz at I_tail
    gain_est: float
    v_a_tt: float          # common source of the switching pair, device on
    v_a_ss: float
    margin_switch_ss: float  # VDS - VDSAT of the conducting switch at ss (table)
    margin_tail_ss: float    # VDS - VDSAT of the tail at ss (table)
    v_sw_max_ss: float       # largest V_sw the ss headroom allows (at this J)

    def as_dict(self) -> dict:
        return asdict(self)


def fingers(w: float, l: float, max_fw: float = MAX_FINGER_W) -> MosSize:
    if l < MOS_MIN_L - 1e-9:
        raise SizingError(f"gate length {l} um is below the minimum L {MOS_MIN_L} um")
    ng = max(1, math.ceil(w / max_fw - 1e-9))
    wf = math.ceil(round(w / ng / GRID, 6)) * GRID
    if wf < MOS_MIN_W - 1e-9:
        raise SizingError(f"finger width {wf:.3f} um is below the minimum W "
                          f"{MOS_MIN_W} um")
    return MosSize(round(ng * wf, 6), l, ng)


def vsb_solve(tab, corner: str, l: float, j: float, vg: float) -> tuple[float, dict]:
    """Source voltage of a device with gate at *vg*, bulk at 0, carrying
    density *j*: fixed point of Vs = vg - VGS(j, VSB=Vs)."""
    vs = 0.3
    for _ in range(30):
        q = tab.at(corner, l, j, vsb=max(vs, 0.0))
        new = vg - q["vgs"]
        if abs(new - vs) < 1e-5:
            break
        vs = 0.5 * (vs + new)
    return vs, q


def switch_density(tab, v_sw: float, gain: float, vcm: float, l: float = SWITCH_L,
                   corner: str = "tt") -> tuple[float, float, dict]:
    """Largest density J [uA/um] meeting gm/W >= gain (2J/V_sw + gds/W)."""
    lo, hi = tab.j_range(corner, l)
    grid = [lo * (hi / lo) ** (i / 400) for i in range(401)]

    def slack(j):
        vs, q = vsb_solve(tab, corner, l, j, vcm)
        return q["gm_w"] - gain * (2 * j / v_sw + q["gds_w"]), vs, q

    s = [slack(j)[0] for j in grid]
    if s[0] < 0:
        q = slack(lo)[2]
        raise SizingError(
            f"gain {gain:g} at V_sw={v_sw:g} V needs gm/ID >= "
            f"{gain * (2 / v_sw + q['gds_w'] / lo):.3g}/V, more than the device "
            f"gives inside the characterised model range (gm/ID = "
            f"{q['gm_id']:.3g}/V at the lowest density {lo:.3g} uA/um): "
            f"current density beyond the characterised range")
    if s[-1] >= 0:
        raise SizingError(
            f"gain {gain:g} at V_sw={v_sw:g} V is met even at the highest "
            f"characterised current density {hi:.3g} uA/um: the solution lies "
            f"beyond the characterised model range (raise the gain or lower V_sw)")
    k = max(i for i in range(len(s) - 1) if s[i] >= 0 and s[i + 1] < 0)
    a, b = grid[k], grid[k + 1]
    for _ in range(40):                       # bisection on the crossing
        m = math.sqrt(a * b)
        if slack(m)[0] >= 0:
            a = m
        else:
            b = m
    _, vs, q = slack(a)
    return a, vs, q


def size_cml(i_tail: float, v_sw: float, gain: float, res_type: str = "rppd", *,
             vdd: float = VDD_NOM, l_tail: float = 0.13, margin: float = 0.05,
             mirror_ratio: int = 4, v_clk: float | None = None,
             res_w: float | None = None, table=None) -> CmlSizes:
    """Size the CML buffer / clocked-tail SCFL latch for a request."""
    tab = table or nmos_table.load()
    if not (i_tail > 0 and v_sw > 0 and gain > 0):
        raise SizingError("I_tail, V_sw and gain must be positive")
    if abs(vdd - VDD_NOM) > 1e-9:
        raise SizingError(f"only the nominal {VDD_NOM} V supply is characterised "
                          f"(corners tt 1.2 V, ss 1.08 V, ff 1.32 V)")
    ss = CORNERS["ss"]
    if v_sw >= ss.vdd:
        raise SizingError(f"V_sw={v_sw:g} V is above the supply: the swing must "
                          f"stay below VDD_ss={ss.vdd} V")
    i0 = i_tail / 2
    r_load = v_sw / i_tail
    load = geometry(res_type, r_load, w=res_w)

    # 2. switching pair
    vcm = vdd - v_sw / 2
    j, vs_bal, q_bal = switch_density(tab, v_sw, gain, vcm)
    m_switch = fingers(i0 / (j * 1e-6), SWITCH_L)
    j = i0 / (m_switch.w * 1e-6)             # density after finger rounding
    q_bal = tab.at("tt", SWITCH_L, j, vsb=vs_bal)
    gm, gds = q_bal["gm_w"] * m_switch.w * 1e-6, q_bal["gds_w"] * m_switch.w * 1e-6
    gain_est = gm / (1 / load.r + gds)

    # 3. conducting switch (full I_tail) at tt and ss, gate at VDD
    j_on = 2 * j
    v_a_tt, q_on_tt = vsb_solve(tab, "tt", SWITCH_L, j_on, vdd)
    v_a_ss, q_on_ss = vsb_solve(tab, "ss", SWITCH_L, j_on, ss.vdd)
    k_r_ss = resistance(res_type, load.w, load.l, load.segments, ss.res, ss.temp) / load.r
    v_sw_ss = v_sw * k_r_ss
    margin_switch_ss = (ss.vdd - v_sw_ss) - v_a_ss - q_on_ss["vdsat"]
    v_sw_max_ss = (q_on_ss["vgs"] - q_on_ss["vdsat"] - margin) / k_r_ss
    if margin_switch_ss < margin:
        raise SizingError(
            f"V_sw={v_sw:g} V is above what the supply allows: at ss "
            f"(VDD={ss.vdd} V, {ss.temp:g} C) the conducting switching device "
            f"has VDS-VDSAT={margin_switch_ss * 1e3:.0f} mV < {margin * 1e3:.0f} mV "
            f"margin; max V_sw is {v_sw_max_ss:.3f} V at this current density")

    # tail: largest density meeting the ss headroom and the clock-off swing
    lo, hi = tab.j_range("ss", l_tail)
    lo_tt, hi_tt = tab.j_range("tt", l_tail)
    hi = min(hi, hi_tt)
    if tab.at("ss", l_tail, lo)["vdsat"] > v_a_ss - margin:
        raise SizingError(
            f"supply headroom: at ss the switching pair's common source sits at "
            f"{v_a_ss:.3f} V, below the tail VDSAT {tab.at('ss', l_tail, lo)['vdsat']:.3f} V "
            f"+ {margin * 1e3:.0f} mV margin even at the lowest density "
            f"{lo:.3g} uA/um")
    v_clk = v_sw if v_clk is None else v_clk

    def fits(jt: float) -> bool:
        """ss headroom, and the clock swing turns the off tail down to
        OFF_FRACTION of its current at tt and ss."""
        if tab.at("ss", l_tail, jt)["vdsat"] > v_a_ss - margin:
            return False
        for cn in ("tt", "ss"):
            lo_c = tab.j_range(cn, l_tail)[0]
            j_off = jt * OFF_FRACTION
            if j_off < lo_c:
                return False
            if tab.at(cn, l_tail, jt)["vgs"] - tab.at(cn, l_tail, j_off)["vgs"] > v_clk:
                return False
        return True

    lo = max(lo, tab.j_range("tt", l_tail)[0]) / OFF_FRACTION
    if not fits(lo):
        raise SizingError(
            f"clock swing V_clk={v_clk:g} V cannot switch the clocked tail off "
            f"(to {OFF_FRACTION:.0%}) at any characterised density; raise V_clk")
    a, b = lo, hi
    if fits(b):
        a = b
    else:
        for _ in range(50):
            m = math.sqrt(a * b)
            if fits(m):
                a = m
            else:
                b = m
    m_tail = fingers(i_tail / (a * 1e-6), l_tail)
    j_tail = i_tail / (m_tail.w * 1e-6)
    q_tail_tt = tab.at("tt", l_tail, j_tail)
    margin_tail_ss = v_a_ss - tab.at("ss", l_tail, j_tail)["vdsat"]
    vbias = q_tail_tt["vgs"]

    # 5. mirror reference, drain at v_a_tt
    m_ref = fingers(m_tail.w / mirror_ratio, l_tail)
    i_ref = i_tail * (m_ref.w / m_tail.w)
    r_ref_val = (vbias - v_a_tt) / i_ref
    r_ref = geometry(res_type, r_ref_val) if r_ref_val > 10 else None

    v_clk_low = vbias - v_clk

    return CmlSizes(
        i_tail=i_tail, v_sw=v_sw, gain=gain, res_type=res_type, vdd=vdd,
        v_data_high=vdd, v_data_low=vdd - v_sw, vcm_data=vcm,
        vbias=vbias, v_clk_high=vbias, v_clk_low=v_clk_low,
        vcm_clk=vbias - v_clk / 2,
        load=load, m_switch=m_switch, m_latch=m_switch, m_clk=m_tail,
        m_tail=m_tail, m_ref=m_ref, mirror_ratio=mirror_ratio, i_ref=i_ref,
        r_ref=r_ref, r_load=r_load, j_switch=j, j_tail=j_tail,
        gm_id_switch=q_bal["gm_id"], ft_switch_bal=q_bal["ft"],
        ft_switch_on=q_on_tt["ft"], gain_est=gain_est, v_a_tt=v_a_tt,
        v_a_ss=v_a_ss, margin_switch_ss=margin_switch_ss,
        margin_tail_ss=margin_tail_ss, v_sw_max_ss=v_sw_max_ss)

