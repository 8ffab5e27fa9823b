"""Row-cell and current-mode views: the LEF written from the layout (row cells, current-mode
blocks), the Liberty files in OpenSTA, the comparison with the kit's cells, and the
characterisation's refusal to fall back to a schematic."""
import math
import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from conftest import BUILD
from fascil import tech as t
from fascil.cmos.rowcells import SPECS
from fascil.sim import char_rowcells
from fascil.tools import require
from fascil.verify import record
from fascil.views import lef, libcompare

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_lef_regenerates_byte_equal(tmp_path):
    text = lef.lef_text(tmp_path / "gds")
    record.view("lef_rowcells", text == (ROOT / "lef" / "fascil_rowcells.lef").read_text())
    assert text == (ROOT / "lef" / "fascil_rowcells.lef").read_text(), \
        "lef/fascil_rowcells.lef is stale: run `make lef-rowcells`"


def test_lef_content():
    text = (ROOT / "lef" / "fascil_rowcells.lef").read_text()
    assert re.search(r"SITE FascilSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                     r"  SIZE 0.48 BY 7.56 ;", text)
    macros = dict(re.findall(r"MACRO (\S+)\n(.*?)\nEND \1", text, re.S))
    assert set(macros) == set(SPECS)
    classes = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "tiehigh": "CORE TIEHIGH",
               "tielow": "CORE TIELOW", "logic": "CORE"}
    for name, body in macros.items():
        spec = SPECS[name]
        assert f"CLASS {classes[spec.kind]} ;" in body
        assert "SYMMETRY X Y ;" in body and "SITE FascilSite ;" in body
        w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())
        assert h == 7.56 and abs(w / 0.48 - round(w / 0.48)) < 1e-9
        pins = re.findall(r"  PIN (\S+)\n", body)
        assert pins == [*spec.pins, "VDD", "VSS"]
        if spec.output:
            port = re.search(rf"  PIN {spec.output}\n(.*?)  END {spec.output}", body, re.S)[1]
            m2 = re.findall(r"RECT (\S+) \S+ (\S+) \S+ ;", port.split("LAYER Metal2 ;")[1])
            xs = {round((float(a) + float(b)) / 2, 3) for a, b in m2}
            assert all(abs(x / 0.48 - round(x / 0.48)) < 1e-9 and 0 < x < w for x in xs)


#: every corner make char-rowcells characterises (a committed Liberty file each)
LIB_CORNERS = list(char_rowcells.LIB_CORNERS)


def test_lib_corners_are_the_characterised_ones():
    from fascil.sim import ngspice as ng
    assert {"tt", "ss", "ff"} <= set(LIB_CORNERS), LIB_CORNERS
    assert sorted(p.name for p in (ROOT / "lib").glob("fascil_rowcells_*.lib")) == \
        sorted(f"fascil_rowcells_{c}.lib" for c in LIB_CORNERS)
    for c in LIB_CORNERS:
        corner = ng.CORNERS[c]
        text = (ROOT / "lib" / f"fascil_rowcells_{c}.lib").read_text()
        # the header names the corner's models and its PVT, and the library uses it
        assert f"corner {c} ({corner.mos}, VDD={corner.vdd:g} V, {corner.temp:g} C)" in text
        assert f"library (fascil_rowcells_{c})" in text
        assert f"  nom_voltage : {corner.vdd:g};" in text
        assert f"  nom_temperature : {corner.temp:g};" in text
        assert f"  default_operating_conditions : {c};" in text
        assert f"  voltage_map (VDD, {corner.vdd:g});" in text


def _arc_tables(text):
    """{(cell, related pin, key): 5 x 5 values} of every delay / transition table."""
    out = {}
    for cell in re.findall(r"^  cell \((\S+)\)", text, re.M):
        body = _cell_block(text, cell)
        for arc in re.findall(r"timing \(\) \{(.*?)\n      \}", body, re.S):
            rel = re.search(r'related_pin : "(\S+)";', arc)[1]
            for key, vals in re.findall(r"(cell_rise|cell_fall|rise_transition|"
                                        r"fall_transition) \(delay_x\d\) \{\s*"
                                        r"values \((.*?)\);", arc, re.S):
                out[(cell, rel, key)] = [[float(v) for v in r.split(",")]
                                         for r in re.findall(r'"([^"]*)"', vals)]
    return out


