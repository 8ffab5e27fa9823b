"""The OpenROAD block (docs/block.md): row cells and current-mode macros
from our LEF/Liberty, floorplanned on FascilSite, placed, tapped, filled, powered and
routed by our own Tcl (flow.tcl), merged to GDS with our cell GDS (merge.py) and
checked with the kit DRC and LVS against a CDL of the block (netlist.py).

    python -m fascil.block [--build build] [--out build/block]
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..template import HEIGHT, SITE_W

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "tests" / "cases" / "block.v"
TOP = "fascil_block"
#: the kit's technology LEF (layers, vias, rules: no cell of the kit is used)
TECH_LEF = tech.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
ROW_LEF = ROOT / "lef" / "fascil_rowcells.lef"
CML_LEF = ROOT / "lef" / "fascil_cml.lef"
LIBS = {c: ROOT / "lib" / f"fascil_rowcells_{c}.lib" for c in ("tt", "ss", "ff")}
#: the corner each check is signed off at (flow.tcl: setup = max delay, hold = min)
SETUP_CORNER, HOLD_CORNER = "ss", "ff"
#: the block's clock input (flow.tcl: create_clock on it) and the flip-flop cells it
#: clocks (each instance's D checks and output path are reported per corner)
CLOCK = "clk"
FLOP_CELLS = ("fascil_dff_x1",)
FLOW_TCL = Path(__file__).with_name("flow.tcl")

#: rows of the core, bottom to top; the current-mode macros fill row CML_ROW alone
#: (docs/template.md: current-mode cells and row cells do not share stacked rows)
ROWS = 3
CML_ROW = 1
#: die margin around the core: 10 sites left/right, one row below/above (the
#: floorplan snaps the core's y to whole rows; 7.56 = 18 Metal1/3/5 tracks)
MARGIN_X = 10 * SITE_W
MARGIN_Y = HEIGHT
#: largest distance between tap cells in a row (um): every n+/p+ Activ then lies
#: within 10 um of a tap, well inside the kit's 20 um latch-up rules LU.a/LU.b
TAP_DIST = 20.0


def lef_sizes(lef: Path) -> dict[str, tuple[float, float]]:
    text = Path(lef).read_text()
    return {m: (float(w), float(h)) for m, w, h in
            re.findall(r"^MACRO (\S+)\n.*?^  SIZE (\S+) BY (\S+) ;", text, re.M | re.S)}


@dataclass
class Geometry:
    die: tuple[float, float]
    core: tuple[float, float, float, float]       # x0, y0, w, h
    macros: list[tuple[str, str, float, float, str]]   # inst, cell, x, y, orient

    def env(self) -> dict[str, str]:
        r = lambda v: f"{v:.3f}".rstrip("0").rstrip(".")
        return {"GEOM": " ".join(r(v) for v in (*self.die, *self.core)),
                "MACROS": " ".join(f"{i} {r(x)} {r(y)} {o}" for i, _, x, y, o in self.macros)}


def geometry(macros: list[tuple[str, str]], cml_lef: Path = CML_LEF) -> Geometry:
    """Core as wide as the macros side by side (so their row holds nothing else),
    ROWS rows; the macros left to right in row CML_ROW, oriented like that row
    (rows alternate R0, MX from the bottom)."""
    sizes = lef_sizes(cml_lef)
    for _, cell in macros:
        if cell not in sizes:
            raise ValueError(f"{cell}: no MACRO in {cml_lef}")
        if abs(sizes[cell][1] - HEIGHT) > 1e-9:
            raise ValueError(f"{cell}: height {sizes[cell][1]}, not one row ({HEIGHT})")
    width = round(sum(sizes[c][0] for _, c in macros), 6)
    if width <= 0:
        raise ValueError("the block needs at least one current-mode macro")
    x0, y0 = MARGIN_X, MARGIN_Y
    core = (x0, y0, width, ROWS * HEIGHT)
    die = (round(width + 2 * x0, 6), round(ROWS * HEIGHT + 2 * y0, 6))
    orient = "MX" if CML_ROW % 2 else "R0"
    y = round(y0 + CML_ROW * HEIGHT, 6)
    placed, x = [], x0
    for inst, cell in macros:
        placed.append((inst, cell, round(x, 6), y, orient))
        x += sizes[cell][0]
    return Geometry(die, core, placed)
