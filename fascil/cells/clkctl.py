"""Clock-control cells (thesis Figures 3.28-3.29, paper Fig. 4) in the 7.56 um
current-mode template, built from the Release 1 pieces of :mod:`fascil.cells.cml`.

The clock controller after a divider stage is a phase shifter (in-phase or 90 degree
output of the divider) followed by an EXOR bit rotator (the clock or its inverse):
0/90/180/270 degrees, set by DC control inputs.

* ``cml_sel`` (2:1 selector), ``cml_phase`` (phase shifter), ``cml_xor`` (bit rotator)
  are one circuit with different input wiring: two differential pairs on one load
  pair, each pair on its own tail; a DC control turns one tail on and the other off.
  Selector: pair A on A/AN, pair B on B/BN, OUT = S ? A : B.  Phase shifter: the same
  with the divider's in-phase output on pair A (D0/D0N) and its 90 degree output on
  pair B (D90/D90N), OUT = P90 ? D90 : D0.  Bit rotator: both pairs on D/DN, pair B
  with its drains crossed, OUT = INV ? ~D : D (an EXOR of D with a DC control).
  A three-level selector (input pairs on a select pair on one tail) does not fit
  1.2 V (docs/sizing.md: even the three-level latch does not keep its devices
  saturated at ss); switching the tails is the clocked-tail latch's two-level scheme.
* The control inputs are CMOS levels (0 / VDD) in complementary pairs (S/SN, P90/P90N,
  INV/INVN): the thesis's "ground or open" pin needs an inverter and a pull-up,
  PMOS and NWell that the current-mode cells do not have (docs/template.md); a row
  inverter (fascil_inv_x1) or tie cells give the pair.  Each tail gate (GA, GB) is
  switched by two small NMOS: a pass device from the bias track VB (on while its
  control is high) and a pull-down to VSS (on while it is low), so the selected tail
  sits at V_bias as a buffer's tail does and the other is off.  These four devices
  are their own short row left of the main row (``switch row``).
* The main row is the latch's row with the latching pair replaced by the second
  input pair (6 gate buses: the latch family's finger width); the tails get the
  clocked tails' finger count (the latch family's plan, :func:`fascil.cells.cml.stage_plan`
  ``"latch"``: narrow fingers at V_bias carry less current per um than the mirror's).
* ``cml_div2_iq``: the static divider of :func:`fascil.cells.cml.cml_div2` with the
  master latch's outputs as pins too (QM/QMN): the master takes QN at each falling CK
  edge, the slave takes QM at the next rising one, so Q lags QM by a half input period,
  a quarter of the output period: QM is the in-phase output (D0 of the phase shifter),
  Q the 90 degree one (D90).
"""
from __future__ import annotations

from ..layout import Canvas, snap, snap_up
from ..pcells import PCellDef, register
from ..primitives.mosrow import Finger, MosRow, Strip
from .. import tech as t
from ..template import BIAS_NET, BIAS_Y
from . import cml
from . import schematic as _schem
from .cml import tail_param
from .cml import (JUMPER_PITCH, LOAD_GAP, Devices, _Builder, _close, _drain_pin, _first_x,
                  _gate_pin, _pair, _tail, check_params, stage_plan)

#: the switch row's finger (um); each pass device has PASS_FINGERS of them, each
#: pull-down one.  A pass device settles its tail gate to V_bias with a gate-source
#: voltage of only VDD - V_bias (0.46 V at ss): two 2 um fingers bring a 0.5 mA tail's
#: gate within about 10 mV of V_bias in 3 ns at ss (schematic), the functional bench
#: waits that long after switching the control (fascil.sim.functional).
SWITCH_W = 2.0
SWITCH_L = 0.13
PASS_FINGERS = 2   # (drawn in switch_row's strip)
#: fingers of each pull-down device (drawn in switch_row's strip)
PULLDOWN_FINGERS = 1

