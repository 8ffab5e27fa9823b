"""CMOS row cells on the Fascil site.

* every cell between two tap cells (the cells are tapless, like the kit's library),
  the tap cell and the fill cells of >= 2 sites alone, and the abutment row (all cells
  side by side plus a row flipped about x above it, VDD to VDD, alternate cells
  mirrored about y) are kit-DRC clean (run_drc.py --no_density, every other rule run);
* kit LVS of each cell with devices matches its hand-written CDL in cdl/.  A tapless
  cell's wells only reach VDD/VSS through a tap, so the cell is checked flattened
  between two tap cells (the taps hold no devices) under its own name;
* template geometry: width on the site grid, rails, NWell edge, output pin on an
  inner Metal2 track.
"""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import drc_batch, in_batch

from fascil import tech as t
from fascil.cmos import rowcells as rc
from fascil.cmos.assemble import abutment_row, between_taps, single
from fascil.template import HEIGHT, NWELL_Y, RAIL_IN, SITE_W
from fascil.verify.drc import Member
from fascil.verify.lvs import run_lvs

ROOT = Path(__file__).resolve().parent.parent
ALL = list(rc.SPECS)
TAPLESS = [n for n in ALL if n != rc.TAP]
ALONE = [rc.TAP, "fascil_fill2", "fascil_fill4", "fascil_fill8"]


ROW = "fascil_rowcells_abut"


def _makers() -> dict:
    """The row-cell DRC layouts: the alone cells, every tapless cell between two tap
    cells, and the abutment row, each a member of one batch run."""
    def alone(cell):
        return lambda d: Member(cell, single(cell, d / f"{cell}.gds"), cell)

    def intap(cell):
        return lambda d: Member(f"{cell}_intap", between_taps(cell, d / f"{cell}_intap.gds"),
                                f"{cell}_intap")

    makers = {c: alone(c) for c in ALONE}
    makers.update({f"{c}_intap": intap(c) for c in TAPLESS})
    makers[ROW] = lambda d: Member(ROW, abutment_row(d / "abut.gds"), ROW)
    return makers


def rowcells_batch() -> dict:
    return drc_batch("rowcells", _makers())


@in_batch("rowcells")
@pytest.mark.parametrize("cell", ALONE)
def test_drc_alone(cell):
    r = rowcells_batch()[cell]
    assert r["clean"], f"{cell}: DRC {r['summary']}"


@in_batch("rowcells")
@pytest.mark.parametrize("cell", TAPLESS)
def test_drc_between_taps(cell):
    r = rowcells_batch()[f"{cell}_intap"]
    assert r["clean"], f"tap|{cell}|tap: DRC {r['summary']}"


@in_batch("rowcells")
def test_drc_abutment_row():
    r = rowcells_batch()[ROW]
    ly = kdb.Layout()
    ly.read(r["gds"])
    names = {i.cell.name for i in ly.cell(ROW).each_inst()}
    assert names == set(ALL)
    assert r["clean"], f"abutment row: DRC {r['summary']}"


@pytest.mark.parametrize("cell", rc.LOGIC)
def test_lvs(cell, tmp_path):
    gds = between_taps(cell, tmp_path / f"{cell}.gds", flat_name=cell)
    cdl = ROOT / "cdl" / f"{cell}.cdl"
    r = run_lvs(gds, cdl, topcell=cell, run_dir=tmp_path / "lvs")
    assert r.clean, f"{cell}: LVS {r.summary()}"


def _shapes(cell):
    cv = rc.rowcell(cell)
    from pdkmaster.io.klayout import export2db
    ly = kdb.Layout()
    ly.dbu = 0.001
    export2db(cv.cell, pya_layout=ly, gds_layers=t.gds_layers,
              textgds_layers=t.textgds_layers, add_pin_label=True, merge=True)
    from fascil.layout import insert_gds_extra
    insert_gds_extra(ly, ly.cell(cell), cv.cell)
    return ly, ly.cell(cell)


