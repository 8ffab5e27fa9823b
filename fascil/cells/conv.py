"""CML/CMOS converters: mixed cells, a current-mode part and a CMOS part in
one 7.56 um template cell (docs/template.md, "Mixed cells").

* ``cmos2cml``   CMOS A -> CML OUTP/OUTN.  CMOS part: two inverters (A -> AN -> AB);
  current-mode part: the CML buffer's pair, tail and rppd loads
  (its plan: :func:`fascil.cells.cml.stage_plan`), its gates driven rail to rail by AB / AN.
* ``cml2cmos_da`` CML INP/INN -> CMOS OUT.  Current-mode part: an NMOS pair on a tail
  biased from VB; CMOS part: the pair's PMOS current-mirror load (differential to
  single ended: a differential amplifier) and two inverters.
* ``cml2cmos_sb`` the same amplifier *self-biased*: the tail's gate is on the mirror's
  diode node N1 instead of VB (the self-biasing idea of Bazes, JSSC 1991), so the cell
  needs no bias; its VB track only passes through.

Floor plan, left to right: each part is drawn as if it were a cell of its own, the
CMOS part a row cell (``fascil.cmos.rowcells`` strip, NWell from y = 3.78 up over its
whole width) plus an ntap bar of its own, the current-mode part a current-mode cell
(the template's ptap ring around its rows, no NWell inside).  The two meet at a site
edge the way a row cell and a current-mode cell abut (docs/template.md), so the mixed
cell abuts either kind on either side.  Nets between the parts cross the ring in
Metal2 or Metal3.

Sizes (um, L = 0.13): see :data:`AMP` and :data:`C2C_INV`; docs/converters.md gives
the simulations behind them.
"""
from __future__ import annotations

import math

from pdkmaster.technology import geometry as geo

from .. import tech as t
from ..cmos.rowcells import BREAK, PITCH, RowSpec, _draw_logic, _place
from ..layout import Canvas, snap, snap_up
from ..pcells import PCellDef, register
from ..primitives.guardring import draw_ring
from ..primitives.mosrow import M2_BUS_W, Finger, MosRow, Strip
from ..template import (BIAS_NET, BIAS_Y, HEIGHT, NTAP_ACT_W, NTAP_INSET, NTAP_TOP, NWELL_TOP,
                        NWELL_Y, RAIL_IN, RING_ACT_W, RING_INSET, RING_TOP, SITE_W)
from ..template.frame import _tap_bar, draw_bias_track, draw_rails
from . import cml
from . import schematic as _schem
from .cml import (CONTENT_MARGIN, JUMPER_PITCH, LOAD_GAP, RES_MARGIN, _Builder, _first_x,
                  _gate_pin, _drain_pin, _pair)

#: the differential amplifier of cml2cmos_da / _sb (um): pair, tail, PMOS mirror and
#: inverter widths.  ``tail_fingers`` of ``wf``: DA on VB (~90 uA at tt), SB on N1.
AMP = {"wf": 2.0, "pair_fingers": 1,
       "tail_fingers": {"cml2cmos_da": 2, "cml2cmos_sb": 4},
       "wn": 0.74, "wp": 2.0,
       #: current the pair's buses are sized for (A): above the amplifiers' supply
       #: current at tt and ss (reports/converters.md: at most 0.1 mA)
       "i_em": 0.25e-3}
#: gate length of the amplifier's NMOS pair and tail (um)
AMP_L = 0.13
#: the inverters of cmos2cml (um): NMOS / PMOS width (P/N 1.35: trip near VDD/2)
C2C_INV = {"wn": 1.48, "wp": 2.0}
#: sites of the ntap section at the CMOS part's outer end (bar at NTAP_INSET)
NTAP_SITES = 2
#: Metal3 tracks (x 0.42) of the links between the parts, clear of the VB track (4)
LINK_TRACKS = (7, 8)


# --- the frame of a mixed cell ---------------------------------------------------------
def _sites(w: float) -> float:
    return round(math.ceil(w / SITE_W - 1e-9) * SITE_W, 6)


