"""Planted damage: edits of *copies* of built layouts with
klayout.db, never of the sources.  Each edit is checked here to have done what it says
(the connectivity changed the way it should) before any sign-off check sees it, so a
damage that is "not caught" cannot be a damage that was never planted.

Shapes are found by net with :class:`fascil.verify.conn.Conn` (it only serves to
find shapes and to confirm an edit; it is no LVS).

The damages (name -> function, the cell, and the checks that must catch it) are in
:data:`DAMAGES`.
"""
from __future__ import annotations

import os
import threading
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech as t
from .arccheck import POINT as ARC_POINT
from .conn import Conn
from .verdict import MODEL_MISMATCH, OUTPUT_STUCK
from .xor import KIT_GDS

DBU = 0.001


def _um(v: float) -> int:
    return round(v / DBU)


# --- reading / writing ------------------------------------------------------------------
def read_flat(gds: Path, top: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else None
    if cell is None:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{gds}: expected one top cell, found {[c.name for c in tops]}")
        cell = tops[0]
    cell.flatten(True)
    return ly, cell


def _aside(out: Path) -> Path:
    """A file beside ``out`` for this process and thread: a copy is written there and
    renamed onto ``out``, so that a check reading ``out`` meanwhile (test workers plant
    the same damage for their own checks) sees a whole file, the old or the new."""
    return out.with_name(f".{out.stem}.{os.getpid()}.{threading.get_ident()}{out.suffix}")


def write(ly: kdb.Layout, cell: kdb.Cell, out: Path, name: str | None = None) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if name:
        cell.name = name
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.add_cell(cell.cell_index())
    tmp = _aside(out)
    ly.write(str(tmp), opts)
    os.replace(tmp, out)
    return out


def write_text(out: Path, text: str) -> Path:
    """``text`` into ``out``, written aside and renamed (see :func:`write`)."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = _aside(out)
    tmp.write_text(text)
    os.replace(tmp, out)
    return out


def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*t.gds_layers[name])


def region(ly: kdb.Layout, cell: kdb.Cell, name: str) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(_li(ly, name)))


def replace(ly: kdb.Layout, cell: kdb.Cell, name: str, reg: kdb.Region):
    li = _li(ly, name)
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg)


# --- the edits ---------------------------------------------------------------------------
def spacing_cut(src: Path, out: Path, layer: str = "Metal1", gap: float = 0.10,
                top: str | None = None) -> dict:
    """Move a ``layer`` edge towards its neighbour until ``gap`` (below the rule) is
    left: the first pair of parallel facing edges of two different polygons (scan
    order), at least 0.2 um long in projection, whose gap is free of other shapes."""
    ly, cell = read_flat(src, top)
    rule = t.min_space(t.prims[layer])
    if gap >= rule:
        raise ValueError(f"gap {gap} um is not below the {layer} rule {rule} um")
    reg = region(ly, cell, layer).merged()
    pairs = reg.space_check(_um(rule + 0.1), False, kdb.Region.Projection,
                            min_projection=_um(0.2))
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        d = ep.distance()
        if d < _um(rule):
            continue
        if e1.dy() == 0 and e2.dy() == 0:
            lo = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
            hi = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
            sign = 1 if e2.y1 > e1.y1 else -1
            y_end = e2.y1 - sign * _um(gap)
            bump = kdb.Box(lo, min(e1.y1, y_end), hi, max(e1.y1, y_end))
        elif e1.dx() == 0 and e2.dx() == 0:
            lo = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
            hi = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
            sign = 1 if e2.x1 > e1.x1 else -1
            x_end = e2.x1 - sign * _um(gap)
            bump = kdb.Box(min(e1.x1, x_end), lo, max(e1.x1, x_end), hi)
        else:
            continue
        if hi - lo < _um(0.2):
            continue
        inner = kdb.Region(bump.enlarged(-1, -1))
        if not (inner & reg).is_empty():
            continue                # something in the gap: not a clean facing pair
        cell.shapes(_li(ly, layer)).insert(bump)
        write(ly, cell, out)
        return {"layer": layer, "rule_um": rule, "gap_um": gap,
                "moved_edge": str(e1.transformed(kdb.CplxTrans(DBU))),
                "bump": str(bump.to_dtype(DBU)), "was_um": d * DBU}
    raise ValueError(f"{src}: no facing {layer} edges to move")


def remove_gate_contacts(src: Path, out: Path, net: str, top: str | None = None) -> dict:
    """Remove every Cont joining net ``net``'s Metal1 to a gate (GatPoly outside
    resistors): on a one-finger input the only contact of the gate node."""
    ly, cell = read_flat(src, top)
    c = Conn(ly, cell)
    gates = c.layers["poly"]
    cuts = c.shapes(c.net(net), "Cont").interacting(gates)
    if cuts.is_empty():
        raise ValueError(f"{src}: net {net} has no gate contact")
    replace(ly, cell, "Cont", region(ly, cell, "Cont") - cuts)
    _confirm_split(src, ly, cell, c)
    write(ly, cell, out)
    return {"net": net, "contacts_removed": cuts.count()}


def remove_load_contacts(src: Path, out: Path, net: str, top: str | None = None) -> dict:
    """Remove the contacts of the load-resistor head on net ``net`` (the head's one
    contact row: its only connection)."""
    ly, cell = read_flat(src, top)
    c = Conn(ly, cell)
    res_poly = region(ly, cell, "GatPoly").merged().interacting(region(ly, cell, "SalBlock"))
    cuts = c.shapes(c.net(net), "Cont").interacting(res_poly)
    if cuts.is_empty():
        raise ValueError(f"{src}: net {net} reaches no resistor head")
    heads = res_poly.interacting(cuts)
    if heads.count() != 1:
        raise ValueError(f"{src}: net {net} reaches {heads.count()} resistors, want one")
    replace(ly, cell, "Cont", region(ly, cell, "Cont") - cuts)
    _confirm_split(src, ly, cell, c)
    write(ly, cell, out)
    return {"net": net, "contacts_removed": cuts.count(),
            "resistor": str(heads.bbox().to_dtype(DBU))}


def _row_strips(ly, cell) -> list[kdb.Box]:
    """The MOS row's diffusion strips (Activ under GatPoly), left to right."""
    act = region(ly, cell, "Activ").merged()
    strips = act.interacting(region(ly, cell, "GatPoly").merged() & act)
    return sorted((p.bbox() for p in strips.each()), key=lambda b: b.left)


