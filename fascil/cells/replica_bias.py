"""``cml_replica_bias``: a replica-bias cell that drives the bias track VB so that the
current-mode buffers it biases keep their swing across corners.

Circuit (cdl/cml_replica_bias_500u.cdl)
---------------------------------------
* **Replica** of one buffer stage scaled down by k (the buffer's tail and pair finger
  counts divided by k; k = 2 for the 500 uA buffer): tail MRT on VB, the conducting
  switch MSN (gate VDD, the data-high level), the off switch MSF (gate VREF, the
  data-low level), and the load RA from VDD to X made of k strips of the buffer's
  load in series (R_rep = k R exactly, heads included, at every corner); the off
  switch drains into the matching RB (VDD to XO).
* **Error amplifier** (OTA): NMOS pair MA (VREF) / MB (X), L = 1 um, PMOS mirror PA
  (diode, G1) / PB (G), tail MT2 on VB (its current follows the bias current, so the
  OTA's output G sits at the mirror's level at balance: no systematic offset).
* **Output**: PMOS MP (gate G) feeds the diode MD, whose gate and drain are VB: the
  bias node is a mirror reference, as with the sizing's ideal reference current
  (docs/sizing.md), but the current is set by the loop.  X above VREF (replica
  current too low) pulls G down, MP up, VB up.  The loop holds X = VREF, i.e. the
  replica's steered current times R = VDD - VREF = V_sw: the swing of a buffer on VB
  is V_sw less the off switch's leakage share (which the same-size buffer has too).
* **Compensation**: PMOS capacitor PC (gate G, source/drain VDD) makes G the
  dominant pole (the bias track's load, 0.05-10 pF, is the second one).
* **Start-up**: with VB = 0 the OTA tail is off and G floats high (MP off), a
  stable dead state.  MSU (drain VDD, gate CS = the replica's common source, source
  VB) pulls VB up then: CS sits near VDD - V_t while the replica carries no current,
  and below VB once it does (MSU off).

VREF is an input: the reference for the swing, VDD - V_sw (0.90 V at tt), as the
ideal reference current is the input of the benches' mirror.  ``make replica-bias``
(fascil.sim.replica) measures the buffers' swing at tt/ss/ff with this cell, with
the ideal-current mirror and with a fixed VB.

Layout (one cell of the 7.56 um current-mode template, ptap ring, VB on Metal3)
-----------------------------------------------------------------------------------
Left to right: the replica load pair (k strips each, VDD heads up), row N1 (the
replica: buffer finger width, 3 gate and 3 drain buses like the buffer's row), row N2
(OTA pair, MT2, MD, MSU; 1 um fingers), row P (PA, PB, MP, PC in an NWell island
with its ntap strip).  Nets between rows: VB on the bias track (Metal3 track 4), X on
Metal3 track 2 (under the rows' gate buses), VREF by a Metal2 link between the N1 and
N2 gate buses, CS, G1 and G by Metal1 jumpers between rows, XO by Metal2 from its load
head to its drain bus.  VDD reaches the rail on
Metal1 straps through gaps in the ring's top side.
"""
from __future__ import annotations

from .. import tech as t
from ..layout import Canvas, snap, snap_up
from ..pcells import PCellDef, register
from ..primitives import resload as rl
from ..primitives.mosrow import M1_BUS_W, M1_STRAP_W, M2_BUS_PITCH, M2_BUS_W, Finger, MosRow, Strip
from ..template import BIAS_NET, BIAS_Y, H_PITCH, HEIGHT, RAIL_IN
from ..template.frame import _tap_bar
from . import cml
from . import schematic as _schem
from ..sizing.plan import StagePlan
from .cml import JUMPER_PITCH, Devices, _Builder, _close, check_params, load_top_y, stage_plan
from .cml import tail_param

#: Metal3 track (index x 0.42 um) of X, below the bias track (track 4)
X_TRACK = 2
#: row N2: finger width (um) and fingers per device
N2_WF = 1.0
N2 = {"MD": 2, "MT2": 1, "MSU": 2, "PAIR": 2}
#: gate length (um) of row N2's MSU, MD and MT2 (the OTA pair's is PAIR_L)
N2_L = 0.13
PAIR_L = 1.0
#: row P: finger width, fingers per device, lengths (um)
P_WF = 2.0
P = {"PA": 2, "PB": 2, "MP": 8, "PC": 4}
P_L = 0.5
PC_L = 3.0
#: replica ratios tried, largest first (tail and pair finger counts must divide)
K_CHOICES = (4, 2)


