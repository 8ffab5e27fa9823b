"""Two CDL netlists compared as netlists, not as text: KLayout's SPICE reader and
:class:`klayout.db.NetlistComparer`.

The kit's devices are subcircuit models (``M.. d g s b sg13_lv_nmos w= l= ng= m=``,
``R.. a b sub rppd w= l= b= m=``); :class:`CdlReader` reads them as devices instead:

* an ``M`` line as a four-terminal MOS (``DeviceClassMOS4Transistor``: source and drain
  swappable, as in the kit LVS) of the class named after its model, with W and L in um,
  its fingers NG and its multiplier M;
* an ``R`` line with three nets and a model (the kit's resistors, third terminal the
  substrate) as a resistor with bulk (``DeviceClassResistorWithBulk``: its two ends
  swappable) of the class named after its model, W and L in um, M.

Each device class compares W and L to :data:`TOL_UM` (half the 0.01 um step the CDL
files write, so a change of 0.01 um is a difference) and NG and M exactly; a device of
another model is another class, a difference.  Devices are not combined (a device split
in two is a difference).  The comparer checks connectivity; :func:`compare_cdl` also
checks the top circuit's port names and order, which the comparer does not (it pairs
ports by their nets).  The fingers are compared here because the kit LVS does not
compare them: the drawn cml_div2_750u_rsil matches, in the kit LVS, a schematic whose
clocked tails have one finger more (W and L differences it does report).

    compare_cdl(a, b, top) -> list[str]        # [] when equal
"""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

import klayout.db as kdb

#: W and L: allowed difference (um), half the 0.01 um step of the CDL files
TOL_UM = 0.005
#: parameters read but not compared (diffusion areas and perimeters, the resistors'
#: bend count ``b``)
IGNORED = {"AS", "AD", "PS", "PD", "B"}


class CdlError(ValueError):
    """A CDL line the reader does not take (an element other than M, R and X, a wrong
    number of nets, an unknown parameter)."""


class CdlReader(kdb.NetlistSpiceReaderDelegate):
    """SPICE reader delegate for the kit's CDL: ``M`` and ``R`` lines as devices of
    their model's class (module docstring); every other element is refused."""

    def parse_element(self, s: str, element: str):
        if element == "X":
            return super().parse_element(s, element)
        if element not in ("M", "R"):
            raise CdlError(f"element {element}: only M and R lines (and X calls) are read")
        comp = self.parse_element_components(s)
        nets, model = list(comp.strings[:-1]), comp.strings[-1] if comp.strings else ""
        want = 4 if element == "M" else 3
        if len(nets) != want:
            raise CdlError(f"{element} line '{s.strip()}': {want} nets and a model expected")
        unknown = set(comp.parameters) - {"W", "L", "NG", "M"} - IGNORED
        if element == "R":
            unknown.discard("R")
        if unknown or "W" not in comp.parameters or "L" not in comp.parameters:
            raise CdlError(f"{element} line '{s.strip()}': needs W and L, takes NG, M "
                           f"(unknown: {sorted(unknown)})")
        data = kdb.ParseElementData()
        data.net_names = nets
        data.model_name = model
        data.parameters = comp.parameters
        data.value = 0.0
        return data

    def element(self, circuit, element, name, model, value, nets, params) -> bool:
        cls = _device_class(circuit.netlist(), element, model)
        dev = circuit.create_device(cls, element + name)     # the CDL's name (M1, RP)
        # SPICE order: d g s b (MOS), a b substrate (resistor)
        order = ("D", "G", "S", "B") if element == "M" else ("A", "B", "W")
        for term, net in zip(order, nets):
            dev.connect_terminal(cls.terminal_id(term), net)
        dev.set_parameter("W", round(params["W"] * 1e6, 6))
        dev.set_parameter("L", round(params["L"] * 1e6, 6))
        dev.set_parameter("M", params.get("M", 1.0))
        if element == "M":
            dev.set_parameter("NG", params.get("NG", 1.0))
        return True