def cut_between_strips(src: Path, out: Path, first: int = 0, layer: str = "Metal2",
                       top: str | None = None) -> dict:
    """Cut the ``layer`` shape(s) that cross the gap between row strips ``first`` and
    ``first + 1`` (the sampling tail's drain bus to the pair's sources: the tail node)."""
    ly, cell = read_flat(src, top)
    strips = _row_strips(ly, cell)
    a, b = strips[first], strips[first + 1]
    if b.left <= a.right:
        raise ValueError(f"{src}: strips {first} and {first + 1} touch")
    reg = region(ly, cell, layer)
    band = kdb.Box(a.right + _um(0.05), cell.bbox().bottom, b.left - _um(0.05), cell.bbox().top)
    crossing = reg.merged().interacting(kdb.Region(band))
    crossing = kdb.Region([p for p in crossing.each()
                           if p.bbox().left < band.left and p.bbox().right > band.right])
    if crossing.count() != 1:
        raise ValueError(f"{src}: {crossing.count()} {layer} shapes cross the gap, want one")
    c0 = Conn(ly, cell)
    before = c0.count()
    replace(ly, cell, layer, reg - kdb.Region(band))
    after = Conn(ly, cell).count()
    if after != before + 1:
        raise AssertionError(f"{src}: cut left {after} nets (was {before}): not a cut")
    write(ly, cell, out)
    return {"layer": layer, "gap": str(band.to_dtype(DBU)), "nets": [before, after]}