def replica_ratio(i_tail_ua: int) -> tuple[int, Devices]:
    """(k, buffer devices): the largest k in K_CHOICES dividing both the buffer's tail
    and pair finger counts (the buffer's plan, :func:`fascil.cells.cml.stage_plan`);
    ValueError when none does."""
    return _ratio(i_tail_ua, stage_plan(i_tail_ua * 1e-6, "rppd", "buf"))


def _ratio(i_tail_ua: int, plan: StagePlan) -> tuple[int, Devices]:
    dev = Devices.of(plan)
    for k in K_CHOICES:
        if dev.tail.ng % k == 0 and dev.switch.ng % k == 0:
            return k, dev
    raise ValueError(f"i_tail_ua={i_tail_ua}: the buffer's tail ({dev.tail.ng} fingers) and "
                     f"pair ({dev.switch.ng} fingers) have no common ratio in {K_CHOICES}: "
                     f"the replica would not be an exact 1/k copy")


def _m2_to_track(b: _Builder, net: str, x: float, y_from: float, track_y: float,
                 via1_at_from: bool):
    """Metal2 vertical at x from y_from to a Metal3 track (Via2 there); Via1 at y_from
    when it starts on Metal1."""
    cv = b.cv
    ext1 = (t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1] if via1_at_from
            else M2_BUS_W / 2)
    ext2 = t.Via2.width / 2 + t.enclosure(t.Via2, t.Metal2)[1]
    (lo, e_lo), (hi, e_hi) = sorted(((y_from, ext1), (track_y, ext2)))
    lo, hi = lo - e_lo, hi + e_hi
    short = t.Metal2.min_area / M2_BUS_W - (hi - lo)        # M2.d on a short drop
    if short > 0:
        lo, hi = lo - snap_up(short / 2), hi + snap_up(short / 2)
    cv.rect(net, t.Metal2, x - M2_BUS_W / 2, lo, x + M2_BUS_W / 2, hi)
    if via1_at_from:
        cv.via(net, t.Via1, x, y_from, bottom_enclosure="wide", top_enclosure="tall")
    cv.via(net, t.Via2, x, track_y, bottom_enclosure="tall", top_enclosure="wide")


def _track(b: _Builder, net: str, y: float, x0: float, x1: float):
    ext = t.Via2.width / 2 + t.enclosure(t.Via2, t.Metal3, top=True)[1]
    b.cv.rect(net, t.Metal3, min(x0, x1) - ext, y - t.Metal3.min_width / 2,
              max(x0, x1) + ext, y + t.Metal3.min_width / 2)


def _gate_xs(row: MosRow, net: str) -> list[float]:
    return [gx for gx, f in zip(row.gate_x, row.gates) if f.gate == net]


def _vdd_strap(b: _Builder, x: float, y_from: float, w: float):
    """Metal1 strap from y_from up to the VDD rail through a gap in the ring."""
    b.cv.rect("VDD", t.Metal1, x - w / 2, y_from, x + w / 2, HEIGHT - RAIL_IN / 2)
    b.vdd_gaps.append((snap(x - w / 2), snap(x + w / 2)))


