"""Nets of a flat layout on its conducting layers, for the gate's geometric checks
(damage planting, LEF/layout consistency): KLayout's LayoutToNetlist with Activ minus
GatPoly (source/drain), GatPoly minus SalBlock and minus the kit's PolyRes marker
(gates and resistor heads: the resistor bodies are cut, rppd under its SalBlock, the
silicided rsil under its PolyRes marker), Cont, Metal1..Metal3 and Via1/Via2, nets named by the pin
texts (datatype 25).  No devices are extracted: this is no LVS.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import tech as t


def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*t.gds_layers[name])


METALS = ("Metal1", "Metal2", "Metal3")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2"}


class Conn:
    """Nets of a flat layout on the conducting layers (see the module doc)."""

    def __init__(self, ly: kdb.Layout, cell: kdb.Cell):
        self.ly, self.cell = ly, cell
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
        mk = {}
        for n in ("Activ", "GatPoly", "SalBlock", "Cont", *METALS, *VIAS.values()):
            mk[n] = l2n.make_layer(_li(ly, n), n)
        diff = mk["Activ"] - mk["GatPoly"]
        from ..primitives.resload import POLYRES_GDS
        polyres = l2n.make_layer(ly.layer(*POLYRES_GDS), "PolyRes")
        poly = mk["GatPoly"] - mk["SalBlock"] - polyres
        l2n.register(diff, "diff")
        l2n.register(poly, "poly")
        self.layers = {"diff": diff, "poly": poly, "Cont": mk["Cont"],
                       **{m: mk[m] for m in METALS}, **{v: mk[v] for v in VIAS.values()}}
        for r in self.layers.values():
            l2n.connect(r)
        l2n.connect(mk["Cont"], diff)
        l2n.connect(mk["Cont"], poly)
        l2n.connect(mk["Cont"], mk["Metal1"])
        for (a, b), v in VIAS.items():
            l2n.connect(mk[a], mk[v])
            l2n.connect(mk[v], mk[b])
        for m in METALS:
            tl = t.textgds_layers[f"{m}.pin"]
            li = ly.find_layer(*tl)
            if li is not None:
                tx = l2n.make_text_layer(li, f"{m}_text")
                l2n.connect(mk[m], tx)
        l2n.extract_netlist()
        self.l2n = l2n
        self.circuit = l2n.netlist().circuit_by_name(cell.name)

    def net(self, name: str):
        n = self.circuit.net_by_name(name)
        if n is None:
            raise KeyError(f"{self.cell.name}: no net {name!r}")
        return n

    def shapes(self, net, layer: str) -> kdb.Region:
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def net_at(self, layer: str, box: kdb.Box):
        """The net of the ``layer`` shape under ``box`` (the first found)."""
        probe = kdb.Region(box)
        for n in self.circuit.each_net():
            if not (self.shapes(n, layer) & probe).is_empty():
                return n
        return None

    def count(self) -> int:
        """Nets with a shape on any conducting layer."""
        return sum(1 for n in self.circuit.each_net()
                   if any(not self.shapes(n, m).is_empty() for m in self.layers))