def _confirm_split(src, ly, cell, before: Conn):
    after = Conn(ly, cell)
    if after.count() <= before.count():
        raise AssertionError(f"{src}: the edit disconnected nothing")


@dataclass
class _Finger:
    poly: kdb.Polygon
    cut: kdb.Region      # its contact(s) on the bus
    pad: kdb.Box         # poly landing around the cut
    stem: tuple[int, int]  # x range of the finger above the pad


def _fingers(c: Conn, ly, cell, net: str) -> list[_Finger]:
    gates = region(ly, cell, "GatPoly").merged() - region(ly, cell, "SalBlock")
    cuts = c.shapes(c.net(net), "Cont").interacting(gates)
    out = []
    for p in gates.interacting(cuts).each():
        pr = kdb.Region(p)
        cut = cuts & pr
        cb = cut.bbox()
        bb = p.bbox()
        # landing: the poly from the finger's bottom end up to as far above the cut
        # as it reaches below it (the pad is drawn around the cut)
        enc = cb.bottom - bb.bottom
        if enc < 0 or enc > _um(0.3):
            raise ValueError(f"{net}: gate contact at {cb} is not at its finger's bottom end")
        pad = (pr & kdb.Region(kdb.Box(bb.left, bb.bottom, bb.right, cb.top + enc))).bbox()
        above = (pr & kdb.Region(kdb.Box(bb.left, pad.top, bb.right, pad.top + _um(0.1)))).bbox()
        out.append(_Finger(p, cut, pad, (above.left, above.right)))
    if not out:
        raise ValueError(f"net {net}: no gate fingers")
    return out


def _bus_band(c: Conn, net: str, f: _Finger) -> tuple[int, int]:
    """y range of net ``net``'s Metal1 bus at a contact of finger ``f``."""
    cb = f.cut.bbox()
    m1 = c.shapes(c.net(net), "Metal1")
    at = m1 & kdb.Region(kdb.Box(cb.center().x - 1, cb.bottom, cb.center().x + 1, cb.top))
    col = m1 & kdb.Region(kdb.Box(cb.center().x - 1, cb.bottom - _um(2), cb.center().x + 1,
                                  cb.top + _um(2)))
    if at.is_empty():
        raise ValueError(f"{net}: no Metal1 over its gate contact")
    # the bus is the horizontal shape through the cut: its extent at the cut's x
    hb = [p.bbox() for p in col.each() if p.bbox().contains(cb.center())]
    b = min(hb, key=lambda x: x.height())
    return b.bottom, b.top


def _move(fingers: list[_Finger], dy: int, poly: kdb.Region) -> tuple[kdb.Region, kdb.Region,
                                                                        kdb.Region]:
    """New poly of the moved fingers, the cuts removed and the cuts added."""
    new_poly, old_cuts, new_cuts = kdb.Region(), kdb.Region(), kdb.Region()
    for f in fingers:
        pad = f.pad.moved(0, dy)
        pr = kdb.Region(f.poly)
        if dy < 0:          # down: a stem from the new landing up to the old one
            stem = kdb.Box(f.stem[0], pad.top - 1, f.stem[1], f.pad.bottom + 1)
            pr = pr + kdb.Region(stem) + kdb.Region(pad)
        else:               # up: drop what is below the new landing
            bb = f.poly.bbox()
            pr = (pr - kdb.Region(kdb.Box(bb.left - 1, bb.bottom - 1, bb.right + 1,
                                          pad.bottom))) + kdb.Region(pad)
        new_poly += pr
        old_cuts += f.cut
        new_cuts += f.cut.moved(0, dy)
    return new_poly.merged(), old_cuts, new_cuts


def _clear_of(new: kdb.Region, others: kdb.Region, space: float, what: str):
    bad = new.sized(_um(space) - 1) & others
    if not bad.is_empty():
        raise ValueError(f"{what}: the rewiring would come within {space} um of another "
                         f"shape at {bad.bbox().to_dtype(DBU)}")