def test_liberty_corners_order():
    """Same arcs in every corner's file; every delay and transition at every table
    point is shorter at ff (1.32 V, -40 C, mos_ff) than at tt, and at tt than at ss."""
    tabs = {c: _arc_tables((ROOT / "lib" / f"fascil_rowcells_{c}.lib").read_text())
            for c in LIB_CORNERS}
    # 4 combinational cells, the latch (D->Q, CLK->Q), the flip-flop (CLK->Q): 4 each
    assert len(tabs["tt"]) == 4 * 4 + 2 * 4 + 4
    assert {k for k in tabs["tt"] if k[0] == DFF} == {
        (DFF, "CLK", k) for k in ("cell_rise", "cell_fall", "rise_transition",
                                  "fall_transition")}
    assert set(tabs["ff"]) == set(tabs["tt"]) == set(tabs["ss"])
    for arc in tabs["tt"]:
        ff, tt, ss = (np.array(tabs[c][arc]) for c in ("ff", "tt", "ss"))
        assert ff.shape == tt.shape == (5, 5), arc
        assert (ff < tt).all(), (arc, ff, tt)
        assert (tt < ss).all(), (arc, tt, ss)
    # the figures docs/rowcells.md quotes: inv_x1 at slew 0.1 ns, 5 fF (table point
    # [2][2]) faster at ff than tt by a real margin, not by rounding
    for key in ("cell_rise", "cell_fall"):
        ff = tabs["ff"][("fascil_inv_x1", "A", key)][2][2]
        tt = tabs["tt"][("fascil_inv_x1", "A", key)][2][2]
        assert 0.5 * tt < ff < 0.95 * tt, (key, ff, tt)


