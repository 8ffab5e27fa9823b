"""Liberty arc re-simulation: for each row cell with a timing arc, the arc is
simulated again at one table point and must lie within 10 % of the committed Liberty
value.

The netlist is extracted afresh (kpex 2.5D CC through :func:`fascil.verify.pex.extract`,
MOS instances left as kpex writes them, as ``make char-rowcells`` does) from the
layout this run built and LVS-checks (the cell flattened between two tap cells,
<build>/gds/<cell>_intap_flat.gds); the bench is ``fascil.sim.char_rowcells.measure``,
the one that wrote the tables (for a flip-flop, which has no input-to-output arc,
``dff_clk_q``: its CLK -> Q arc, the first timing table of its cell).  Compared:
cell_rise and cell_fall of the input-to-output arc at input slew SLEWS[POINT[0]] and
load LOADS[drive][POINT[1]], at each corner of CORNERS (tt, ss and ff; one extraction,
one bench per corner) against that corner's file lib/fascil_rowcells_<corner>.lib.

``--report FILE`` (``make arc-check``: reports/arc_check.md) writes per cell and corner
the Liberty value, the re-simulated one, their ratio and the verdict; the spec's
``rowcell.arc_resim`` reads the ratios there (within RATIO_LOW .. RATIO_HIGH, 10 %).

    python -m fascil.verify.arccheck [--build build] [--lib-dir lib] [--corners tt ss ff]
                                     [--report FILE] [CELL ...]
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

#: the ratio re-simulated / Liberty must lie within [RATIO_LOW, RATIO_HIGH], both ends
#: included (the spec's rowcell.arc_resim: within 0.90 .. 1.10)
RATIO_LOW, RATIO_HIGH = 0.90, 1.10
#: the corner of a single-corner check (the planted-damage benches, test_damage_sim)
CORNER = "tt"
#: the corners ``make arc-check`` and the CI gate re-simulate, each against its own file
CORNERS = ("tt", "ss", "ff")
#: (slew index, load index) of the table point re-simulated: the middle of the table
POINT = (2, 2)
KEYS = ("cell_rise", "cell_fall")


def table_rows(lib_text: str, cell: str, key: str) -> list[tuple[int, int]]:
    """(start, end) in ``lib_text`` of each quoted row of table ``key`` of ``cell``'s
    timing arc (the text between the quotes)."""
    m = re.search(rf"^  cell \({re.escape(cell)}\) \{{\n(.*?)^  \}}", lib_text, re.S | re.M)
    if not m:
        raise KeyError(f"no cell {cell} in the Liberty file")
    tab = re.search(rf"\b{key} \(\w+\) \{{\s*values \((.*?)\);", m.group(1), re.S)
    if not tab:
        raise KeyError(f"{cell}: no {key} table")
    base = m.start(1) + tab.start(1)
    return [(base + r.start(1), base + r.end(1))
            for r in re.finditer(r'"([^"]*)"', tab.group(1))]


def lib_value(lib_text: str, cell: str, key: str, point: tuple[int, int] = POINT) -> float:
    """Table ``key`` of ``cell``'s timing arc, at ``point`` (row = slew, column = load)."""
    a, b = table_rows(lib_text, cell, key)[point[0]]
    return float(lib_text[a:b].split(",")[point[1]])


def timed_cells(lib_text: str) -> list[str]:
    """Cells of the Liberty text with a timing() group, in file order."""
    out = []
    for m in re.finditer(r"^  cell \((\S+)\) \{\n(.*?)^  \}", lib_text, re.S | re.M):
        if "timing ()" in m.group(2):
            out.append(m.group(1))
    return out


def ratio_ok(ratio: float) -> bool:
    """Re-simulated / Liberty within the limits, both ends included."""
    return RATIO_LOW <= ratio <= RATIO_HIGH


@dataclass
class ArcResult:
    cell: str
    lib: Path
    slew: float
    load: float
    simulated: dict[str, float] = field(default_factory=dict)
    table: dict[str, float] = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)
    #: the bench ran, its input switched, and the output did not cross VDD/2 after
    #: the input's edge (:func:`check_gds`): what the bench saw, "" otherwise
    output_stuck: str = ""

    def deviation(self, key: str) -> float:
        return self.simulated[key] / self.table[key] - 1.0

    def ratio(self, key: str) -> float:
        """Re-simulated over Liberty value."""
        return self.simulated[key] / self.table[key]

    @property
    def clean(self) -> bool:
        return (not self.errors and not self.output_stuck
                and set(self.simulated) == set(KEYS)
                and all(ratio_ok(self.ratio(k)) for k in KEYS))

    def summary(self) -> str:
        if self.output_stuck:
            return f"no output edge: {self.output_stuck}"
        if self.errors:
            return "; ".join(self.errors)
        return ", ".join(f"{k} {self.simulated[k] * 1e3:.1f} ps vs lib "
                         f"{self.table[k] * 1e3:.1f} ps ({self.deviation(k):+.1%})"
                         for k in KEYS) + f" at {self.slew:g} ns, {self.load:g} pF"


