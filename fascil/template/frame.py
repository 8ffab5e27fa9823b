"""Draw the template's fixed parts into a :class:`fascil.layout.Canvas`:
rails, the ptap ring, the bias track and the pins (current-mode cells); the NWell
band with its ntap strip (cells with a CMOS half)."""
from __future__ import annotations

from pdkmaster.technology import geometry as geo

from .. import tech as t
from ..layout import Canvas, snap
from . import (BIAS_NET, BIAS_W, BIAS_Y, HEIGHT, NTAP_ACT_W, NTAP_INSET, NTAP_TOP,
               NWELL_TOP, NWELL_Y, RAIL_IN, RING_ACT_W, RING_INSET, RING_M1_W, RING_TOP, check_width)


def _tap_bar(cv: Canvas, net: str, left, bottom, right, top, *, kind: str):
    """A contacted tap bar whose Activ is exactly (left, bottom, right, top)."""
    n = cv.net(net)
    w, h = snap(right - left), snap(top - bottom)
    enc = "wide" if w >= h else "tall"
    kw = dict(bottom=t.Activ, bottom_width=w, bottom_height=h, bottom_enclosure=enc)
    if kind == "p":
        kw["bottom_implant"] = t.pSD
    else:
        kw.update(bottom_implant=None, bottom_well=t.NWell, well_net=n)
    lay = cv.layouter.wire_layout(net=n, wire=t.Cont, **kw)
    b = lay.bounds(mask=t.Activ.mask)
    cv.layouter.place(lay, x=snap(left - b.left), y=snap(bottom - b.bottom))
    # Metal1 along the bar, centred on the contacts
    if w >= h:
        yc = (bottom + top) / 2
        cv.rect(net, t.Metal1, left, yc - RING_M1_W / 2, right, yc + RING_M1_W / 2)
    else:
        xc = (left + right) / 2
        cv.rect(net, t.Metal1, xc - RING_M1_W / 2, bottom, xc + RING_M1_W / 2, top)


def draw_rails(cv: Canvas, width: float, vdd: str = "VDD", vss: str = "VSS"):
    cv.rect(vss, t.Metal1, 0.0, 0.0, width, RAIL_IN)
    cv.rect(vdd, t.Metal1, 0.0, HEIGHT - RAIL_IN, width, HEIGHT)
    # pins on the in-cell half of each rail
    cv.rect(vss, t.Metal1, 0.0, 0.0, width, RAIL_IN, pin=True)
    cv.rect(vdd, t.Metal1, 0.0, HEIGHT - RAIL_IN, width, HEIGHT, pin=True)


def draw_nwell_band(cv: Canvas, width: float, vdd: str = "VDD", ntap: bool = True):
    """NWell over the upper half, full width; ntap strip tied to the VDD rail."""
    cv.shape(t.NWell, 0.0, NWELL_Y, width, NWELL_TOP, net=vdd)
    if ntap:
        bottom = NTAP_TOP - NTAP_ACT_W
        _tap_bar(cv, vdd, NTAP_INSET, bottom, width - NTAP_INSET, NTAP_TOP, kind="n")
        # join the strip's Metal1 to the rail
        yc = (bottom + NTAP_TOP) / 2
        cv.rect(vdd, t.Metal1, NTAP_INSET, yc, width - NTAP_INSET, HEIGHT - RAIL_IN)


def draw_ptap_ring(cv: Canvas, width: float, vss: str = "VSS", top_gaps=()):
    """ptap ring to ground around the inside of a current-mode cell; ``top_gaps``:
    x intervals where supply straps cross the ring's top side in Metal1."""
    from ..primitives.guardring import draw_ring

    x0, x1 = RING_INSET, width - RING_INSET
    y0, y1 = RING_INSET, RING_TOP
    a = RING_ACT_W
    draw_ring(cv, (x0 + a, y0 + a, x1 - a, y1 - a), kind="p", net=vss, label=False,
              top_gaps=top_gaps)
    # the bottom side joins the VSS rail
    cv.rect(vss, t.Metal1, x0, RAIL_IN / 2, x1, y0 + a / 2)


def draw_bias_track(cv: Canvas, width: float, net: str = BIAS_NET):
    cv.rect(net, t.Metal3, 0.0, BIAS_Y - BIAS_W / 2, width, BIAS_Y + BIAS_W / 2)
    cv.rect(net, t.Metal3, 0.0, BIAS_Y - BIAS_W / 2, width, BIAS_Y + BIAS_W / 2, pin=True)


def current_mode_frame(name: str, width: float, nets: list[str]) -> Canvas:
    """A new canvas holding the full current-mode template of ``width`` um."""
    width = check_width(width)
    nets = list(dict.fromkeys(["VDD", "VSS", BIAS_NET, *nets]))
    cv = Canvas.new(name, nets, boundary=geo.Rect(left=0.0, bottom=0.0, right=width,
                                                  top=HEIGHT))
    draw_rails(cv, width)
    draw_ptap_ring(cv, width)
    draw_bias_track(cv, width)
    return cv