def _lib_cells(path):
    return set(re.findall(r"^  cell \((\S+)\)", path.read_text(), re.M))


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_tables(corner):
    path = ROOT / "lib" / f"fascil_rowcells_{corner}.lib"
    text = path.read_text()
    assert _lib_cells(path) == set(SPECS)
    tables = re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition) "
                        r"\(delay_x\d\) \{\s*values \((.*?)\);", text, re.S)
    # 4 combinational cells with an input, 4 tables each; the latch: D->Q and CLK->Q;
    # the flip-flop: CLK->Q
    assert len(tables) == 4 * 4 + 2 * 4 + 4
    for kind, body in tables:
        rows = re.findall(r'"([^"]*)"', body)
        vals = [[float(v) for v in r.split(",")] for r in rows]
        assert len(vals) == 5 and all(len(r) == 5 for r in vals)
        assert all(0 < v < 5 and math.isfinite(v) for r in vals for v in r)
        # delay grows with load along each row
        assert all(r[0] < r[-1] for r in vals), kind


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_sta_path(corner, tmp_path):
    require("sta")
    env = dict(os.environ, LIB=str(ROOT / "lib" / f"fascil_rowcells_{corner}.lib"),
               NETLIST=str(CASES / "rowcells_sta.v"))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                        str(CASES / "rowcells_sta.tcl")], env=env, capture_output=True,
                       text=True, cwd=tmp_path)
    out = p.stdout + p.stderr
    (tmp_path / "sta.log").write_text(out)
    assert p.returncode == 0, out[-2000:]
    assert "Error" not in out and "Warning" not in out, out[-2000:]
    # every row cell is in the Liberty and links (tie/tap/fill: no timing arc)
    linked = dict(re.findall(r"^linked (\S+) \S+/(\S+)$", out, re.M))
    assert set(linked.values()) == set(SPECS), linked
    sec = dict(re.findall(r"^=== (.*?)\n(.*?)(?=^=== )", out, re.M | re.S))
    maxpath = sec["din -> dout"].split("Path Type: max")[1].split("data arrival time")[0]
    for inst, cell in (("u1/X", "fascil_buf_x1"), ("u2/Y", "fascil_inv_x1"),
                       ("u3/Y", "fascil_inv_x4"), ("u4/X", "fascil_buf_x4")):
        assert re.search(rf"{re.escape(inst)} \({cell}\)", maxpath), inst
    arrival = float(re.search(r"(\S+)\s+data arrival time",
                              sec["din -> dout"].split("Path Type: max")[1])[1])
    assert math.isfinite(arrival) and 0 < arrival < 5, arrival
    # the latch: D checked against the falling clk with the library's setup time,
    # hold against the same edge, and a path through its Q
    lsetup = sec["latch setup (u7/D against the falling clk)"]
    assert "Endpoint: u7 (positive level-sensitive latch clocked by clk)" in lsetup, lsetup
    assert "u7/D (fascil_dlatch_x1)" in lsetup and "slack (MET)" in lsetup, lsetup
    # the latch borrows up to (clk high phase - library setup time)
    width = float(re.search(r"clk pulse width\s+(\S+)", lsetup)[1])
    setup = float(re.search(r"library setup time\s+(\S+)", lsetup)[1])
    borrow = float(re.search(r"max time borrow\s+(\S+)", lsetup)[1])
    assert width == pytest.approx(2.5) and 0.01 < abs(setup) < 1, lsetup
    assert borrow == pytest.approx(width - abs(setup), abs=1e-3)
    lhold = sec["latch hold (u7/D)"]
    assert "library hold time" in lhold and "slack (MET)" in lhold, lhold
    thru = sec["through the latch (u7/Q -> lq)"]
    assert re.search(r"u7/Q \(fascil_dlatch_x1\)", thru) and "u8/Y (fascil_inv_x1)" in thru, thru
    arrival = float(re.search(r"(\S+)\s+data arrival time", thru)[1])
    assert math.isfinite(arrival) and 0 < arrival < 5, arrival
    # the flip-flop: D checked against the rising clk with the library's setup and
    # hold times, and a path from its clock through Q
    fsetup = sec["dff setup (u9/D against the rising clk)"]
    assert "Endpoint: u9 (rising edge-triggered flip-flop clocked by clk)" in fsetup, fsetup
    assert "u9/D (fascil_dff_x1)" in fsetup and "slack (MET)" in fsetup, fsetup
    # the report subtracts the library setup time from the required time (its
    # Delay column, before the Time column): a positive setup at these slews
    lib_setup = -float(re.search(r"(-?\d\S*)\s+\S+\s+library setup time", fsetup)[1])
    assert 0.01 < lib_setup < 1, fsetup
    fhold = sec["dff hold (u9/D)"]
    assert "Endpoint: u9 (rising edge-triggered flip-flop clocked by clk)" in fhold, fhold
    assert "library hold time" in fhold and "slack (MET)" in fhold, fhold
    fq = sec["from the flip-flop (u9/CLK -> u9/Q -> fq)"]
    assert "Startpoint: u9 (rising edge-triggered flip-flop clocked by clk)" in fq, fq
    assert re.search(r"u9/Q \(fascil_dff_x1\)", fq) and "u10/Y (fascil_inv_x1)" in fq, fq
    arrival = float(re.search(r"(\S+)\s+data arrival time", fq)[1])
    assert math.isfinite(arrival) and 0 < arrival < 5, arrival


LATCH = "fascil_dlatch_x1"