def simulate(cell: str, build: Path, workdir: Path,
             corners: tuple[str, ...] = CORNERS) -> tuple[dict[str, dict[str, float]],
                                                          float, float]:
    """The arc of ``cell`` on this build's layout at each of ``corners`` (see
    :func:`simulate_gds_corners`)."""
    gds = build / "gds" / f"{cell}_intap_flat.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} missing: run `make cells`")
    return simulate_gds_corners(cell, gds, workdir, corners)


def simulate_gds_corners(cell: str, gds: Path, workdir: Path,
                         corners: tuple[str, ...] = CORNERS
                         ) -> tuple[dict[str, dict[str, float]], float, float]:
    """Extract top cell ``cell`` of ``gds`` once and run the characterisation bench at
    the table point at each corner; returns ({corner: {key: ns}}, slew, load).  Raises
    RuntimeError when the bench sees no output edge."""
    from ..sim import char_rowcells as ch
    from ..sim import ngspice as ng
    from .pex import extract

    netlist = extract(cell, gds, workdir, "CC", pre_layout=None)
    net = ch.Netlist(cell, netlist, "kpex 2.5D CC (klayout-pex)")
    slew = ch.SLEWS[POINT[0]]
    load = ch.LOADS[ch.drive(cell)][POINT[1]]
    bench = ch.dff_clk_q if cell in ch.FLOPS else ch.measure
    out = {}
    for corner in corners:
        got = bench(net, ng.CORNERS[corner], slew, load)
        out[corner] = {k: float(got[k]) for k in KEYS}
    return out, slew, load


def simulate_gds(cell: str, gds: Path, workdir: Path,
                 corner: str = CORNER) -> tuple[dict[str, float], float, float]:
    """:func:`simulate_gds_corners` at one corner: ({key: ns}, slew, load)."""
    sims, slew, load = simulate_gds_corners(cell, gds, workdir, (corner,))
    return sims[corner], slew, load


def point(cell: str) -> tuple[float, float]:
    """(input slew ns, load pF) of the table point POINT for ``cell``."""
    from ..sim import char_rowcells as ch
    return ch.SLEWS[POINT[0]], ch.LOADS[ch.drive(cell)][POINT[1]]


def check_gds(cell: str, gds: Path, workdir: Path, lib: Path,
              corner: str = CORNER) -> ArcResult:
    """The arc of top cell ``cell`` of ``gds`` at ``corner`` against ``lib``, as an
    ArcResult, telling a bench that ran from one that did not: when the bench ran, its
    input switched and the output did not cross VDD/2 after it, the result says so in
    ``output_stuck`` (not clean); an output that crossed VDD/2 but not a 20/80 % level
    is an error of the result (not clean, not stuck).  Anything else that stops the
    bench (kpex, ngspice, an input that did not switch, any exception) is raised: that
    is a bench that did not run, never a result."""
    from ..sim import char_rowcells as ch
    from ..sim import ngspice as ng
    slew, load = point(cell)
    try:
        sim, slew, load = simulate_gds(cell, gds, workdir, corner)
    except ch.NoEdge as exc:
        if not exc.output:
            raise
        res = ArcResult(cell, Path(lib), slew, load)
        if abs(exc.level - ng.CORNERS[corner].vdd / 2) < 1e-9:
            from ..cmos.rowcells import SPECS
            inp = "CLK" if cell in ch.FLOPS else SPECS[cell].inputs[0]
            res.output_stuck = f"{exc}, after input {inp} switched"
        else:
            res.errors.append(f"output edge incomplete: {exc}")
        return res
    return compare(cell, lib, sim, slew, load)


def compare(cell: str, lib: Path, simulated: dict[str, float], slew: float,
            load: float) -> ArcResult:
    res = ArcResult(cell, lib, slew, load, dict(simulated))
    try:
        text = Path(lib).read_text()
        for k in KEYS:
            res.table[k] = lib_value(text, cell, k)
    except (OSError, KeyError, ValueError, IndexError) as exc:
        res.errors.append(f"{lib}: {exc}")
    return res


def lib_path(root: Path, corner: str = CORNER) -> Path:
    return root / "lib" / f"fascil_rowcells_{corner}.lib"


def arc_name(cell: str) -> str:
    """The arc the check re-simulates: input -> output (the flip-flop: CLK -> Q)."""
    from ..sim import char_rowcells as ch
    from ..cmos.rowcells import SPECS
    if cell in ch.FLOPS:
        return f"{ch.FLOPS[cell]['clock']} -> {SPECS[cell].output}"
    return f"{SPECS[cell].inputs[0]} -> {SPECS[cell].output}"