def swap_gate_nets(src: Path, out: Path, pairs: list[tuple[str, str]],
                   top: str | None = None) -> dict:
    """Rewire gate inputs: for each (a, b), the fingers of a's gate bus move to b's bus
    and b's to a's (poly landings and contacts moved up or down to the other bus
    level, each bus stretched along to reach its new fingers).  The pin texts stay:
    afterwards pin a drives what b drove and the other way round."""
    ly, cell = read_flat(src, top)
    c = Conn(ly, cell)
    poly_all = region(ly, cell, "GatPoly").merged()
    m1_all = region(ly, cell, "Metal1").merged()
    cont_all = region(ly, cell, "Cont")
    moved_poly, drop_poly, old_cuts, new_cuts, bus_ext = (kdb.Region() for _ in range(5))
    report = {}
    for a, b in pairs:
        fa, fb = _fingers(c, ly, cell, a), _fingers(c, ly, cell, b)
        ya, yb = _bus_band(c, a, fa[0]), _bus_band(c, b, fb[0])
        for fs, (src_net, dst_net, y_from, y_to) in ((fa, (a, b, ya, yb)),
                                                     (fb, (b, a, yb, ya))):
            dy = y_to[0] - y_from[0]
            p, oc, nc = _move(fs, dy, poly_all)
            moved_poly += p
            drop_poly += kdb.Region([f.poly for f in fs])
            old_cuts += oc
            new_cuts += nc
            xs = [f.pad.left for f in fs] + [f.pad.right for f in fs]
            bus = c.shapes(c.net(dst_net), "Metal1")
            enc = _um(0.05)
            # the bus at its level, stretched to span its old extent and the new fingers
            own = (bus & kdb.Region(kdb.Box(-10**9, y_to[0], 10**9, y_to[1]))).bbox()
            ext = kdb.Region(kdb.Box(min(min(xs) - enc, own.left), y_to[0],
                                     max(max(xs) + enc, own.right), y_to[1]))
            bus_ext += ext - bus
            report[f"{src_net}->{dst_net}"] = len(fs)
    others_m1 = m1_all - m1_all.interacting(bus_ext)
    _clear_of(bus_ext, others_m1, t.min_space(t.Metal1), "Metal1")
    new_poly_all = (poly_all - drop_poly) + moved_poly
    others_poly = poly_all - drop_poly
    _clear_of(moved_poly, others_poly, t.min_space(t.GatPoly), "GatPoly")
    replace(ly, cell, "GatPoly", new_poly_all.merged())
    replace(ly, cell, "Cont", (cont_all - old_cuts) + new_cuts)
    replace(ly, cell, "Metal1", region(ly, cell, "Metal1") + bus_ext)
    # confirm: every moved finger's new cut is on the other net now
    after = Conn(ly, cell)
    for a, b in pairs:
        cuts_a = after.shapes(after.net(a), "Cont").interacting(after.layers["poly"])
        if not (cuts_a & old_cuts).is_empty() or (cuts_a & new_cuts).is_empty():
            raise AssertionError(f"{src}: net {a} still holds its own gate contacts "
                                 f"({(cuts_a & old_cuts).count()} of {cuts_a.count()})")
    write(ly, cell, out)
    return report


def cover(src: Path, out: Path, layer: str, top: str | None = None) -> dict:
    """Cover the whole cell with ``layer``.  With ThickGateOx every MOS extracts as a
    thick-oxide (hv) device, whose model the benches' lv decks do not load: ngspice
    errors on the deck, a bench that cannot run (the crash tests/test_damage_crash.py
    plants into the damage checks; not a damage of DAMAGES)."""
    ly, cell = read_flat(src, top)
    box = cell.bbox()
    cell.shapes(_li(ly, layer)).insert(box)
    write(ly, cell, out)
    return {"layer": layer, "box": str(box.to_dtype(DBU))}


# --- kit copies (for the XOR check's planted case) ------------------------------------------
def plant_kit_copy(kit_gds: Path, kit_cell: str, out: Path, name: str) -> Path:
    """The kit cell ``kit_cell``, flattened, under our name ``name``."""
    ly, cell = read_flat(kit_gds, kit_cell)
    return write(ly, cell, out, name)