def _region(ly, c, name):
    return kdb.Region(c.begin_shapes_rec(ly.layer(*t.gds_layers[name])))


@pytest.mark.parametrize("cell", ALL)
def test_template_geometry(cell):
    ly, c = _shapes(cell)
    box = _region(ly, c, "prBoundary").bbox().to_dtype(ly.dbu)
    assert box.bottom == 0 and box.left == 0 and abs(box.top - HEIGHT) < 1e-9
    n = box.width() / SITE_W
    assert abs(n - round(n)) < 1e-9
    # rails: the in-cell halves of the 0.60 rails, pins on them
    pins = _region(ly, c, "Metal1.pin")
    for y0, y1 in ((0.0, RAIL_IN), (HEIGHT - RAIL_IN, HEIGHT)):
        rail = kdb.Region(kdb.DBox(0, y0, box.width(), y1).to_itype(ly.dbu))
        assert (rail - pins).is_empty()
    # NWell: the upper half, full width
    nw = _region(ly, c, "NWell").merged()
    assert nw.bbox().to_dtype(ly.dbu) == kdb.DBox(0, NWELL_Y, box.width(), HEIGHT)
    assert nw.count() == 1 and nw.area() == nw.bbox().area()
    spec = rc.SPECS[cell]
    if spec.output:
        m2 = _region(ly, c, "Metal2.pin")
        assert m2.count() == 1
        xc = m2.bbox().to_dtype(ly.dbu).center().x
        k = round(xc / SITE_W)
        assert abs(xc - k * SITE_W) < 1e-9 and 0 < k < round(n), f"{cell}: output x={xc}"
        assert abs(m2.bbox().to_dtype(ly.dbu).width() - t.Metal2.min_width) < 1e-9


def test_not_a_kit_cell():
    """Our cells are 7.56 um tall on our own site: no kit cell (3.78 um rows) has that
    outline, so none can be equal to one."""
    ly = kdb.Layout()
    ly.read(str(t.STDCELL_GDS))
    heights = {round(c.dbbox_per_layer(ly.layer(189, 4)).height(), 3)
               for c in ly.each_cell() if c.name.startswith("sg13g2_")}
    assert heights and HEIGHT not in heights


def test_bad_cell_names_the_choice():
    from fascil.cmos import pcells as pc
    with pytest.raises(ValueError, match="drive=2"):
        pc.inv(drive=2)
    with pytest.raises(ValueError, match="sites=3"):
        pc.fill(sites=3)
    with pytest.raises(ValueError, match="unknown row cell"):
        rc.rowcell("fascil_nand2")


def _fingers(spec, side):
    """Gate net of every finger the generator's strip draws on one side (0 NMOS, 1 PMOS)."""
    out = []
    for g in spec.gates:
        if g is rc.BREAK:
            continue
        gn = g[side] if isinstance(g, tuple) else g
        if gn is not None:
            out.append(gn)
    return sorted(out)


def _schematic_is_the_drawn_cell(text, spec, where):
    sub = re.search(r"^\.SUBCKT (\S+) (.*)$", text, re.M)
    assert sub and sub.group(1) == spec.name, (where, sub and sub.group(0))
    assert sub.group(2).split() == [*spec.pins, "VDD", "VSS"], where
    for side, model, wf in ((0, "sg13_lv_nmos", spec.wn), (1, "sg13_lv_pmos", spec.wp)):
        fingers = []
        for ln in text.splitlines():
            f = ln.split()
            if f and f[0][0] in "Mm" and f[5] == model:
                kw = dict(x.split("=") for x in f[6:])
                ng = int(kw["ng"])
                fingers += [f[2]] * ng
                assert float(kw["w"].rstrip("u")) / ng == pytest.approx(wf), (where, ln)
        assert sorted(fingers) == _fingers(spec, side), (where, model)


