"""Wrap a drawn primitive in its guard ring and tie its supply bus to the ring."""
from __future__ import annotations

from .. import tech as t
from ..layout import Canvas
from ..template import RING_ACT_W
from .guardring import Ring, ring_around


def wrap_in_ring(cv: Canvas, kind: str = "p", net: str = "VSS", row=None) -> Ring:
    """Guard ring (``kind`` "p": ptap on VSS, "n": ntap on VDD) around what ``cv``
    holds.  An n ring's NWell also covers its inside (the PMOS bulk).  When ``row`` (a
    drawn :class:`MosRow`) has a source/drain bus on ``net``, that Metal2 bus is
    stretched to the ring's left and right sides and dropped onto them with Via1."""
    ring = ring_around(cv, kind=kind, net=net)
    if kind == "n":
        cv.shape(t.NWell, *ring.extent, net=net)
    if row is not None and net in row.sd_bus_y:
        y = row.sd_bus_y[net]
        for x in (ring.outer[0] + RING_ACT_W / 2, ring.outer[2] - RING_ACT_W / 2):
            row.extend_sd_bus(cv, net, x)
            cv.via(net, t.Via1, x, y, bottom_enclosure="tall", top_enclosure="wide")
    return ring