def _cell_block(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    depth, i = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return text[start:i + 1]
        i += 1


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_latch(corner):
    """The latch is a latch group (enable CLK, data D) with D->Q (combinational,
    transparent) and CLK->Q (rising_edge) 5 x 5 tables, setup/hold against the falling
    CLK (3 x 3, rise and fall), a clock pin, pin caps, leakage per state."""
    from fascil.sim.char_rowcells import CSLEWS
    text = (ROOT / "lib" / f"fascil_rowcells_{corner}.lib").read_text()
    body = _cell_block(text, LATCH)
    assert re.search(r'latch \(IQ, IQN\) \{\s*enable : "CLK";\s*data_in : "D";', body)
    assert 'function : "IQ";' in body
    clk = re.search(r"pin \(CLK\) \{(.*?)\n    \}", body, re.S)[1]
    assert "clock : true;" in clk
    caps = [float(v) for v in re.findall(r"\bcapacitance : (\S+);", body)]
    assert len(caps) == 2 and all(0.0005 < c < 0.02 for c in caps), caps
    types = re.findall(r"timing_type : (\S+);", body)
    assert sorted(types) == ["combinational", "hold_falling", "rising_edge", "setup_falling"]
    cons = {}
    for kind in ("setup_falling", "hold_falling"):
        blk = body.split(f"timing_type : {kind};")[1].split("\n      }\n")[0]
        for key in ("rise_constraint", "fall_constraint"):
            rows = re.findall(r'"([^"]*)"', blk.split(key)[1].split(");")[0])
            vals = [[float(v) for v in r.split(",")] for r in rows]
            assert len(vals) == len(CSLEWS) and all(len(r) == len(CSLEWS) for r in vals)
            assert all(math.isfinite(v) and -1 < v < 1 for r in vals for v in r)
            cons[(kind, key)] = vals
    # a window to capture: setup + hold > 0 at every table point
    for key in ("rise_constraint", "fall_constraint"):
        su, ho = cons[("setup_falling", key)], cons[("hold_falling", key)]
        assert all(su[i][j] + ho[i][j] > 0 for i in range(3) for j in range(3)), key
    whens = re.findall(r'when : "([^"]*)";\s*value : (\S+);', body)
    assert len(whens) == 6 and all(0 < float(v) < 10 for _, v in whens), whens
    assert re.search(r'internal_power \(\) \{\s*related_pin : "CLK";', body)


DFF = "fascil_dff_x1"


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_liberty_dff(corner):
    """The flip-flop is an ff group (next_state D, clocked_on CLK) with one CLK->Q
    rising_edge arc (5 x 5 tables), setup/hold of D against the rising CLK (3 x 3,
    rise and fall), a clock pin, pin caps, leakage in the eight D/CLK/Q states, and no
    D->Q arc."""
    from fascil.sim.char_rowcells import CSLEWS
    text = (ROOT / "lib" / f"fascil_rowcells_{corner}.lib").read_text()
    body = _cell_block(text, DFF)
    assert re.search(r'ff \(IQ, IQN\) \{\s*next_state : "D";\s*clocked_on : "CLK";', body)
    assert 'function : "IQ";' in body and "latch (" not in body
    clk = re.search(r"pin \(CLK\) \{(.*?)\n    \}", body, re.S)[1]
    assert "clock : true;" in clk
    caps = [float(v) for v in re.findall(r"\bcapacitance : (\S+);", body)]
    assert len(caps) == 2 and all(0.0005 < c < 0.03 for c in caps), caps
    types = re.findall(r"timing_type : (\S+);", body)
    assert sorted(types) == ["hold_rising", "rising_edge", "setup_rising"]
    assert re.findall(r'related_pin : "(\S+)";', body) == ["CLK"] * 4
    cons = {}
    for kind in ("setup_rising", "hold_rising"):
        blk = body.split(f"timing_type : {kind};")[1].split("\n      }\n")[0]
        for key in ("rise_constraint", "fall_constraint"):
            rows = re.findall(r'"([^"]*)"', blk.split(key)[1].split(");")[0])
            vals = [[float(v) for v in r.split(",")] for r in rows]
            assert len(vals) == len(CSLEWS) and all(len(r) == len(CSLEWS) for r in vals)
            assert all(math.isfinite(v) and -1 < v < 1 for r in vals for v in r)
            cons[(kind, key)] = vals
    # setup + hold > 0 at every table point: a D edge cannot both be captured and
    # leave the held value alone (a window of zero width would be a broken bench)
    for key in ("rise_constraint", "fall_constraint"):
        su, ho = cons[("setup_rising", key)], cons[("hold_rising", key)]
        assert all(su[i][j] + ho[i][j] > 0 for i in range(3) for j in range(3)), key
    whens = re.findall(r'when : "([^"]*)";\s*value : (\S+);', body)
    assert len(whens) == 8 and all(0 < float(v) < 10 for _, v in whens), whens
    assert {w for w, _ in whens} == {f"{d}D&{c}CLK&{q}Q" for d in ("", "!")
                                     for c in ("", "!") for q in ("", "!")}
    assert re.search(r'internal_power \(\) \{\s*related_pin : "CLK";', body)


@pytest.mark.parametrize("cell,bench,least", [(LATCH, "fascil_dlatch_tb.v", 12),
                                              (DFF, "fascil_dff_tb.v", 14)])
def test_latch_model_bench(cell, bench, least, tmp_path):
    require("iverilog")
    require("vvp")
    out = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out),
                    str(CASES / bench), str(ROOT / "verilog" / f"{cell}.v")],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    m = re.search(r"DONE (\d+) checks (\d+) fails", r.stdout)
    assert m, r.stdout + r.stderr
    assert int(m.group(1)) >= least and int(m.group(2)) == 0, r.stdout