def test_pcells_registered():
    """Every row cell is drawn by a registered PCell, and the schematic each PCell gives
    (its hand-written CDL) is the cell the generator draws at the same parameters: the
    subcircuit is named as the drawn cell, its ports are the cell's pins and supplies,
    and its devices are the drawn strip's fingers, gate net by gate net on each side
    (a device of ng fingers counts ng times), each finger of the drawn width.  A PCell
    without a schematic draws a cell without devices (tap, fill)."""
    from fascil.cmos import pcells  # noqa: F401
    from fascil.pcells import REGISTRY
    rows = {n: p for n, p in REGISTRY.items() if "rowcell" in p.tags}
    drawn = set()
    for name, pdef in rows.items():
        choices = [p for p in pdef.params if p.choices]
        assert len(choices) <= 1, name
        for params in ([{choices[0].name: c} for c in choices[0].choices] if choices else [{}]):
            spec = pdef.generator(**params).spec
            drawn.add(spec.name)
            if pdef.schematic is None:
                assert spec.kind in ("tap", "fill") and not _fingers(spec, 0), (name, params)
            else:
                _schematic_is_the_drawn_cell(pdef.schematic(**params), spec, (name, params))
    assert drawn == set(rc.SPECS)


# --- the latch ------------------------------------------------------
LATCH = "fascil_dlatch_x1"


def _cdl_devices(cell):
    """{name: (d, g, s, model, w)} of a hand-written CDL."""
    out = {}
    for ln in (ROOT / "cdl" / f"{cell}.cdl").read_text().splitlines():
        f = ln.split()
        if f and f[0].upper().startswith("M"):
            w = float(next(x for x in f if x.startswith("w="))[2:-1])
            out[f[0]] = (f[1], f[2], f[3], f[5], w)
    return out


def test_latch_sizes_match_the_cdl_and_trip_at_mid_supply():
    """Every device of the CDL has the generator's width; an inverter of those widths
    switches within 5 mV of VDD/2 at tt (ngspice DC sweep, about a second)."""
    from fascil.sim import ngspice as ng
    from fascil.sim.char_rowcells import inverter_trip
    devs = _cdl_devices(LATCH)
    assert len(devs) == 14
    spec = rc.SPECS[LATCH]
    for name, (_, _, _, model, w) in devs.items():
        want = spec.wn if model == "sg13_lv_nmos" else spec.wp
        assert w == pytest.approx(want), name
    tt = ng.CORNERS["tt"]
    trip = inverter_trip(tt, spec.wn, spec.wp)
    assert abs(trip - tt.vdd / 2) < 0.005, trip
    # the thesis' P/N = 2 would switch measurably higher in this process
    assert inverter_trip(tt, spec.wn, 2 * spec.wn) - tt.vdd / 2 > 0.01