def mixed_frame(cv: Canvas, width: float, ring: tuple[float, float],
                cmos: tuple[float, float], ntap_x: float, vdd_gaps=()):
    """Rails and VB track over the full width; the ptap ring of the current-mode part
    (x range ``ring``, inset as in a current-mode cell, its bottom joined to VSS); the
    NWell over the CMOS part (x range ``cmos``, from NWELL_Y up); an ntap bar (n+
    Activ NTAP_ACT_W wide from ``ntap_x``, contacts, Metal1 up to the VDD rail)."""
    cv.layouter.layout.boundary = geo.Rect(left=0.0, bottom=0.0, right=width, top=HEIGHT)
    draw_rails(cv, width)
    draw_bias_track(cv, width)
    x0, x1 = ring[0] + RING_INSET, ring[1] - RING_INSET
    a = RING_ACT_W
    draw_ring(cv, (x0 + a, RING_INSET + a, x1 - a, RING_TOP - a), kind="p", net="VSS",
              label=False, top_gaps=vdd_gaps)
    cv.rect("VSS", t.Metal1, x0, RAIL_IN / 2, x1, RING_INSET + a / 2)
    cv.shape(t.NWell, cmos[0], NWELL_Y, cmos[1], NWELL_TOP, net="VDD")
    bottom = snap_up(NWELL_Y + t.ACTIV_IN_NWELL_ENC)
    _tap_bar(cv, "VDD", ntap_x, bottom, ntap_x + NTAP_ACT_W, NTAP_TOP, kind="n")
    xc = ntap_x + NTAP_ACT_W / 2
    cv.rect("VDD", t.Metal1, xc - cml.RING_M1_W / 2, bottom, xc + cml.RING_M1_W / 2,
            HEIGHT - RAIL_IN)


def _strip(cv: Canvas, spec: RowSpec, x_left: float) -> tuple[float, dict]:
    """Draw ``spec`` as a row-cell strip in the section starting at ``x_left`` (a site
    edge).  Returns the section's width and the x of each net's Metal2 line."""
    n, x0, track = _place(spec)
    dx = x_left
    _draw_logic(cv, spec, n * SITE_W, snap(x0 + dx), None if track is None else
                snap(track + dx))
    xs = {}
    for i, (nn, pn) in enumerate(spec.columns):
        for net in (nn, pn):
            if net not in (None, "VDD", "VSS"):
                x = snap(x0 + dx + i * PITCH)
                if net == spec.output and track is not None:
                    x = snap(track + dx)
                xs.setdefault(net, x)
    return round(n * SITE_W, 6), xs


def _m3_link(cv: Canvas, net: str, x_a: float, x_b: float, y: float,
             vias: tuple[bool, bool] = (True, True), m2: tuple[str, str] = ("tall", "tall")):
    """Metal3 at y from x_a to x_b, with a Via2 onto Metal2 at each end in ``vias``
    (``m2``: "tall" on a vertical Metal2 line, "wide" on a horizontal bus)."""
    ext = t.Via2.width / 2 + t.enclosure(t.Via2, t.Metal3, top=True)[1]
    lo, hi = sorted((x_a, x_b))
    cv.rect(net, t.Metal3, lo - ext, y - t.Metal3.min_width / 2, hi + ext,
            y + t.Metal3.min_width / 2)
    for x, v, enc in zip((x_a, x_b), vias, m2):
        if v:
            cv.via(net, t.Via2, x, y, bottom_enclosure=enc, top_enclosure="wide")


def _m2_vertical(cv: Canvas, net: str, x: float, y_a: float, y_b: float):
    """A Metal2 line at x from y_a to y_b (covering vias there)."""
    ext = t.Via1.width / 2 + t.enclosure(t.Via1, t.Metal2, top=True)[1]
    lo, hi = sorted((y_a, y_b))
    cv.rect(net, t.Metal2, x - M2_BUS_W / 2, lo - ext, x + M2_BUS_W / 2, hi + ext)


# --- cmos2cml ----------------------------------------------------------------------------
def check_cmos2cml(i_tail_ua, res) -> None:
    """cmos2cml's parameter check: rppd loads only, then
    :func:`fascil.cells.cml.check_params` (ValueError names the parameter)."""
    if res != "rppd":
        raise ValueError(f"res={res!r}: cmos2cml is drawn with rppd loads only "
                         f"(the folded rsil load is not placed in mixed cells)")
    cml.check_params(i_tail_ua, res)


def c2c_spec() -> RowSpec:
    """A -> AN -> AB: two inverters in one strip, no output pin (AN, AB feed the pair)."""
    return RowSpec("cmos2cml_inv", ("A",), None, C2C_INV["wn"], C2C_INV["wp"],
                   [("AN", "AN"), ("VSS", "VDD"), ("AB", "AB")], ["A", "AN"])