#: the function of each combinational / tie row cell's output, of its input A
#: (the latch and the flip-flop: their own benches above)
FUNCTIONS = {"fascil_inv_x1": lambda a: 1 - a, "fascil_inv_x4": lambda a: 1 - a,
             "fascil_buf_x1": lambda a: a, "fascil_buf_x4": lambda a: a,
             "fascil_tiehi": lambda a: 1, "fascil_tielo": lambda a: 0}


def test_every_row_cell_has_a_model_and_the_block_uses_every_logic_cell(tmp_path):
    """Each row cell's model (verilog/<cell>.v) is the module of that cell with the
    layout's pins (SPECS, which the LEF pins follow); the combinational and tie models
    give their function in Icarus for A = 0 and 1, the tap and fill models elaborate
    (the latch and the flip-flop: test_latch_model_bench); the block uses every
    logic cell."""
    from test_cml_models import module_ports

    from fascil.block import NETLIST
    from fascil.block.netlist import read_verilog
    from fascil.cmos.rowcells import LOGIC
    require("iverilog")
    require("vvp")
    for name, spec in SPECS.items():
        assert module_ports(ROOT / "verilog" / f"{name}.v", name) == list(spec.pins), name
    benched = {n for n, s in SPECS.items() if s.kind in ("tap", "fill")} | set(FUNCTIONS)
    assert benched | {LATCH, DFF} == set(SPECS) and not benched & {LATCH, DFF}
    outs = {n: SPECS[n].output for n in FUNCTIONS}
    lines = ["`timescale 1ns/1ps", "module tb;", "  reg A = 0;",
             f"  wire {', '.join(f'o_{n}' for n in FUNCTIONS)};"]
    for n in sorted(benched):
        pins = [f".{p}({'A' if p != outs.get(n) else f'o_{n}'})" for p in SPECS[n].pins]
        lines.append(f"  {n} u_{n} ({', '.join(pins)});")
    show = " ".join(["%b"] * len(FUNCTIONS))
    lines += ["  initial begin",
              *[f'    A = {a}; #1 $display("R %b {show}", A, '
                f'{", ".join(f"o_{n}" for n in FUNCTIONS)});' for a in (0, 1)],
              "    $finish;", "  end", "endmodule"]
    tb = tmp_path / "rowcells_tb.v"
    tb.write_text("\n".join(lines) + "\n")
    out = tmp_path / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(tb),
                        *(str(ROOT / "verilog" / f"{n}.v") for n in sorted(benched))],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    rows = [ln.split()[1:] for ln in r.stdout.splitlines() if ln.startswith("R ")]
    assert [row[0] for row in rows] == ["0", "1"], r.stdout + r.stderr
    for row in rows:
        a = int(row[0])
        got = dict(zip(FUNCTIONS, row[1:]))
        assert got == {n: str(f(a)) for n, f in FUNCTIONS.items()}, (a, got)
    used = {c for c, _, _ in read_verilog(NETLIST).instances}
    assert set(LOGIC) <= used, set(LOGIC) - used