def test_latch_cdl_latches(tmp_path):
    """The hand-written CDL (the LVS reference) in ngspice at tt: Q follows D while CLK
    is high, holds while CLK is low (D toggling), and takes D again when CLK rises."""
    from fascil.sim import ngspice as ng
    tt = ng.CORNERS["tt"]
    sub = (ROOT / "cdl" / f"{LATCH}.cdl").read_text()
    sub = "\n".join(("X" + ln) if ln[:1].upper() == "M" else ln for ln in sub.splitlines())
    v = tt.vdd
    # (time ns, D, CLK): edges 20 ps, samples at the end of each 1 ns step
    steps = [(0, 0, 1), (1, 1, 1), (2, 0, 1), (3, 1, 1), (4, 1, 0), (5, 0, 0), (6, 1, 0),
             (7, 0, 0), (8, 0, 1), (9, 1, 1), (10, 1, 0), (11, 0, 0)]
    want_q = [0, 1, 0, 1, 1, 1, 1, 1, 0, 1, 1, 1]

    def pwl(k):
        pts = [f"0 {steps[0][k] * v}"]
        for (t0, *a), (_, *b) in zip(steps, steps[1:]):
            pts.append(f"{t0 + 1}n {a[k - 1] * v} {t0 + 1.02}n {b[k - 1] * v}")
        return "PWL(" + " ".join(pts) + ")"

    deck = ng.header("latch CDL function", tt, resistors=False) + sub + "\n" + (
        f"VDD vdd 0 {v}\nVSS vss 0 0\nVD d 0 {pwl(1)}\nVC clk 0 {pwl(2)}\n"
        f"X1 d clk q vdd vss {LATCH}\nCL q 0 5f\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        "tran 2p 12n\nwrdata out.dat v(q)\n.endc\n.end\n")
    d = ng.run(deck, f"test_latch_cdl_{tmp_path.name}", datafile="out.dat")
    tm = d["time"] * 1e9
    for (t0, dv, ck), q in zip(steps, want_q):
        got = d["v(q)"][tm <= t0 + 0.95][-1]
        assert abs(got - q * v) < 0.1 * v, (t0, dv, ck, got)


def _strip_devices(cell, side):
    """{(gate net, {source/drain nets})} the generator's strip draws on one side."""
    spec = rc.SPECS[cell]
    got = set()
    for i, g in enumerate(spec.gates):
        if g is rc.BREAK:
            continue
        gn = g[side] if isinstance(g, tuple) else g
        a, b = spec.columns[i][side], spec.columns[i + 1][side]
        got.add((gn, frozenset((a, b))))
    return got


def _diffusion_strips(cell):
    """(NMOS, PMOS) diffusion strips the generator draws: Activ pieces below and above
    the NWell edge."""
    ly, c = _shapes(cell)
    act = _region(ly, c, "Activ").merged()
    edge = round(NWELL_Y / ly.dbu)
    n = [p for p in act.each() if p.bbox().top <= edge]
    p = [p for p in act.each() if p.bbox().bottom >= edge]
    assert len(n) + len(p) == act.count(), f"{cell}: Activ across the NWell edge"
    return len(n), len(p)


def test_latch_layout_is_the_circuit():
    """The generator's strip draws exactly the CDL's devices (gate net and source/drain
    nets per NMOS and per PMOS: the split transmission gates are the devices whose
    NMOS and PMOS gates differ), and its diffusion break cuts each side's diffusion in
    two in the drawn layout."""
    spec = rc.SPECS[LATCH]
    devs = _cdl_devices(LATCH)
    for side, model in ((0, "sg13_lv_nmos"), (1, "sg13_lv_pmos")):
        want = {(gg, frozenset((dd, ss))) for dd, gg, ss, m, _ in devs.values() if m == model}
        assert _strip_devices(LATCH, side) == want, model
    breaks = spec.gates.count(rc.BREAK)
    assert _diffusion_strips(LATCH) == (breaks + 1, breaks + 1) == (2, 2)


def test_split_gate_and_level_errors():
    from dataclasses import replace
    spec = rc.SPECS[LATCH]
    bad = replace(spec, stack=(("CLK",), ("CLKN",), ("X",), ("XB", "D")))
    with pytest.raises(ValueError, match="split gate"):
        rc.build(bad)
    bad = replace(spec, stack=(("CLKN",), ("CLK",), ("CLKN",), ("X", "XB", "D")))
    with pytest.raises(ValueError, match="overlap on level"):
        rc.build(bad)
    bad = replace(spec, pin_access={"D": 6})
    with pytest.raises(ValueError, match="not a supply column"):
        rc.build(bad)
    bad = replace(spec, gates=spec.gates[:-1])
    with pytest.raises(ValueError, match="gates for"):
        rc.build(bad)
    with pytest.raises(ValueError, match="drive=4"):
        from fascil.cmos import pcells as pc
        pc.dlatch(drive=4)


# --- the flip-flop ----------------------------------------------------------------------
DFF = "fascil_dff_x1"


def test_dff_sizes_and_devices_match_the_cdl():
    """22 devices of the latch's widths; the generator's strip draws exactly the CDL's
    devices (gate net and source/drain nets per NMOS and per PMOS; each once: no two
    devices of the CDL share gate and terminals), four split transmission gates, one
    diffusion break, and the cell is 15 sites wide."""
    devs = _cdl_devices(DFF)
    assert len(devs) == 22
    spec, latch = rc.SPECS[DFF], rc.SPECS[LATCH]
    for name, (_, _, _, model, w) in devs.items():
        want = latch.wn if model == "sg13_lv_nmos" else latch.wp
        assert w == pytest.approx(want), name
    for side, model in ((0, "sg13_lv_nmos"), (1, "sg13_lv_pmos")):
        want = [(gg, frozenset((dd, ss))) for dd, gg, ss, m, _ in devs.values() if m == model]
        assert len(set(want)) == len(want) == 11
        assert _strip_devices(DFF, side) == set(want), model
    # four transmission gates: the CDL's clocked NMOS pass devices (not to VSS), two
    # on each clock phase
    tg = sorted(g for d, g, s, m, _ in devs.values()
                if m == "sg13_lv_nmos" and g in ("CLK", "CLKN") and "VSS" not in (d, s))
    assert tg == ["CLK", "CLK", "CLKN", "CLKN"], tg
    breaks = spec.gates.count(rc.BREAK)
    assert _diffusion_strips(DFF) == (breaks + 1, breaks + 1) == (2, 2)
    assert rc._place(spec)[0] == 15


def test_dff_cdl_is_a_flip_flop(tmp_path):
    """The hand-written CDL (the LVS reference) in ngspice at tt: Q takes D at each
    rising CLK edge only (D toggling while CLK is high or low never reaches Q)."""
    from fascil.sim import ngspice as ng
    tt = ng.CORNERS["tt"]
    sub = (ROOT / "cdl" / f"{DFF}.cdl").read_text()
    sub = "\n".join(("X" + ln) if ln[:1].upper() == "M" else ln for ln in sub.splitlines())
    v = tt.vdd
    # (time ns, D, CLK): edges 20 ps, samples at the end of each 1 ns step
    steps = [(0, 1, 0), (1, 1, 1), (2, 0, 1), (3, 0, 0), (4, 1, 0), (5, 0, 0), (6, 0, 1),
             (7, 1, 1), (8, 1, 0), (9, 1, 1), (10, 0, 1), (11, 0, 0), (12, 0, 1)]
    want_q = [None, 1, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0]

    def pwl(k):
        pts = [f"0 {steps[0][k] * v}"]
        for (t0, *a), (_, *b) in zip(steps, steps[1:]):
            pts.append(f"{t0 + 1}n {a[k - 1] * v} {t0 + 1.02}n {b[k - 1] * v}")
        return "PWL(" + " ".join(pts) + ")"

    deck = ng.header("dff CDL function", tt, resistors=False) + sub + "\n" + (
        f"VDD vdd 0 {v}\nVSS vss 0 0\nVD d 0 {pwl(1)}\nVC clk 0 {pwl(2)}\n"
        f"X1 d clk q vdd vss {DFF}\nCL q 0 5f\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        "tran 2p 13n\nwrdata out.dat v(q)\n.endc\n.end\n")
    d = ng.run(deck, f"test_dff_cdl_{tmp_path.name}", datafile="out.dat")
    tm = d["time"] * 1e9
    for (t0, dv, ck), q in zip(steps, want_q):
        got = d["v(q)"][tm <= t0 + 0.95][-1]
        # before the first rising edge Q holds whichever state it powered up in: a
        # rail either way, never in between
        rails = (0, 1) if q is None else (q,)
        assert min(abs(got - r * v) for r in rails) < 0.1 * v, (t0, dv, ck, got)


def test_dff_drive_refused():
    from fascil.cmos import pcells as pc
    with pytest.raises(ValueError, match="drive=2"):
        pc.dff(drive=2)