def cmos2cml(i_tail_ua: int = 500, res: str = "rppd", name: str | None = None) -> Canvas:
    """CMOS-to-CML converter: OUTP follows A.  The pair (gates AB, AN), tail (VB) and
    rppd loads are the CML buffer's of the same tail current."""
    check_cmos2cml(i_tail_ua, res)
    plan = cml.stage_plan(i_tail_ua * 1e-6, res, "buf")
    dev = cml.Devices.of(plan)
    name = name or f"cmos2cml_{i_tail_ua}u"
    b = _Builder(name, ["A", "OUTP", "OUTN"])
    cv = b.cv
    # CMOS part at the left: ntap section, then the inverter strip
    ntap_x = NTAP_INSET
    sw, xs = _strip(cv, c2c_spec(), NTAP_SITES * SITE_W)
    x_ring = round(NTAP_SITES * SITE_W + sw, 6)
    # current-mode part: the buffer row, two jumpers' room at its left
    ren = {"D1": "OUTN", "D2": "OUTP", "S": "S", "G1": "AB", "G2": "AN"}
    pair = _pair(dev, ren, "MP")
    nl = (dev.tail.ng + 1) // 2
    strips = [cml._tail(dev, nl, "S", "VB", "MTL"), pair]
    if dev.tail.ng - nl:
        strips.append(cml._tail(dev, dev.tail.ng - nl, "S", "VB", "MTR"))
    row = b.row(dev.switch.wf, strips, gate_order=["AB", "AN", "VB"],
                sd_order=["OUTN", "OUTP", "S"], x0=snap(x_ring + _first_x(3)),
                i_tail=dev.i_tail)
    heads = b.loads(dev, row.active[2] + LOAD_GAP, {})
    b.vdd_straps(heads, dev.res_w)
    for net in ("OUTP", "OUTN"):
        b.drain_to_head(row, net, heads[net], dev.i_tail)
    width = _sites(heads["right"] + RES_MARGIN + RING_ACT_W + RING_INSET)
    # VB (as in cml_buf: the tail's VSS columns go down on Metal2, so its gate bus
    # reaches the bias track left of the row), then AB / AN from the strip's Metal2
    # lines over Metal3 to Metal2 jumpers beside the pair's gate buses
    xvb = row.jumper_x("left")
    row.extend_gate_bus(cv, "VB", xvb)
    b.via_stack(BIAS_NET, xvb, row.gate_bus_y["VB"], BIAS_Y, to_m3=True)
    xl2 = snap(xvb - JUMPER_PITCH)          # AN: gate level 1
    xl1 = snap(xl2 - JUMPER_PITCH)          # AB: gate level 0
    for net, xl, track in (("AB", xl1, LINK_TRACKS[0]), ("AN", xl2, LINK_TRACKS[1])):
        y = snap(track * 0.42)
        row.extend_gate_bus(cv, net, xl)
        b.via_stack(net, xl, row.gate_bus_y[net], y, to_m3=True)
        _m2_vertical(cv, net, xs[net], y, y)
        _m3_link(cv, net, xs[net], xl, y, vias=(True, False))
    mixed_frame(cv, width, (x_ring, width), (0.0, x_ring), ntap_x, b.vdd_gaps)
    b.ring_bridges()
    for net in ("OUTP", "OUTN"):
        _drain_pin(cv, row, net)
    cv.cell.devices = dev
    cv.cell.plan = plan
    cv.cell.em = b.em
    return cv


# --- cml2cmos_da / cml2cmos_sb --------------------------------------------------------------
def amp_spec() -> RowSpec:
    """The CMOS part of the converters: the PMOS mirror (one-sided PMOS fingers, no
    NMOS under them) and two inverters O1 -> O2 -> OUT.

        PMOS  O1 |N1| VDD |N1| N1  (break)  O2 |O1| VDD |O2| OUT
        NMOS   -     -      -               O2 |O1| VSS |O2| OUT
    """
    return RowSpec(
        "cml2cmos_cmos", ("OUT",), "OUT", AMP["wn"], AMP["wp"],
        [(None, "O1"), (None, "VDD"), (None, "N1"), ("O2", "O2"), ("VSS", "VDD"),
         ("OUT", "OUT")],
        [(None, "N1"), (None, "N1"), BREAK, "O1", "O2"],
        stack=(("O1",), ("O2",), ("N1",)))