def _device_class(netlist: kdb.Netlist, element: str, model: str) -> kdb.DeviceClass:
    cls = netlist.device_class_by_name(model)
    if cls is not None:
        kind = "MOS" if isinstance(cls, kdb.DeviceClassMOS4Transistor) else "R"
        if kind != ("MOS" if element == "M" else "R"):
            raise CdlError(f"model {model}: used on both M and R lines")
        return cls
    if element == "M":
        cls = kdb.DeviceClassMOS4Transistor()
        cls.add_parameter(kdb.DeviceParameterDefinition("NG", "fingers", 1.0, True))
    else:
        cls = kdb.DeviceClassResistorWithBulk()
    cls.add_parameter(kdb.DeviceParameterDefinition("M", "multiplier", 1.0, True))
    cls.name = model
    eq = (kdb.EqualDeviceParameters(cls.parameter_id("W"), TOL_UM, 0.0)
          + kdb.EqualDeviceParameters(cls.parameter_id("L"), TOL_UM, 0.0)
          + kdb.EqualDeviceParameters(cls.parameter_id("M"), 0.0, 0.0))
    if element == "M":
        eq += kdb.EqualDeviceParameters(cls.parameter_id("NG"), 0.0, 0.0)
    cls.equal_parameters = eq
    netlist.add(cls)
    return cls


def read_cdl(src: str | Path) -> kdb.Netlist:
    """A CDL file (a :class:`~pathlib.Path`, or a ``str`` naming an existing file) or CDL
    text, read with :class:`CdlReader`."""
    nl = kdb.Netlist()
    reader = kdb.NetlistSpiceReader(CdlReader())
    if isinstance(src, Path) or ("\n" not in src and Path(src).is_file()):
        nl.read(str(src), reader)
        return nl
    fd, tmp = tempfile.mkstemp(suffix=".cdl")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(src)
        nl.read(tmp, reader)
    finally:
        os.unlink(tmp)
    return nl


def ports(netlist: kdb.Netlist, top: str) -> list[str]:
    """Port names of circuit ``top``, in order."""
    return [p.name() for p in _circuit(netlist, top).each_pin()]


def _circuit(netlist: kdb.Netlist, top: str) -> kdb.Circuit:
    c = netlist.circuit_by_name(top) or netlist.circuit_by_name(top.upper())
    if c is None:
        raise CdlError(f"no circuit {top} (has: {[x.name for x in netlist.each_circuit()]})")
    return c


def _keep_only(netlist: kdb.Netlist, top: kdb.Circuit) -> None:
    """Remove every circuit that ``top`` does not call (directly or below)."""
    keep, todo = set(), [top]
    while todo:
        c = todo.pop()
        if c.name in keep:
            continue
        keep.add(c.name)
        todo += [sc.circuit_ref() for sc in c.each_subcircuit()]
    for c in [c for c in netlist.each_circuit() if c.name not in keep]:
        netlist.remove(c)


def _dev(d) -> str:
    if d is None:
        return "-"
    cls = d.device_class()
    pars = " ".join(f"{p.name}={d.parameter(p.name):g}" for p in cls.parameter_definitions()
                    if p.name in ("W", "L", "NG", "M"))
    nets = " ".join(f"{t.name}:{_net(d.net_for_terminal(t.id()))}"
                    for t in cls.terminal_definitions())
    return f"{d.expanded_name()} {cls.name} ({nets}; {pars})"


def _net(n) -> str:
    return "-" if n is None else n.expanded_name()


