"""Drawing helpers on top of PDKMaster: a cell with its circuit and layouter, contacts
whose Metal1 meets the minimum area (rule M1.d), taps, and GDS export.

Every dimension below comes from :mod:`fascil.tech`; nothing here retypes a rule.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from pdkmaster.design.cell import Cell
from pdkmaster.technology import geometry as geo

from .. import tech as t

G = t.GRID


def snap(v: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(v / G) * G, 6)


def snap_up(v: float) -> float:
    return round(math.ceil(v / G - 1e-9) * G, 6)


def half_space(prim) -> float:
    """Distance a shape keeps from a cell edge so that two abutted cells keep
    ``prim``'s minimum spacing (half of it, rounded up to the grid)."""
    return snap_up(prim.min_space / 2)


@dataclass
class Canvas:
    """One PDKMaster cell being drawn: the cell, its circuit and its layouter."""
    cell: Cell
    ckt: object
    layouter: object

    @classmethod
    def new(cls, name: str, nets: list[str], boundary: geo.Rect | None = None) -> "Canvas":
        cell = Cell(name=name, tech=t.tech, cktfab=t.cktfab, layoutfab=t.layoutfab)
        ckt = cell.new_circuit()
        for n in nets:
            ckt.new_net(name=n, external=True)
        layouter = cell.new_circuitlayouter(boundary=boundary)
        return cls(cell, ckt, layouter)

    def net(self, name: str):
        try:
            return self.ckt.nets[name]
        except KeyError:
            return self.ckt.new_net(name=name, external=False)

    # -- wires -----------------------------------------------------------------------
    def rect(self, net: str, layer, left, bottom, right, top, pin: bool = False):
        """A rectangle of a wire layer (Metal1, GatPoly, ...) on ``net``."""
        shape = geo.Rect(left=snap(left), bottom=snap(bottom), right=snap(right), top=snap(top))
        kw = {"pin": layer.pin} if pin else {}
        return self.layouter.add_wire(net=self.net(net), wire=layer, shape=shape, **kw)

    def shape(self, layer, left, bottom, right, top, net: str | None = None):
        """A plain mask shape (NWell, pSD, markers ...)."""
        shape = geo.Rect(left=snap(left), bottom=snap(bottom), right=snap(right), top=snap(top))
        self.layouter.layout.add_shape(layer=layer, net=None if net is None else self.net(net),
                                       shape=shape)

    def via(self, net: str, via, x: float, y: float, **params):
        return self.layouter.add_wire(net=self.net(net), wire=via, x=snap(x), y=snap(y), **params)

    def m1_min_pad(self, net: str, x: float, y: float, horizontal: bool = True):
        """Metal1 pad centred on (x, y) meeting width and minimum area (M1.d)."""
        w = max(t.Cont.width + 2 * t.enclosure(t.Cont, t.Metal1, top=True)[0], t.Metal1.min_width)
        ln = snap_up(max(t.Metal1.min_area / w, t.Cont.width + 2 * 0.05))
        if horizontal:
            self.rect(net, t.Metal1, x - ln / 2, y - w / 2, x + ln / 2, y + w / 2)
        else:
            self.rect(net, t.Metal1, x - w / 2, y - ln / 2, x + w / 2, y + ln / 2)

    def poly_contact(self, net: str, x: float, y: float):
        """GatPoly-to-Metal1 contact with a Metal1 pad of minimum area."""
        self.via(net, t.Cont, x, y, bottom=t.GatPoly)
        self.m1_min_pad(net, x, y)

    def ptap(self, net: str, x: float, y: float, columns: int = 1, rows: int = 1):
        """Substrate tie: p+ Activ (pSD) with contacts to Metal1."""
        return self.via(net, t.Cont, x, y, bottom=t.Activ, bottom_implant=t.pSD,
                        columns=columns, rows=rows)

    def ntap(self, net: str, x: float, y: float, columns: int = 1, rows: int = 1):
        """NWell tie: n+ Activ in NWell with contacts to Metal1."""
        n = self.net(net)
        return self.layouter.add_wire(net=n, wire=t.Cont, x=snap(x), y=snap(y),
                                      bottom=t.Activ, bottom_implant=None,
                                      bottom_well=t.NWell, well_net=n,
                                      columns=columns, rows=rows)

    def label(self, net: str, layer, x: float, y: float, size: float = 0.0):
        """Pin shape + text on ``layer``'s pin layer, so LVS top ports match."""
        s = max(size, layer.min_width) / 2
        self.rect(net, layer, x - s, y - s, x + s, y + s, pin=True)


def insert_gds_extra(kdb_layout, kdb_cell, pdk_cell) -> int:
    """Insert the shapes a cell keeps for layers the PDKMaster tech lacks (e.g. the
    kit's PolyRes 128/0 that its LVS deck needs on rppd/rsil bodies):
    ``pdk_cell.gds_extra`` = {(layer, datatype): [(x0, y0, x1, y1) um, ...]}."""
    import pya

    n = 0
    for (layer, dt), boxes in getattr(pdk_cell, "gds_extra", {}).items():
        li = kdb_layout.layer(layer, dt)
        for b in boxes:
            kdb_cell.shapes(li).insert(pya.DBox(*b))
            n += 1
    return n


def merge_cell_shapes(cell) -> None:
    """Merge the polygons of one KLayout cell layer by layer, keeping its texts
    (other cells of the layout are left alone)."""
    import pya

    ly = cell.layout()
    for li in ly.layer_indexes():
        shapes = cell.shapes(li)
        if shapes.is_empty():
            continue
        texts = [s.text for s in shapes.each() if s.is_text()]
        region = pya.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)
        for tx in texts:
            shapes.insert(tx)


def export_gds(cells, path: Path | str, top: str | None = None):
    """Write PDKMaster cells to one GDS (pin texts on the kit's text layers)."""
    from pdkmaster.io.klayout import export2db
    import klayout.db as kdb

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    for c in cells if isinstance(cells, (list, tuple)) else [cells]:
        export2db(c, pya_layout=layout, gds_layers=t.gds_layers,
                  textgds_layers=t.textgds_layers, add_pin_label=True, merge=True)
        insert_gds_extra(layout, layout.cell(c.name), c)
    layout.write(str(path))
    return layout