def _cml2cmos(kind: str, name: str | None) -> Canvas:
    name = name or kind
    wf, lg = AMP["wf"], AMP_L
    b = _Builder(name, ["INP", "INN", "OUT"])
    cv = b.cv
    tail_gate = "VB" if kind == "cml2cmos_da" else "N1"
    dev = cml.Devices(0.0, cml.Mos(wf * AMP["pair_fingers"], lg, AMP["pair_fingers"]),
                      cml.Mos(wf * AMP["tail_fingers"][kind], lg,
                              AMP["tail_fingers"][kind]), "rppd", 0.0, 0.0)
    ren = {"D1": "N1", "D2": "O1", "S": "S", "G1": "INP", "G2": "INN"}
    pair = _pair(dev, ren, "MP")
    nl = (dev.tail.ng + 1) // 2
    strips = [cml._tail(dev, nl, "S", tail_gate, "MTL"), pair]
    if dev.tail.ng - nl:
        strips.append(cml._tail(dev, dev.tail.ng - nl, "S", tail_gate, "MTR"))
    # one jumper left of the row: VB down to the bias track (the tail's VSS columns
    # go down on Metal2), or the self-bias tie of the tail gate to N1
    row = b.row(wf, strips, gate_order=["INP", "INN", tail_gate],
                sd_order=["N1", "O1", "S"], x0=_first_x(1), i_tail=AMP["i_em"])
    if kind == "cml2cmos_da":
        xvb = row.jumper_x("left")
        row.extend_gate_bus(cv, "VB", xvb)
        b.via_stack(BIAS_NET, xvb, row.gate_bus_y["VB"], BIAS_Y, to_m3=True)
    else:
        row.tie_gate_to_sd(cv, "N1", side="left")
    x_cmos = _sites(row.active[2] + CONTENT_MARGIN + RING_ACT_W + RING_INSET)
    sw, xs = _strip(cv, amp_spec(), x_cmos)
    width = round(x_cmos + sw + NTAP_SITES * SITE_W, 6)
    # O1: its drain bus (Metal2) straight on to the mirror's O1 line (the first column);
    # N1: Metal3 over the O1 line to the N1 line
    y = row.sd_bus_y["O1"]
    row.extend_sd_bus(cv, "O1", xs["O1"])
    _m2_vertical(cv, "O1", xs["O1"], y, y)
    y = row.sd_bus_y["N1"]
    xv = snap(x_cmos - RING_INSET)          # Via2 just outside the ring
    row.extend_sd_bus(cv, "N1", xv)
    _m2_vertical(cv, "N1", xs["N1"], y, y)
    _m3_link(cv, "N1", xv, xs["N1"], y, m2=("wide", "tall"))
    mixed_frame(cv, width, (0.0, x_cmos), (x_cmos, width),
                snap(width - NTAP_INSET - NTAP_ACT_W))
    for net in ("INP", "INN"):
        _gate_pin(cv, row, net)
    cv.cell.devices = dev
    return cv


def cml2cmos_da(name: str | None = None) -> Canvas:
    """CML-to-CMOS converter: differential amplifier (NMOS pair, tail on VB, PMOS
    mirror load) and two inverters; OUT follows INP."""
    return _cml2cmos("cml2cmos_da", name)


def cml2cmos_sb(name: str | None = None) -> Canvas:
    """Self-biased CML-to-CMOS converter: the amplifier's tail gate on the mirror's
    diode node (no bias input); OUT follows INP."""
    return _cml2cmos("cml2cmos_sb", name)


register(PCellDef("cmos2cml", "CMOS-to-CML converter (mixed cell: inverters + CML buffer)",
                  (cml.tail_param(500, res_kinds=("rppd",)), cml.res_param(("rppd",))),
                  cmos2cml, schematic=_schem.cmos2cml))
register(PCellDef("cml2cmos_da", "CML-to-CMOS converter: differential amplifier + "
                  "inverters (mixed cell, tail on VB)", (), cml2cmos_da,
                  schematic=_schem.cml2cmos_da))
register(PCellDef("cml2cmos_sb", "Self-biased CML-to-CMOS converter (mixed cell, tail on "
                  "the mirror's diode node)", (), cml2cmos_sb,
                  schematic=_schem.cml2cmos_sb))