#: pin names per cell: pair A gates, pair B gates, control pair, pair B crossed
KINDS = {
    "cml_sel": {"a": ("A", "AN"), "b": ("B", "BN"), "ctl": ("S", "SN"), "cross": False},
    "cml_phase": {"a": ("D0", "D0N"), "b": ("D90", "D90N"), "ctl": ("P90N", "P90"),
                  "cross": False},
    "cml_xor": {"a": ("D", "DN"), "b": ("D", "DN"), "ctl": ("INVN", "INV"), "cross": True},
}
#: the control that turns pair A on is ``ctl[0]``: for cml_phase P90 low selects D0,
#: for cml_xor INV low passes D straight


def switch_row(b: _Builder, x0: float, on_a: str, on_b: str) -> MosRow:
    """The tail switches as one strip (a = ``on_a``, b = ``on_b``):

        GA |a| VB |a| GA |b| VSS |a| GB |b| VB |b| GB

    GA = VB while ``on_a`` is high (two pass fingers), VSS while ``on_b`` is high
    (pull-down); GB the other way round.  Source/drain buses: GB nearest the
    diffusion, then GA, then VB (VB leaves to the left, GA/GB to the right)."""
    sd = ["GA", BIAS_NET, "GA", "VSS", "GB", BIAS_NET, "GB"]
    gates = [on_a, on_a, on_b, on_a, on_b, on_b]
    for ends, gate, n in ((("GA", BIAS_NET), on_a, PASS_FINGERS),
                          (("GB", BIAS_NET), on_b, PASS_FINGERS),
                          (("GA", "VSS"), on_b, PULLDOWN_FINGERS),
                          (("GB", "VSS"), on_a, PULLDOWN_FINGERS)):
        got = sum(1 for k, g in enumerate(gates) if g == gate and {sd[k], sd[k + 1]} == set(ends))
        if got != n:
            raise AssertionError(f"switch row: {got} fingers {ends[0]}-{ends[1]}, not {n}")
    strip = Strip(sd, [Finger(g, SWITCH_L) for g in gates], "MW")
    return b.row(SWITCH_W, [strip], gate_order=[on_a, on_b],
                 sd_order=["GB", "GA", BIAS_NET], x0=x0)


def _vb_down(b: _Builder, row: MosRow):
    """The switch row's VB bus (Metal2) to the template's Metal3 bias track: stretched
    left beyond the row, a Metal2 vertical down to the track, Via2."""
    cv = b.cv
    x = row.jumper_x("left")
    row.extend_sd_bus(cv, BIAS_NET, x)
    y = row.sd_bus_y[BIAS_NET]
    ext1 = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1]
    ext2 = t.Via2.width / 2 + t.enclosure(t.Via2, t.Metal2)[1]
    half = cml.M2_BUS_W / 2
    cv.rect(BIAS_NET, t.Metal2, x - half, BIAS_Y - ext2, x + half, y + ext1)
    cv.via(BIAS_NET, t.Via2, x, BIAS_Y, bottom_enclosure="tall", top_enclosure="wide")