def plant_kit_beside(ours: Path, kit_gds: Path, kit_cell: str, out: Path,
                     dx: float) -> Path:
    """Our layout with the kit cell placed ``dx`` um right of our layout's right edge
    (flat, one top cell under our name)."""
    ly, cell = read_flat(ours)
    right = cell.bbox().right
    kly = kdb.Layout()
    kly.read(str(kit_gds))
    kc = kly.cell(kit_cell)
    if kc is None:
        raise KeyError(f"no {kit_cell} in {kit_gds}")
    tmp = ly.create_cell(kit_cell)
    tmp.copy_tree(kc)
    cell.insert(kdb.CellInstArray(tmp.cell_index(), kdb.Trans(right + _um(dx), 0)))
    cell.flatten(True)
    # the window stays ours: the kit's placement boundary (189/4) is not brought along
    li = ly.find_layer(t.gds_layers["prBoundary"][0], 4)
    if li is not None:
        cell.shapes(li).clear()
    return write(ly, cell, out)


# --- view copies (LEF, Liberty) -------------------------------------------------------------
def move_lef_pin(src: Path, out: Path, macro: str, pin: str, dx: float) -> dict:
    """Copy of LEF ``src`` with the first RECT of ``macro``'s pin ``pin`` moved by
    ``dx`` um in x."""
    import re
    text = Path(src).read_text()
    m = re.search(rf"^MACRO {re.escape(macro)}\n.*?^END {re.escape(macro)}$", text, re.S | re.M)
    if not m:
        raise KeyError(f"{src}: no MACRO {macro}")
    body = m.group(0)
    p = re.search(rf"^  PIN {re.escape(pin)}\n.*?^  END {re.escape(pin)}$", body, re.S | re.M)
    if not p:
        raise KeyError(f"{src}: {macro} has no PIN {pin}")
    r = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", p.group(0))
    x1, y1, x2, y2 = (float(v) for v in r.groups())
    new = f"RECT {x1 + dx:.3f} {y1:g} {x2 + dx:.3f} {y2:g} ;"
    pin_text = p.group(0)[:r.start()] + new + p.group(0)[r.end():]
    body2 = body[:p.start()] + pin_text + body[p.end():]
    write_text(out, text[:m.start()] + body2 + text[m.end():])
    return {"macro": macro, "pin": pin, "was": r.group(0), "now": new}


def scale_lib_value(src: Path, out: Path, cell: str, key: str, point: tuple[int, int],
                    factor: float) -> dict:
    """Copy of Liberty ``src`` with one entry of ``cell``'s ``key`` table scaled."""
    from .arccheck import table_rows
    text = Path(src).read_text()
    a, b = table_rows(text, cell, key)[point[0]]
    vals = [v.strip() for v in text[a:b].split(",")]
    old = float(vals[point[1]])
    vals[point[1]] = f"{old * factor:.5f}"
    write_text(out, text[:a] + ", ".join(vals) + text[b:])
    return {"cell": cell, "key": key, "point": point, "was": old, "now": old * factor}


# --- the catalogue of damages -----------------------------------------------------------
@dataclass(frozen=True)
class Damage:
    name: str
    cell: str
    what: str                       # one line for the summary
    catches: tuple[str, ...]        # the checks that must catch it
    issue: str
    edit: object = field(repr=False, default=None)   # (source file, out) -> dict
    #: what is copied and damaged: the cell's layout (as its checks read it: the LVS
    #: layout, tapless cells flattened between taps), a committed view, or the kit
    source: str = "layout"          # layout | lef | lib | kit (the kit's GDS)
    #: per check of ``catches`` judged in fascil.verify.verdict, the planted fault it
    #: must show: "drc" the rule(s) broken; "lvs" regular expressions each matching a
    #: line of the LVS cross-reference's mismatch list (fascil.verify.lvs: "net
    #: <layout>/<reference>", "pin ...", "device ..."); "sim" the symptom of the bench
    #: (verdict.MODEL_MISMATCH, verdict.OUTPUT_STUCK)
    sees: dict = field(default_factory=dict, compare=False, hash=False)