def cml_replica_bias(i_tail_ua: int = 500, name: str | None = None) -> Canvas:
    """Replica bias for the ``i_tail_ua`` CML buffer family (module docstring)."""
    check_params(i_tail_ua, "rppd")
    plan = stage_plan(i_tail_ua * 1e-6, "rppd", "buf")
    k, buf = _ratio(i_tail_ua, plan)
    name = name or f"cml_replica_bias_{i_tail_ua}u"
    b = _Builder(name, ["VREF"])
    cv = b.cv
    probe = MosRow("sg13_lv_nmos", 1.0, [])
    probe.active = (0.0, 0.0, 0.0, 0.0)

    # --- replica load pair: A = VDD..XO (off side), B = VDD..X, k strips each ----------
    p = rl.plan("rppd", buf.res_w, l=round(buf.res_l * k, 6), segments=k,
                i_ma=buf.i_tail * 1e3 / k)
    x_res = snap_up(cml._first_x(1) + buf.res_w / 2)
    y0 = snap(load_top_y("rppd") - rl.cont_y("rppd"))
    heads = rl.draw_loads(cv, p, x0=x_res, y0=y0, flip=True,
                          nets={"OUTP": "XO", "OUTN": "X"}, vdd_link=True)
    _vdd_strap(b, heads["VDD"][0], heads["VDD"][1], buf.res_w)
    res_right = snap(x_res + (2 * k - 1) * (buf.res_w + rl.strip_gap()) + buf.res_w / 2)
    x_vdd_gate = snap(x_res - buf.res_w / 2 - t.Metal1.min_space - M1_STRAP_W / 2 - 0.2)

    # --- row N1: the replica (buffer finger width; gates VREF, VDD, VB) ----------------
    n_sw, n_tail = buf.switch.ng // k, buf.tail.ng // k
    sd, gates = cml.pair_strip(n_sw, "common_centroid", buf.switch.l)
    ren = {"D1": "X", "D2": "XO", "S": "CS", "G1": "VDD", "G2": "VREF"}
    sw = Strip([ren[n] for n in sd], [Finger(ren[g], buf.switch.l) for g in gates], "MS")
    tail = Strip(["VSS" if j % 2 == 0 else "CS" for j in range(n_tail + 1)],
                 [Finger(BIAS_NET, buf.tail.l)] * n_tail, "MRT")
    # room left of N1 for the XO and X drops (Metal2 verticals)
    x_xo = snap(res_right + 0.8)
    x_x = snap(x_xo + JUMPER_PITCH)
    # (and for N1's VB drop between the X drop and the row: the row's VSS columns go
    # down on Metal2, no room for a drop between them)
    x_n1 = snap_up(x_x + 2 * JUMPER_PITCH - probe.jumper_x("left"))
    n1 = b.row(buf.switch.wf, [tail, sw], gate_order=["VREF", BIAS_NET, "VDD"],
               sd_order=["CS", "X", "XO"], x0=x_n1)
    # VB: tail gate bus, stretched left of the row, to the bias track
    x_vb = snap(n1.jumper_x("left"))
    n1.extend_gate_bus(cv, BIAS_NET, x_vb)
    _m2_to_track(b, BIAS_NET, x_vb, n1.gate_bus_y[BIAS_NET], BIAS_Y, via1_at_from=True)
    # VDD gate bus: stretched left under the loads to a strap up to the rail
    n1.extend_gate_bus(cv, "VDD", x_vdd_gate)
    _vdd_strap(b, x_vdd_gate, n1.gate_bus_y["VDD"] - M1_BUS_W / 2, M1_STRAP_W)
    # X: drain bus -> Metal2 down to the X track; the load's X head -> the X track
    n1.extend_sd_bus(cv, "X", x_x)
    y_xtrack = snap(X_TRACK * H_PITCH)
    _m2_to_track(b, "X", x_x, n1.sd_bus_y["X"], y_xtrack, via1_at_from=False)
    hx, hy = heads["X"]
    _m2_to_track(b, "X", hx, hy, y_xtrack, via1_at_from=True)
    # XO: the load's XO head -> Metal2 right at the head's height -> down to the XO bus
    hxo, hyo = heads["XO"]
    cv.via("XO", t.Via1, hxo, hyo, bottom_enclosure="wide", top_enclosure="wide")
    ext1 = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1]
    y_bus = n1.sd_bus_y["XO"]
    cv.rect("XO", t.Metal2, hxo - ext1, hyo - M2_BUS_W / 2, x_xo + M2_BUS_W / 2,
            hyo + M2_BUS_W / 2)
    cv.rect("XO", t.Metal2, x_xo - M2_BUS_W / 2, min(y_bus, hyo) - M2_BUS_W / 2,
            x_xo + M2_BUS_W / 2, max(y_bus, hyo) + M2_BUS_W / 2)
    xs = [sx for sx, n in zip(n1.sd_x, n1.sd) if n == "XO"]
    cv.rect("XO", t.Metal2, x_xo, y_bus - M2_BUS_W / 2, min(xs), y_bus + M2_BUS_W / 2)

    # --- row N2: MSU, MD, MT2, OTA pair (1 um fingers) ----------------------------------
    # gap N1 -> N2: VREF (Metal2 between the two VREF gate buses), then the CS jumper
    x_vref = snap(n1.jumper_x("right"))
    x_cs = snap(x_vref + JUMPER_PITCH)
    x_n2 = snap_up(x_cs + JUMPER_PITCH - probe.jumper_x("left"))
    msu = Strip(["VDD" if j % 2 == 0 else BIAS_NET for j in range(N2["MSU"] + 1)],
                [Finger("CS", N2_L)] * N2["MSU"], "MSU")
    md = Strip(["VSS" if j % 2 == 0 else BIAS_NET for j in range(N2["MD"] + 1)],
               [Finger(BIAS_NET, N2_L)] * N2["MD"], "MD")
    mt2 = Strip(["VSS" if j % 2 == 0 else "S1" for j in range(N2["MT2"] + 1)],
                [Finger(BIAS_NET, N2_L)] * N2["MT2"], "MT2")
    sd, gates = cml.pair_strip(N2["PAIR"], "common_centroid", PAIR_L)
    ren = {"D1": "G1", "D2": "G", "S": "S1", "G1": "VREF", "G2": "X"}
    ota = Strip([ren[n] for n in sd], [Finger(ren[g], PAIR_L) for g in gates], "MO")
    n2 = MosRow("sg13_lv_nmos", N2_WF, [msu, md, mt2, ota], bulk="VSS",
                gate_order=["CS", BIAS_NET, "X", "VREF"], sd_order=[BIAS_NET, "S1", "G1", "G"],
                straps_to={"VSS": cml.ring_top_m1(), "VDD": HEIGHT - RAIL_IN / 2})
    _draw_row(b, n2, x_n2)
    for sx in [sx for sx, n in zip(n2.sd_x, n2.sd) if n == "VDD"]:
        b.vdd_gaps.append((snap(sx - M1_STRAP_W / 2), snap(sx + M1_STRAP_W / 2)))
    # VREF: N1 and N2 gate buses joined by Metal2 at x_vref; X and VREF on their tracks
    n1.extend_gate_bus(cv, "VREF", x_vref)
    n2.extend_gate_bus(cv, "VREF", x_vref)
    ya, yb = sorted((n1.gate_bus_y["VREF"], n2.gate_bus_y["VREF"]))
    ext1 = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1]
    cv.rect("VREF", t.Metal2, x_vref - M2_BUS_W / 2, ya - ext1, x_vref + M2_BUS_W / 2, yb + ext1)
    for y in (ya, yb):
        cv.via("VREF", t.Via1, x_vref, y, bottom_enclosure="wide", top_enclosure="tall")
    # CS: N1 drain bus -> N2 gate bus
    n1.jumper(cv, "CS", x_cs, n2)
    # X: the X track to N2's X gate bus at its first finger
    x_gx = _gate_xs(n2, "X")[0]
    _m2_to_track(b, "X", x_gx, n2.gate_bus_y["X"], y_xtrack, via1_at_from=True)
    _track(b, "X", y_xtrack, hx, x_gx)
    # VB: N2's gate bus to the bias track; MD's drain tied to its gate (right side)
    _m2_to_track(b, BIAS_NET, _gate_xs(n2, BIAS_NET)[0], n2.gate_bus_y[BIAS_NET], BIAS_Y,
                 via1_at_from=True)
    x_tie = snap(n2.jumper_x("right"))
    n2.tie_gate_to_sd(cv, BIAS_NET, x=x_tie)
    # VREF pin on N2's gate bus
    cv.label("VREF", t.Metal1, _gate_xs(n2, "VREF")[0], n2.gate_bus_y["VREF"])

    # --- row P: PMOS in an NWell island --------------------------------------------------
    x_g = snap(x_tie + JUMPER_PITCH)          # G: outer jumper (its P gate bus is lower)
    x_g1 = snap(x_g + JUMPER_PITCH)
    nw_left = snap(x_g1 + JUMPER_HALF_M1 + t.Metal1.min_space)
    x_p = snap_up(nw_left + t.ACTIV_IN_NWELL_ENC)
    sd, gates = cml.pair_strip(P["PA"], "common_centroid", P_L)
    ren = {"D1": "G1", "D2": "G", "S": "VDD", "G1": "G1", "G2": "G1"}
    mirror = Strip([ren[n] for n in sd], [Finger(ren[g], P_L) for g in gates], "MPM")
    mp = Strip(["VDD" if j % 2 == 0 else BIAS_NET for j in range(P["MP"] + 1)],
               [Finger("G", P_L)] * P["MP"], "MPO")
    pc = Strip(["VDD"] * (P["PC"] + 1), [Finger("G", PC_L)] * P["PC"], "MPC")
    # the ntap strip above the row's buses collects the sources' straps (one strap up
    # to the rail: many straps would cut the ring's top side into pieces)
    y0p = _row_y0(2)
    top_bus = (y0p + P_WF + t.Metal2.min_space + M2_BUS_W / 2 + 2 * M2_BUS_PITCH
               + M2_BUS_W / 2)
    tap_b = snap_up(top_bus + t.Metal1.min_space + 0.1)
    tap_t = snap(tap_b + cml.RING_ACT_W)
    y_tap = snap((tap_b + tap_t) / 2)
    prow = MosRow("sg13_lv_pmos", P_WF, [mirror, mp, pc], bulk="VDD", gate_order=["G1", "G"],
                  sd_order=["G1", "G", BIAS_NET], straps_to={"VDD": y_tap})
    _draw_row(b, prow, x_p)
    a_l, a_b, a_r, a_t = prow.active
    if abs(a_b - y0p) > 1e-6 or max(prow.sd_bus_y.values()) + M2_BUS_W / 2 > top_bus + 1e-6:
        raise AssertionError("row P: buses not where the ntap strip was planned")
    n2.jumper(cv, "G1", x_g1, prow)
    n2.jumper(cv, "G", x_g, prow)
    # P ties: G1 (diode) inner, G (PB drain = MP gate) outer, then VB down to the track
    x_t1 = snap(prow.jumper_x("right"))
    x_t2 = snap(x_t1 + JUMPER_PITCH)
    prow.tie_gate_to_sd(cv, "G1", x=x_t1)
    prow.tie_gate_to_sd(cv, "G", x=x_t2)
    x_vbp = snap(x_t2 + JUMPER_PITCH)
    prow.extend_sd_bus(cv, BIAS_NET, x_vbp)
    _m2_to_track(b, BIAS_NET, x_vbp, prow.sd_bus_y[BIAS_NET], BIAS_Y, via1_at_from=False)
    # NWell island over row P and its ntap strip; one strap from the strip to the rail
    nw = (snap(a_l - t.ACTIV_IN_NWELL_ENC), snap(a_b - t.ACTIV_IN_NWELL_ENC),
          snap(a_r + t.ACTIV_IN_NWELL_ENC), snap(tap_t + t.ACTIV_IN_NWELL_ENC))
    cv.shape(t.NWell, *nw, net="VDD")
    _tap_bar(cv, "VDD", a_l, tap_b, a_r, tap_t, kind="n")
    _vdd_strap(b, snap((a_l + a_r) / 2), y_tap, M1_STRAP_W)
    # pSD of the P row's strips as one box (separate strips leave pSD slivers, pSD.b)
    cv.shape(t.pSD, a_l - t.PSD_ACTIV_ENC, a_b - PSD_GATE_ENC, a_r + t.PSD_ACTIV_ENC,
             a_t + PSD_GATE_ENC)
    right = snap(x_vbp + M2_BUS_W / 2)
    b.vdd_gaps = merge_gaps(b.vdd_gaps)
    _close(b, right)
    cv.cell.devices = buf
    cv.cell.plan = plan
    cv.cell.replica_k = k
    return cv