# --- current-mode cells as LEF blocks --------------------------------------
CML = lef.cml_cells()


def _macros(text):
    return dict(re.findall(r"MACRO (\S+)\n(.*?)\nEND \1", text, re.S))


def test_cml_lef_regenerates_byte_equal():
    """From the catalogue GDS `make cells` wrote (make test builds them first)."""
    missing = [e.name for e in CML if not (BUILD / "gds" / f"{e.name}.gds").is_file()]
    assert not missing, f"run `make cells`: {missing}"
    text = lef.cml_lef_text(BUILD / "gds")
    record.view("lef_cml", text == (ROOT / "lef" / "fascil_cml.lef").read_text())
    assert text == (ROOT / "lef" / "fascil_cml.lef").read_text(), \
        "lef/fascil_cml.lef is stale: run `make lef-cml`"


def _rects(port, layer):
    parts = re.split(r"LAYER (\S+) ;", port)
    out = []
    for name, body in zip(parts[1::2], parts[2::2]):
        if name == layer:
            out += [tuple(map(float, r)) for r in
                    re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
    return out


def _covers(rects, box):
    """The rectangles together cover ``box`` (um)."""
    reg = kdb.Region([kdb.DBox(*r).to_itype(0.001) for r in rects])
    return (kdb.Region(kdb.DBox(*box).to_itype(0.001)) - reg).is_empty()


def test_cml_lef_content():
    macros = _macros((ROOT / "lef" / "fascil_cml.lef").read_text())
    assert set(macros) == {e.name for e in CML}
    for e in CML:
        body = macros[e.name]
        assert "CLASS BLOCK ;" in body and "SYMMETRY X Y ;" in body
        w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())
        assert h == 7.56 and abs(w / 0.48 - round(w / 0.48)) < 1e-9
        pins = re.findall(r"  PIN (\S+)\n", body)
        assert pins == [p for p in lef.cdl_ports(e.cdl_path, e.name)
                        if p not in ("VDD", "VSS")] + ["VDD", "VSS"]
        port = {p: re.search(rf"  PIN {p}\n(.*?)  END {p}\n", body, re.S)[1] for p in pins}
        # the bias on the Metal3 track (y = 1.68, 0.20 wide), edge to edge
        assert _covers(_rects(port["VB"], "Metal3"), (0.0, 1.58, w, 1.78)), e.name
        # the supply rails (in-cell halves, 0.30) along the whole width
        assert _covers(_rects(port["VSS"], "Metal1"), (0.0, 0.0, w, 0.3)), e.name
        assert _covers(_rects(port["VDD"], "Metal1"), (0.0, 7.26, w, 7.56)), e.name
        assert not _covers(_rects(port["VDD"], "Metal1"), (0.0, 0.0, w, 0.3))
        for p in pins:
            direction = re.search(r"DIRECTION (\S+) ;", port[p])[1]
            want = ("INOUT" if p in ("VDD", "VSS") else
                    "OUTPUT" if p in ("OUTP", "OUTN", "Q", "QN", "OUT", "Q0", "Q0N", "Q1", "Q1N")
                    else "INPUT")
            assert direction == want, (e.name, p)
            assert _rects(port[p], "Metal1") or _rects(port[p], "Metal2") \
                or _rects(port[p], "Metal3"), (e.name, p)
        assert "  OBS\n" in body