def two_pair_cell(kind: str, i_tail_ua: int = 500, name: str | None = None) -> Canvas:
    """Selector / phase shifter / bit rotator (module docstring): switch row, main row
    (tail A, pair A, pair B, tail B), load pair."""
    if kind not in KINDS:
        raise ValueError(f"kind={kind!r}: one of {', '.join(KINDS)}")
    check_params(i_tail_ua, "rppd")
    k = KINDS[kind]
    plan = stage_plan(i_tail_ua * 1e-6, "rppd", "latch")
    dev = Devices.of(plan)
    name = name or f"{kind}_{i_tail_ua}u"
    a, an = k["a"]
    bb, bn = k["b"]
    on_a, on_b = k["ctl"]
    pins = list(dict.fromkeys([a, an, bb, bn, on_a, on_b, "OUTP", "OUTN"]))
    b = _Builder(name, pins)
    # switch row at the left, room for the VB drop on its left
    srow = switch_row(b, _first_x(1), on_a, on_b)
    _vb_down(b, srow)
    # GA/GB jumpers between the rows: GB outer (its main-row gate bus is the lower one)
    x_gb = srow.jumper_x("right")
    x_ga = snap(x_gb + JUMPER_PITCH)
    probe = MosRow("sg13_lv_nmos", 1.0, [])
    probe.active = (0.0, 0.0, 0.0, 0.0)
    x_main = snap_up(x_ga + JUMPER_PITCH - probe.jumper_x("left"))
    pair_a = _pair(dev, {"D1": "OUTN", "D2": "OUTP", "S": "SA", "G1": a, "G2": an}, "MA")
    d1, d2 = ("OUTP", "OUTN") if k["cross"] else ("OUTN", "OUTP")
    pair_b = _pair(dev, {"D1": d1, "D2": d2, "S": "SB", "G1": bb, "G2": bn}, "MB")
    strips = [_tail(dev, dev.tail.ng, "SA", "GA", "MTA"), pair_a, pair_b,
              _tail(dev, dev.tail.ng, "SB", "GB", "MTB")]
    gates = list(dict.fromkeys([a, an, bb, bn])) + ["GA", "GB"]
    # the two source nets side by side on one bus level, as the latch's S1/S2
    row = b.row(dev.switch.wf, strips, gate_order=gates,
                sd_order=["OUTN", "OUTP", ("SA", "SB")], x0=x_main, i_tail=dev.i_tail)
    srow.jumper(b.cv, "GA", x_ga, row)
    srow.jumper(b.cv, "GB", x_gb, row)
    # loads right of the row, VDD heads up to the rail, drains dropped onto the heads
    x_load = snap(row.active[2] + LOAD_GAP)
    heads = b.loads(dev, x_load, {})
    b.vdd_straps(heads, dev.res_w)
    for net in ("OUTP", "OUTN"):
        b.drain_to_head(row, net, heads[net], dev.i_tail)
    _close(b, heads["right"])
    for net in dict.fromkeys([a, an, bb, bn]):
        _gate_pin(b.cv, row, net)
    for net in (on_a, on_b):
        _gate_pin(b.cv, srow, net)
    for net in ("OUTP", "OUTN"):
        _drain_pin(b.cv, row, net)
    b.cv.cell.devices = dev
    b.cv.cell.plan = plan
    b.cv.cell.em = b.em
    return b.cv


def cml_sel(i_tail_ua: int = 500, name: str | None = None) -> Canvas:
    """2:1 CML selector: OUT = S ? A : B (S/SN CMOS levels)."""
    return two_pair_cell("cml_sel", i_tail_ua, name)


def cml_phase(i_tail_ua: int = 500, name: str | None = None) -> Canvas:
    """Phase shifter: OUT = P90 ? D90 : D0 (the divider's 90 degree / in-phase output)."""
    return two_pair_cell("cml_phase", i_tail_ua, name)


def cml_xor(i_tail_ua: int = 500, name: str | None = None) -> Canvas:
    """EXOR bit rotator: OUT = D XOR INV (the clock or its inverse)."""
    return two_pair_cell("cml_xor", i_tail_ua, name)


def cml_div2_iq(i_tail_ua: int = 1000, name: str | None = None) -> Canvas:
    """Static divide-by-2 with both latch outputs as pins: QM/QMN (master, changes at
    the falling CK edge: 0 degrees) and Q/QN (slave, at the next rising edge: 90)."""
    return cml.draw_div2(name or f"cml_div2_iq_{i_tail_ua}u", i_tail_ua, "rppd",
                         master_pins=("QM", "QMN"))


_I = (tail_param(500, "Tail current of each pair", ("rppd",)),)
register(PCellDef("cml_sel", "CML 2:1 selector, switched tails, CMOS select S/SN", _I,
                  cml_sel, schematic=_schem.cml_sel))
register(PCellDef("cml_phase", "Phase shifter: in-phase / 90 degree select (P90/P90N)", _I,
                  cml_phase, schematic=_schem.cml_phase))
register(PCellDef("cml_xor", "EXOR bit rotator: D or its inverse (INV/INVN)", _I, cml_xor,
                  schematic=_schem.cml_xor))
register(PCellDef("cml_div2_iq", "Static divide-by-2 with master (90 degree) outputs",
                  (tail_param(1000, res_kinds=("rppd",)),), cml_div2_iq,
                  schematic=_schem.cml_div2_iq))