JUMPER_HALF_M1 = M1_STRAP_W / 2
PSD_GATE_ENC = t.mosfet("sg13_lv_pmos").min_gateimplant_enclosure[0].max()
#: ring Metal1 left between two strap gaps: at least this long, else the gaps merge
#: (a shorter piece breaks the Metal1 minimum area, M1.d)
MIN_RING_PIECE = snap_up(t.Metal1.min_area / cml.RING_M1_W + 0.1)


def merge_gaps(gaps: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """Strap gaps in the ring's top side, merged where the ring Metal1 between them
    (after the wide-metal space on both sides, M1.e) would be shorter than
    MIN_RING_PIECE."""
    sp = max(s for _w, s in t.Metal1.space_table)
    out: list[list[float]] = []
    for g0, g1 in sorted(gaps):
        if out and g0 - out[-1][1] < 2 * sp + MIN_RING_PIECE:
            out[-1][1] = max(out[-1][1], g1)
        else:
            out.append([g0, g1])
    return [(a, b) for a, b in out]


def _row_y0(n_gate_levels: int) -> float:
    """Bottom of a row's diffusion as :meth:`_Builder.row` places it: the lowest of its
    gate buses keeps the wide-metal space from the ring's bottom side."""
    from ..primitives.mosrow import M1_BUS_PITCH, gate_offset
    from ..template import M1_WIDE_SPACE, RING_ACT_W, RING_INSET, RING_M1_W
    ring_m1_top = RING_INSET + (RING_ACT_W + RING_M1_W) / 2
    lowest = ring_m1_top + M1_WIDE_SPACE + M1_BUS_W / 2
    return snap_up(lowest + gate_offset() + (n_gate_levels - 1) * M1_BUS_PITCH)


def _draw_row(b: _Builder, row: MosRow, x0: float):
    """Draw ``row`` as :meth:`_Builder.row` does, with its own straps."""
    row.draw(b.cv, x0=x0, y0=_row_y0(len(row.gate_levels())), gates_below=True)



register(PCellDef("cml_replica_bias",
                  "Replica bias: drives VB so the buffers' swing holds (VREF = VDD - V_sw)",
                  (tail_param(500, "Tail current of the biased buffers", ("rppd",)),),
                  cml_replica_bias, schematic=_schem.cml_replica_bias))