def test_lef_pins_refuse_a_short(tmp_path):
    """Two pin texts on one connected shape are a short, not two pins."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("shorted")
    m1 = ly.layer(*t.gds_layers["Metal1"])
    c.shapes(m1).insert(kdb.Box(0, 0, 2000, 200))
    txt = ly.layer(*t.textgds_layers["Metal1.pin"])
    c.shapes(txt).insert(kdb.Text("A", kdb.Trans(100, 100)))
    c.shapes(txt).insert(kdb.Text("B", kdb.Trans(1900, 100)))
    with pytest.raises(ValueError, match="short"):
        lef._nets(ly, c)


# --- our cells against the kit's (reports/row_cells.md) ------------------------------
def test_row_cells_report_regenerates():
    text = libcompare.report()
    assert text == (ROOT / "reports" / "row_cells.md").read_text(), \
        "reports/row_cells.md is stale: run `make row-cells-report`"


def _lef_areas(path):
    """{macro: SIZE width x height} of a LEF file (um2)."""
    return {m: float(w) * float(h) for m, w, h in
            re.findall(r"^MACRO (\S+)\n.*?^\s*SIZE (\S+) BY (\S+) ;", path.read_text(),
                       re.M | re.S)}


def test_row_cells_report_figures():
    """Every pair of reports/row_cells.md: each side's Liberty area is its LEF outline
    (ours: lef/fascil_rowcells.lef, written from the layout; the kit's: its stdcell
    LEF); a cell with an input has its input capacitance, a cell with devices its
    leakage, a cell with a combinational arc (inverters, buffers, the latch's D->Q)
    its delays, each within a sane range, on both sides alike."""
    ours = libcompare.Library.read(libcompare.OURS)
    kit = libcompare.Library.read(libcompare.KIT_LIB)
    area_ours = _lef_areas(ROOT / "lef" / "fascil_rowcells.lef")
    area_kit = _lef_areas(t.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef")
    assert {m for m, _ in libcompare.PAIRS} == set(SPECS)
    for mine, theirs in libcompare.PAIRS:
        spec = SPECS[mine]
        drive = 4 if mine.endswith("_x4") else 1
        sides = [(libcompare.figures(ours, mine, drive), area_ours[mine])]
        if theirs:
            sides.append((libcompare.figures(kit, theirs, drive), area_kit[theirs]))
        else:
            assert spec.kind == "tap", f"{mine}: no kit cell to compare with"
        timed = bool(spec.inputs) and mine != DFF      # the flip-flop: CLK->Q only
        for f, lef_area in sides:
            assert f.area == pytest.approx(lef_area, abs=1e-3), (f, lef_area)
            if spec.inputs:
                assert f.cin_ff is not None and 0 < f.cin_ff < 50, f
            else:
                assert f.cin_ff is None, f
            if spec.kind not in ("tap", "fill"):
                assert f.leak_nw is not None and 0 < f.leak_nw < 10, f
            if timed:
                assert 5 < f.rise_ps < 500 and 5 < f.fall_ps < 500, f
            else:
                assert f.rise_ps is None and f.fall_ps is None, f
    # the interpolation returns table values on grid points
    i1, i2 = [0.1, 0.2], [1.0, 2.0]
    assert libcompare.lookup(i1, i2, [[1, 2], [3, 4]], 0.2, 1.0) == 3
    assert libcompare.lookup(i1, i2, [[1, 2], [3, 4]], 0.15, 1.5) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="outside"):
        libcompare.lookup(i1, i2, [[1, 2], [3, 4]], 0.3, 1.5)


# --- characterisation: no silent fallback to the schematic ---------------------------
def test_extraction_failure_is_an_error(tmp_path, monkeypatch):
    from fascil.sim import char_rowcells as ch
    fake = tmp_path / "venv" / "bin"
    fake.mkdir(parents=True)
    kpex = fake / "kpex"
    kpex.write_text("#!/bin/sh\necho 'kpex: simulated failure' >&2\nexit 3\n")
    kpex.chmod(0o755)
    from fascil.verify import pex
    monkeypatch.setattr(pex, "KPEX", kpex)
    monkeypatch.setattr(ch, "BUILD", tmp_path / "rowcells")
    with pytest.raises(RuntimeError, match="kpex extraction failed"):
        ch.extract("fascil_inv_x1")
