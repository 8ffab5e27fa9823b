"""reports/row_cells.md: our row cells against the kit's standard cells, at typ.

Both sides are read from their Liberty files (ours: lib/fascil_rowcells_tt.lib, from
our kpex + ngspice runs; the kit's: sg13g2_stdcell_typ_1p20V_25C.lib, read only):
area, input pin capacitance, cell_rise / cell_fall at one table point (bilinear
interpolation in each library's own table) and cell leakage, in common units.

    python -m fascil.views.libcompare [OUT.md]        (make row-cells-report)
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech

ROOT = Path(__file__).resolve().parents[2]
OURS = ROOT / "lib" / "fascil_rowcells_tt.lib"
KIT_LIB = (tech.KIT / "libs.ref" / "sg13g2_stdcell" / "lib" /
           "sg13g2_stdcell_typ_1p20V_25C.lib")
REPORT = ROOT / "reports" / "row_cells.md"

#: our cell -> the kit's cell of the same function and drive
PAIRS = [("fascil_inv_x1", "sg13g2_inv_1"), ("fascil_inv_x4", "sg13g2_inv_4"),
         ("fascil_buf_x1", "sg13g2_buf_1"), ("fascil_buf_x4", "sg13g2_buf_4"),
         ("fascil_tiehi", "sg13g2_tiehi"), ("fascil_tielo", "sg13g2_tielo"),
         ("fascil_fill1", "sg13g2_fill_1"), ("fascil_fill2", "sg13g2_fill_2"),
         ("fascil_fill4", "sg13g2_fill_4"), ("fascil_fill8", "sg13g2_fill_8"),
         ("fascil_tap", None), ("fascil_dlatch_x1", "sg13g2_dlhq_1"),
         # the kit has no flip-flop without reset: its D flip-flop with active-low
         # reset and Q only (RESET_B inactive in its figures below)
         ("fascil_dff_x1", "sg13g2_dfrbpq_1")]
#: the table point: input slew 0.1 ns; load 5 fF (x1 cells) / 20 fF (x4 cells), the
#: middle point of our tables (fascil/sim/char_rowcells.py SLEWS, LOADS)
SLEW_NS = 0.1
NO_KIT_CELL = "(none: no tap cell in the kit's library)"
LOAD_PF = {1: 0.005, 4: 0.020}


# --- a small Liberty reader ---------------------------------------------------------
@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    return _TOKEN.findall(text)


def parse(text: str) -> Group:
    toks = _tokens(text)
    pos = 0

    def args_until_close():
        nonlocal pos
        out = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                out.append(toks[pos].strip('"'))
            pos += 1
        pos += 1
        return out

    def group_body(g: Group):
        nonlocal pos
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                g.attrs[name] = " ".join(val).strip('"')
            elif toks[pos] == "(":
                pos += 1
                args = args_until_close()
                if toks[pos] == "{":
                    pos += 1
                    child = Group(name, args)
                    group_body(child)
                    g.groups.append(child)
                else:
                    if toks[pos] == ";":
                        pos += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError(f"Liberty: unexpected token {toks[pos]!r} after {name}")
        pos += 1

    if toks[0] != "library":
        raise ValueError("not a Liberty library")
    pos = 1
    if toks[pos] != "(":
        raise ValueError("Liberty: library without a name")
    pos += 1
    lib = Group("library", args_until_close())
    if toks[pos] != "{":
        raise ValueError("Liberty: library without a body")
    pos += 1
    group_body(lib)
    return lib


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _unit(s: str, base: str) -> float:
    m = re.fullmatch(rf"\s*([\d.]+)\s*([fpnum]?){base}\s*", s.strip('"'))
    if not m:
        raise ValueError(f"unit '{s}' is not a multiple of {base}")
    return float(m[1]) * _SCALE[m[2]]


@dataclass
class Library:
    root: Group
    time_s: float        # seconds per time unit
    cap_f: float         # farads per capacitance unit
    leak_w: float        # watts per leakage unit
    templates: dict[str, tuple[list[float], list[float]]]

    @classmethod
    def read(cls, path: Path) -> "Library":
        root = parse(Path(path).read_text())
        cap = root.complex["capacitive_load_unit"][0]
        cap_f = float(cap[0]) * _SCALE[cap[1].lower()[0]]
        tmpl = {}
        for g in root.groups:
            if g.kind in ("lu_table_template", "power_lut_template"):
                i1 = g.complex.get("index_1", [[""]])[0][0]
                i2 = g.complex.get("index_2", [[""]])[0][0]
                tmpl[g.args[0]] = (_floats(i1), _floats(i2))
        return cls(root, _unit(root.attrs["time_unit"], "s"), cap_f,
                   _unit(root.attrs["leakage_power_unit"], "W"), tmpl)

    def cell(self, name: str) -> Group:
        got = self.root.sub("cell", name)
        if not got:
            raise KeyError(f"no cell {name} in library {self.root.args[0]}")
        return got[0]

    def table(self, tab: Group) -> tuple[list[float], list[float], list[list[float]]]:
        i1, i2 = self.templates.get(tab.args[0], ([], []))
        if "index_1" in tab.complex:
            i1 = _floats(tab.complex["index_1"][0][0])
        if "index_2" in tab.complex:
            i2 = _floats(tab.complex["index_2"][0][0])
        vals = [_floats(r) for r in tab.complex["values"][0]]
        if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
            raise ValueError(f"table {tab.kind}: {len(vals)} rows for {len(i1)} x {len(i2)}")
        return i1, i2, vals


def _floats(s: str) -> list[float]:
    return [float(v) for v in s.replace('"', "").split(",") if v.strip()]


def _interp(xs: list[float], x: float) -> tuple[int, float]:
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x} outside the table index {xs[0]} .. {xs[-1]}")
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            return i, (x - xs[i]) / (xs[i + 1] - xs[i])
    return len(xs) - 2, 1.0


def lookup(i1, i2, vals, x1: float, x2: float) -> float:
    """Bilinear interpolation (index_1: input slew, index_2: load)."""
    a, fa = _interp(i1, x1)
    b, fb = _interp(i2, x2)
    v00, v01 = vals[a][b], vals[a][b + 1]
    v10, v11 = vals[a + 1][b], vals[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb + v10 * fa * (1 - fb)
            + v11 * fa * fb)


@dataclass
class Figures:
    cell: str
    area: float                    # um2
    cin_ff: float | None = None
    rise_ps: float | None = None
    fall_ps: float | None = None
    leak_nw: float | None = None


def figures(lib: Library, name: str, drive: int) -> Figures:
    c = lib.cell(name)
    f = Figures(name, float(c.attrs["area"]))
    if "cell_leakage_power" in c.attrs:
        f.leak_nw = float(c.attrs["cell_leakage_power"]) * lib.leak_w * 1e9
    pins = c.sub("pin")
    ins = [p for p in pins if p.attrs.get("direction") == "input"]
    ff = c.sub("ff")
    if ff:              # a flip-flop: the data pin's capacitance
        ins = [p for p in ins if p.args[0] == ff[0].attrs["next_state"]]
    if ins:
        f.cin_ff = float(ins[0].attrs["capacitance"]) * lib.cap_f * 1e15
    for p in pins:
        for tm in p.sub("timing"):
            if tm.attrs.get("timing_type", "combinational") != "combinational":
                continue       # a latch's D -> Q here; CLK -> Q in latch_figures
            for key in ("cell_rise", "cell_fall"):
                tab = tm.sub(key)
                if not tab:
                    continue
                i1, i2, vals = lib.table(tab[0])
                v = lookup(i1, i2, vals, SLEW_NS * 1e-9 / lib.time_s,
                           LOAD_PF[drive] * 1e-12 / lib.cap_f)
                setattr(f, "rise_ps" if key == "cell_rise" else "fall_ps",
                        v * lib.time_s * 1e12)
    return f


@dataclass
class LatchFigures:
    cell: str
    enable: str
    cin_en_ff: float
    clkq_rise_ps: float
    clkq_fall_ps: float
    #: setup / hold (ps) against the closing enable edge: (D rising, D falling)
    setup_ps: tuple[float, float]
    hold_ps: tuple[float, float]


def latch_figures(lib: Library, name: str, drive: int) -> LatchFigures:
    """Enable -> Q delay at (SLEW_NS, LOAD_PF), enable pin capacitance, setup and hold
    at enable slew = D slew = SLEW_NS, from a cell with a latch group."""
    c = lib.cell(name)
    latch = c.sub("latch")
    if not latch:
        raise ValueError(f"{name}: no latch group")
    en = latch[0].attrs["enable"]
    data = latch[0].attrs["data_in"]
    pins = {p.args[0]: p for p in c.sub("pin")}
    x = SLEW_NS * 1e-9 / lib.time_s
    delay, cons = {}, {}
    for p in pins.values():
        for tm in p.sub("timing"):
            kind = tm.attrs.get("timing_type")
            if tm.attrs.get("related_pin") != en:
                continue
            if kind == "rising_edge":
                for key in ("cell_rise", "cell_fall"):
                    i1, i2, vals = lib.table(tm.sub(key)[0])
                    delay[key] = lookup(i1, i2, vals, x, LOAD_PF[drive] * 1e-12 / lib.cap_f)
            elif kind in ("setup_falling", "hold_falling") and p.args[0] == data:
                for key in ("rise_constraint", "fall_constraint"):
                    i1, i2, vals = lib.table(tm.sub(key)[0])
                    cons[(kind, key)] = lookup(i1, i2, vals, x, x)
    ps = lib.time_s * 1e12
    pair = lambda k: (cons[(k, "rise_constraint")] * ps, cons[(k, "fall_constraint")] * ps)
    return LatchFigures(name, en, float(pins[en].attrs["capacitance"]) * lib.cap_f * 1e15,
                        delay["cell_rise"] * ps, delay["cell_fall"] * ps,
                        pair("setup_falling"), pair("hold_falling"))


def flop_figures(lib: Library, name: str, drive: int) -> LatchFigures:
    """Clock -> Q delay at (SLEW_NS, LOAD_PF), clock pin capacitance, setup and hold of
    the data pin against the rising clock at clock slew = D slew = SLEW_NS, from a
    cell with an ff group (clocked_on the clock, next_state the data pin)."""
    c = lib.cell(name)
    ff = c.sub("ff")
    if not ff:
        raise ValueError(f"{name}: no ff group")
    clk = ff[0].attrs["clocked_on"]
    data = ff[0].attrs["next_state"]
    pins = {p.args[0]: p for p in c.sub("pin")}
    x = SLEW_NS * 1e-9 / lib.time_s
    delay, cons = {}, {}
    for p in pins.values():
        for tm in p.sub("timing"):
            kind = tm.attrs.get("timing_type")
            if tm.attrs.get("related_pin") != clk:
                continue
            if kind == "rising_edge":
                for key in ("cell_rise", "cell_fall"):
                    i1, i2, vals = lib.table(tm.sub(key)[0])
                    delay[key] = lookup(i1, i2, vals, x, LOAD_PF[drive] * 1e-12 / lib.cap_f)
            elif kind in ("setup_rising", "hold_rising") and p.args[0] == data:
                for key in ("rise_constraint", "fall_constraint"):
                    i1, i2, vals = lib.table(tm.sub(key)[0])
                    cons[(kind, key)] = lookup(i1, i2, vals, x, x)
    ps = lib.time_s * 1e12
    pair = lambda k: (cons[(k, "rise_constraint")] * ps, cons[(k, "fall_constraint")] * ps)
    return LatchFigures(name, clk, float(pins[clk].attrs["capacitance"]) * lib.cap_f * 1e15,
                        delay["cell_rise"] * ps, delay["cell_fall"] * ps,
                        pair("setup_rising"), pair("hold_rising"))


def _n(v: float | None, fmt: str) -> str:
    return "—" if v is None else format(v, fmt)


def report(ours_path: Path = OURS, kit_path: Path = KIT_LIB) -> str:
    ours, kit = Library.read(ours_path), Library.read(kit_path)
    o_cond = ours.root.sub("operating_conditions")[0].attrs
    k_cond = kit.root.sub("operating_conditions")[0].attrs
    rows = []
    for mine, theirs in PAIRS:
        drive = 4 if mine.endswith("_x4") else 1
        a = figures(ours, mine, drive)
        b = figures(kit, theirs, drive) if theirs else None
        load = f"{LOAD_PF[drive] * 1e3:g} fF" if a.rise_ps is not None else "—"
        ratio = f"{a.area / b.area:.2f}" if b else "—"
        rows.append(
            f"| {mine} | {theirs or NO_KIT_CELL} | "
            f"{a.area:.3f} / {_n(b.area if b else None, '.3f')} ({ratio}) | "
            f"{_n(a.cin_ff, '.2f')} / {_n(b.cin_ff if b else None, '.2f')} | {load} | "
            f"{_n(a.rise_ps, '.1f')} / {_n(b.rise_ps if b else None, '.1f')} | "
            f"{_n(a.fall_ps, '.1f')} / {_n(b.fall_ps if b else None, '.1f')} | "
            f"{_n(a.leak_nw, '.3f')} / {_n(b.leak_nw if b else None, '.3f')} |")
    latch_rows = []
    for mine, theirs in PAIRS:
        if not theirs or not ours.cell(mine).sub("latch"):
            continue
        a, b = latch_figures(ours, mine, 1), latch_figures(kit, theirs, 1)
        latch_rows.append(
            f"| {mine} ({a.enable}) | {theirs} ({b.enable}) | "
            f"{a.cin_en_ff:.2f} / {b.cin_en_ff:.2f} | "
            f"{a.clkq_rise_ps:.1f} / {b.clkq_rise_ps:.1f} | "
            f"{a.clkq_fall_ps:.1f} / {b.clkq_fall_ps:.1f} | "
            f"{a.setup_ps[0]:.1f}, {a.setup_ps[1]:.1f} / {b.setup_ps[0]:.1f}, {b.setup_ps[1]:.1f} | "
            f"{a.hold_ps[0]:.1f}, {a.hold_ps[1]:.1f} / {b.hold_ps[0]:.1f}, {b.hold_ps[1]:.1f} |")
    flop_rows = []
    for mine, theirs in PAIRS:
        if not theirs or not ours.cell(mine).sub("ff"):
            continue
        a, b = flop_figures(ours, mine, 1), flop_figures(kit, theirs, 1)
        flop_rows.append(
            f"| {mine} ({a.enable}) | {theirs} ({b.enable}) | "
            f"{a.cin_en_ff:.2f} / {b.cin_en_ff:.2f} | "
            f"{a.clkq_rise_ps:.1f} / {b.clkq_rise_ps:.1f} | "
            f"{a.clkq_fall_ps:.1f} / {b.clkq_fall_ps:.1f} | "
            f"{a.setup_ps[0]:.1f}, {a.setup_ps[1]:.1f} / {b.setup_ps[0]:.1f}, {b.setup_ps[1]:.1f} | "
            f"{a.hold_ps[0]:.1f}, {a.hold_ps[1]:.1f} / {b.hold_ps[0]:.1f}, {b.hold_ps[1]:.1f} |")
    lines = [
        "# Row cells: Fascil against the kit's standard cells (typ)",
        "",
        "Written by `make row-cells-report` (`fascil/views/libcompare.py`) from the two",
        "Liberty files; do not edit by hand.  Each cell: **ours / kit's**.",
        "",
        f"* ours: `lib/{ours_path.name}` ({ours.root.args[0]}: "
        f"{o_cond.get('voltage')} V, {o_cond.get('temperature')} °C; kpex-extracted "
        "netlists, our ngspice benches)",
        f"* kit: `{kit_path.name}` ({k_cond.get('voltage')} V, "
        f"{k_cond.get('temperature')} °C), read only",
        f"* delay: `cell_rise` / `cell_fall` (50 % to 50 %) at input slew {SLEW_NS:g} ns "
        "and the load given, bilinear interpolation in each library's own table",
        "* input capacitance: the input pin's `capacitance`; leakage: `cell_leakage_power`",
        "  (the mean over input states in both libraries)",
        "",
        "| ours | kit | area µm² (ratio) | C_in fF | load | rise ps | fall ps | leakage nW |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "Our cells are 7.56 µm tall (the current-mode template, twice the kit's 3.78 µm",
        "row), so a cell of the same function takes more area; the fill cells show the",
        "pure height ratio.  The tie cells have no timing arc in either library.",
    ]
    if latch_rows:
        lines += [
            "",
            "## Latches (transparent while the enable is high)",
            "",
            "The table above gives the latch's D -> Q delay (transparent).  Here: the",
            f"enable pin's capacitance, enable -> Q (rising enable) at slew {SLEW_NS:g} ns and",
            f"{LOAD_PF[1] * 1e3:g} fF, and setup / hold of D against the falling enable at enable",
            f"slew = D slew = {SLEW_NS:g} ns (each: D rising, D falling).  Ours from our",
            "criterion (`fascil/sim/char_rowcells.py`: captured value within 10 % of its rail,",
            "held value never 10 % off), the kit's from its own characterisation.",
            "",
            "| ours (enable) | kit (enable) | C_en fF | en->Q rise ps | en->Q fall ps "
            "| setup ps (D rise, fall) | hold ps (D rise, fall) |",
            "|---|---|---|---|---|---|---|",
            *latch_rows,
        ]
    if flop_rows:
        lines += [
            "",
            "## Flip-flops (positive edge)",
            "",
            "The flip-flop has no combinational arc (delay columns above: —; C_in is the D",
            "pin's).  Here: the clock pin's capacitance, clock -> Q (rising clock) at slew",
            f"{SLEW_NS:g} ns and {LOAD_PF[1] * 1e3:g} fF, and setup / hold of D against the "
            "rising clock at",
            f"clock slew = D slew = {SLEW_NS:g} ns (each: D rising, D falling); ours by the "
            "latch's criterion",
            "with setup also bounded by a 10 % clock -> Q push-out (`PUSHOUT`).  The kit has no",
            "flip-flop without reset: its `sg13g2_dfrbpq_1` has an active-low RESET_B (its arcs",
            "from CLK are read; reset arcs left out).",
            "",
            "| ours (clock) | kit (clock) | C_clk fF | clk->Q rise ps | clk->Q fall ps "
            "| setup ps (D rise, fall) | hold ps (D rise, fall) |",
            "|---|---|---|---|---|---|---|",
            *flop_rows,
        ]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    out = Path(argv[0]) if argv else REPORT
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report())
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
