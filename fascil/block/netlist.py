"""The block's schematic for LVS: our hand-written cell CDLs (cdl/) and the block's
hand-written structural Verilog (tests/cases/block.v), joined into one CDL.

Only cells with devices appear: tap and fill cells (no devices) are left out, as the
flow adds them; every cell's VDD/VSS go to the block's VDD/VSS."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..catalog import CDL_DIR


@dataclass
class Module:
    name: str
    ports: list[str]
    #: (cell, instance, {pin: net})
    instances: list[tuple[str, str, dict[str, str]]]


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_verilog(path: Path) -> Module:
    """A flat structural module with named connections (the form we write)."""
    text = _strip_comments(Path(path).read_text())
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(mods) != 1:
        raise ValueError(f"{path}: expected one module, found {len(mods)}")
    name, ports, body = mods[0]
    ports = [p.strip() for p in ports.split(",") if p.strip()]
    insts = []
    for stmt in body.split(";"):
        stmt = stmt.strip()
        if not stmt or re.match(r"(input|output|inout|wire)\b", stmt):
            continue
        m = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", stmt, re.S)
        if not m:
            raise ValueError(f"{path}: cannot read statement '{stmt[:60]}'")
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", m.group(3)))
        rest = re.sub(r"\.(\w+)\s*\(\s*(\w+)\s*\)", "", m.group(3)).replace(",", "").strip()
        if rest:
            raise ValueError(f"{path}: instance {m.group(2)}: only named connections ({rest})")
        insts.append((m.group(1), m.group(2), conns))
    return Module(name, ports, insts)


def subckt(cell: str, cdl_dir: Path = CDL_DIR) -> tuple[list[str], str]:
    """(ports, text) of cell's .SUBCKT in cdl/<cell>.cdl."""
    path = cdl_dir / f"{cell}.cdl"
    if not path.is_file():
        raise FileNotFoundError(f"{cell}: no hand-written CDL {path}")
    text = path.read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ENDS\b[^\n]*",
                  text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .SUBCKT {cell} in {path}")
    return m.group(1).split(), m.group(0) + "\n"


def block_cdl(verilog: Path, physical_only: set[str], cdl_dir: Path = CDL_DIR) -> str:
    """CDL text: the used cells' subcircuits, then the block (ports: the module's, then
    VDD VSS).  ``physical_only``: cells without devices (never in the Verilog)."""
    mod = read_verilog(verilog)
    cells: dict[str, list[str]] = {}
    texts = []
    lines = [f".SUBCKT {mod.name} {' '.join(mod.ports)} VDD VSS"]
    for cell, inst, conns in mod.instances:
        if cell in physical_only:
            raise ValueError(f"{inst}: {cell} has no devices; the flow places it")
        if cell not in cells:
            cells[cell], text = subckt(cell, cdl_dir)
            texts.append(text)
        ports = cells[cell]
        nets = dict(conns, VDD="VDD", VSS="VSS")
        missing = [p for p in ports if p not in nets]
        extra = [p for p in conns if p not in ports]
        if missing or extra:
            raise ValueError(f"{inst} ({cell}): unconnected {missing}, unknown {extra}")
        lines.append(f"X{inst} {' '.join(nets[p] for p in ports)} {cell}")
    lines.append(f".ENDS {mod.name}")
    head = [f"* {mod.name}: LVS reference, written by fascil/block/netlist.py from",
            f"* {Path(verilog).name} and the hand-written cell CDLs in cdl/ (never from layout)."]
    return "\n".join(head) + "\n\n" + "".join(texts) + "\n" + "\n".join(lines) + "\n"