def ratio_text(ratio: float) -> str:
    """``ratio`` with 4 decimals, or as many more as it takes for the written number to
    lie on the same side of the limits as the ratio itself (a reader of the report, the
    spec's rowcell.arc_resim, must not see a pass that is a fail)."""
    for nd in range(4, 18):
        txt = f"{ratio:.{nd}f}"
        if ratio_ok(float(txt)) == ratio_ok(ratio):
            return txt
    return repr(ratio)


REPORT_COLUMNS = ("cell", "corner", "arc", "rise Liberty (ps)", "rise re-simulated (ps)",
                  "rise ratio", "fall Liberty (ps)", "fall re-simulated (ps)", "fall ratio",
                  "verdict")


def report_row(r: ArcResult, corner: str) -> str:
    """One table row of the report: a result whose figures are missing says why."""
    if r.errors or r.output_stuck or set(r.simulated) != set(KEYS) \
            or set(r.table) != set(KEYS):
        why = r.summary().replace("|", "/")
        return (f"| {r.cell} | {corner} | {arc_name(r.cell)} | - | - | - | - | - | - | "
                f"FAIL: {why} |")
    cols = []
    for k in KEYS:
        cols += [f"{r.table[k] * 1e3:.2f}", f"{r.simulated[k] * 1e3:.2f}",
                 ratio_text(r.ratio(k))]
    return (f"| {r.cell} | {corner} | {arc_name(r.cell)} | {' | '.join(cols)} | "
            f"{'pass' if r.clean else 'FAIL'} |")


def write_report(path: Path, results: list[tuple[str, ArcResult]], seconds: float,
                 jobs_note: str = "") -> None:
    """reports/arc_check.md: one row per cell and corner (``results``: (corner, result)
    in the order run)."""
    from ..sim import char_rowcells as ch
    slews = ch.SLEWS[POINT[0]]
    loads = ", ".join(f"x{d}: {ch.LOADS[d][POINT[1]] * 1e3:g} fF" for d in sorted(ch.LOADS))
    corners = []
    for c, _ in results:
        if c not in corners:
            corners.append(c)
    bad = sum(not r.clean for _, r in results)
    L = ["# Liberty arcs re-simulated", "",
         "Written by `make arc-check` (`python -m fascil.verify.arccheck --report`); do not "
         "edit by hand. Each row cell with a timing arc is extracted again from the built "
         "layout (kpex 2.5D CC, the cell flattened between two tap cells) and its arc "
         "simulated by the bench that wrote the Liberty tables (`fascil.sim.char_rowcells`; "
         "the flip-flop's CLK -> Q by `dff_clk_q`) at one table point: input slew "
         f"{slews:g} ns, load {loads}. Each corner is compared with its own file "
         "`lib/fascil_rowcells_<corner>.lib`. Ratio: re-simulated / Liberty; the verdict "
         f"is pass when both ratios lie within {RATIO_LOW:.2f} .. {RATIO_HIGH:.2f}.",
         "",
         f"Wall time: {seconds / 60:.1f} min{jobs_note}; corners {', '.join(corners)}; "
         f"{len(results) - bad} of {len(results)} rows pass.", "",
         "## Arcs", "",
         "| " + " | ".join(REPORT_COLUMNS) + " |", "|" + "---|" * len(REPORT_COLUMNS)]
    L += [report_row(r, c) for c, r in results]
    Path(path).write_text("\n".join(L) + "\n", encoding="utf-8")


def main(argv: list[str] | None = None) -> int:
    from ..catalog import ROOT
    ap = argparse.ArgumentParser(prog="python -m fascil.verify.arccheck")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "lib",
                    help="folder of fascil_rowcells_<corner>.lib")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--report", type=Path,
                    help="write the table (per cell and corner) to this Markdown file")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    libs = {c: a.lib_dir / f"fascil_rowcells_{c}.lib" for c in a.corners}
    cells = a.cells or timed_cells(libs[a.corners[0]].read_text())
    bad = 0
    results = []
    for k, c in enumerate(cells, 1):
        sims, slew, load = simulate(c, a.build.resolve(), a.build.resolve() / "ci" / "arc" / c,
                                    tuple(a.corners))
        for corner in a.corners:
            r = compare(c, libs[corner], sims[corner], slew, load)
            results.append((corner, r))
            bad += not r.clean
            print(f"[{k}/{len(cells)}] {c} {corner}: {'pass' if r.clean else 'FAIL'} "
                  f"({r.summary()})", flush=True)
    if a.report:
        write_report(a.report, results, time.monotonic() - t0)
        print(f"wrote {a.report}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