KIT_CELL = "sg13g2_inv_1"
#: the current-mode damages' simulation symptom: the outputs no longer follow the model
_MODEL = {"sim": (MODEL_MISMATCH,)}

DAMAGES: list[Damage] = [
    Damage("m1_space", "cml_buf_500u", "a Metal1 edge moved to 0.10 um of its neighbour",
           ("drc",), "8", lambda s, o: spacing_cut(s, o, "Metal1", 0.10),
           sees={"drc": ("M1.b",)}),
    Damage("gate_contact", "fascil_inv_x1", "the only contact of input A's gate removed",
           ("lvs", "sim"), "8", lambda s, o: remove_gate_contacts(s, o, "A"),
           # LVS: reference pin A pairs with no layout pin, its net with the floating
           # gate; the arc bench: Y does not switch with A
           sees={"lvs": (r"pin -/A", r"net \$\d+/A"), "sim": (OUTPUT_STUCK,)}),
    Damage("swap_d_ck", "cml_dlatch_1000u", "inputs D and CK swapped (gate fingers rewired)",
           ("lvs", "sim"), "8", lambda s, o: swap_gate_nets(s, o, [("D", "CK")]),
           # LVS pairs the layout's CK net with the reference's D and the other way
           sees={"lvs": ("net CK/D", "net D/CK"), **_MODEL}),
    Damage("tail_cut", "cml_dlatch_1000u", "tail node S1 cut (Metal2 bus, tail to pair)",
           ("lvs", "sim"), "8, 11.3", lambda s, o: cut_between_strips(s, o, 0),
           # LVS: S1 pairs with a layout net that misses the tail, and the sampling pair
           # on it (M1, M2) is unmatched
           sees={"lvs": (r"net \$\d+/S1", r"device \$\d+/1", r"device \$\d+/2"),
                 **_MODEL}),
    Damage("clock_data_pairs", "cml_dlatch_1000u",
           "clock and data pairs exchanged: CK/CKN drive the sampling pair, D/DN the tails",
           ("lvs", "sim"), "11.3",
           lambda s, o: swap_gate_nets(s, o, [("D", "CK"), ("DN", "CKN")]),
           sees={"lvs": ("net CK/D", "net D/CK", "net CKN/DN", "net DN/CKN"), **_MODEL}),
    Damage("load_contact", "cml_dlatch_1000u", "the contacts of load RP's Q head removed",
           ("lvs", "sim"), "11.3", lambda s, o: remove_load_contacts(s, o, "Q"),
           # LVS: net Q and the load RP are unmatched
           sees={"lvs": ("net Q/Q", r"device \$\d+/P"), **_MODEL}),
    Damage("lef_pin_moved", "fascil_inv_x1", "LEF pin A's rect moved 0.5 um off its shape",
           ("lef",), "8", lambda s, o: move_lef_pin(s, o, "fascil_inv_x1", "A", 0.5),
           source="lef"),
    Damage("lib_delay_halved", "fascil_inv_x1", "Liberty cell_rise halved at the checked point",
           ("arc",), "8", lambda s, o: scale_lib_value(s, o, "fascil_inv_x1", "cell_rise",
                                                        ARC_POINT, 0.5), source="lib"),
    Damage("kit_copy", "fascil_inv_x1", f"kit {KIT_CELL} copied under our name",
           ("xor",), "8", lambda s, o: plant_kit_copy(s, KIT_CELL, o, "fascil_inv_x1"),
           source="kit"),
    Damage("kit_beside", "cml_buf_500u",
           f"kit {KIT_CELL} placed 1.13 um right of our cell's right edge, off the site grid",
           ("xor",), "8", lambda s, o: plant_kit_beside(s, KIT_GDS, KIT_CELL, o, 1.13)),
]


def by_name(name: str) -> Damage:
    for d in DAMAGES:
        if d.name == name:
            return d
    raise KeyError(f"no damage {name!r}; known: {[d.name for d in DAMAGES]}")