def compare_cdl(a: str | Path, b: str | Path, top: str) -> list[str]:
    """Differences between CDL ``a`` and ``b`` (file paths or CDL text) in circuit ``top``
    and the circuits it calls: port names and order of ``top``, then what
    :class:`klayout.db.NetlistComparer` does not pair (circuits, nets, devices with
    their W, L, NG, M, ports).  Empty when the two are the same netlist."""
    na, nb = read_cdl(a), read_cdl(b)
    ca, cb = _circuit(na, top), _circuit(nb, top)
    _keep_only(na, ca)
    _keep_only(nb, cb)
    out = []
    pa, pb = ports(na, ca.name), ports(nb, cb.name)
    if pa != pb:
        out.append(f"ports of {top}: {' '.join(pa)} / {' '.join(pb)}")
    comp = kdb.NetlistComparer()
    comp.same_circuits(ca, cb)
    xref = kdb.NetlistCrossReference()
    equal = comp.compare(na, nb, xref)
    match = kdb.NetlistCrossReference.Match
    ok = (match, kdb.NetlistCrossReference.MatchWithWarning)
    for cp in xref.each_circuit_pair():
        c1, c2 = cp.first(), cp.second()
        if cp.status() not in ok:
            out.append(f"circuit {c1.name if c1 else '-'}/{c2.name if c2 else '-'}: "
                       f"{cp.status()}")
        # a device pair "with warning" is paired by its nets but differs in a parameter
        for dp in xref.each_device_pair(cp):
            if dp.status() != match:
                out.append(f"device {_dev(dp.first())} / {_dev(dp.second())}: {dp.status()}")
        if cp.status() in ok:
            continue
        for sp in xref.each_subcircuit_pair(cp):
            if sp.status() not in ok:
                s1, s2 = sp.first(), sp.second()
                out.append(f"subcircuit {s1.expanded_name() if s1 else '-'} / "
                           f"{s2.expanded_name() if s2 else '-'}: {sp.status()}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in ok:
                out.append(f"net {_net(np_.first())} / {_net(np_.second())}: {np_.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in ok:
                n1 = pp.first().name() if pp.first() else "-"
                n2 = pp.second().name() if pp.second() else "-"
                out.append(f"port {n1} / {n2}: {pp.status()}")
    if not equal and not out:
        out.append(f"{top}: the comparer reports a difference it does not itemise")
    return out


# --- the catalogue: written schematic against hand CDL --------------------------------------
REPORT_SECTION = "Written schematic against hand CDL"


def catalogue_rows() -> list[tuple[str, str, int, str]]:
    """(cell, pcell, number of differences, first difference) for every catalogue cell
    whose PCell writes a schematic and that has a hand CDL: the written schematic (from
    the entry's parameters) against cdl/<cell>.cdl."""
    from ..catalog import CELLS
    from ..cells.schematic import WRITERS, schematic
    rows = []
    for e in CELLS:
        if e.pcell not in WRITERS or e.cdl_path is None:
            continue
        diffs = compare_cdl(schematic(e.pcell, name=e.name, **e.params), e.cdl_path, e.name)
        rows.append((e.name, e.pcell, len(diffs), diffs[0] if diffs else ""))
    return rows


def report_text(rows) -> str:
    L = ["# Schematics written from the sizing plan against the hand CDL", "",
         "Written by `make schematics` (fascil/verify/netcompare.py). For every catalogue "
         "current-mode cell, the schematic its PCell writes from its parameters "
         "(fascil/cells/schematic.py, from the plan the drawing reads) is compared with the "
         "hand-written CDL in cdl/ as a netlist (KLayout's NetlistComparer: connectivity, "
         f"every device's model, W and L within {TOL_UM} um, fingers and multiplier "
         "exact; the top cell's ports by name and order). The hand CDL stays the "
         "independent reference.", "", f"## {REPORT_SECTION}", "",
         "| cell | pcell | differences | first difference |", "|---|---|---|---|"]
    for cell, pcell, n, first in rows:
        L.append(f"| {cell} | {pcell} | {n} | {first.replace('|', '/') or '-'} |")
    n_bad = sum(1 for r in rows if r[2])
    L += ["", f"{len(rows)} cells, {n_bad} with differences."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="written schematics against the hand CDL")
    ap.add_argument("--report", type=Path, help="write the Markdown report here")
    a = ap.parse_args(argv)
    rows = catalogue_rows()
    text = report_text(rows)
    if a.report:
        a.report.write_text(text)
        print(f"wrote {a.report}")
    else:
        print(text)
    return 1 if any(r[2] for r in rows) else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
