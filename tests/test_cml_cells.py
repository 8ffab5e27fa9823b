"""The hand-written CDL of every current-mode cell carries the sizes of the plan it is
drawn from (fascil.cells.cml.stage_plan): a re-sized cell whose CDL was not updated
fails here with the device named, before LVS does."""
import re

import pytest

from fascil.catalog import CELLS
from fascil.cells import cml

FAMILY = {"cml_buf": "buf", "cml_dlatch": "latch", "cml_dff": "latch", "cml_div2": "latch",
          "cml_demux12": "latch"}
#: stages of the multi-latch cells (instance-name suffixes in their CDL)
STAGE_TAGS = {"cml_dff": ("M", "S"), "cml_div2": ("M", "S"),
              "cml_demux12": ("A1", "A2", "B1", "B2", "B3")}
#: the Release 1 cells and the DEMUX (the clock-control cells: tests/test_clkctl.py)
CML = [e for e in CELLS if e.pcell in FAMILY]


def _cdl_devices(path):
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^(M\w+)\s.*sg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", line)
        if m:
            out[m.group(1)] = (float(m.group(2)), float(m.group(3)), int(m.group(4)))
        m = re.match(r"^(R\w+)\s.*\s(rppd|rsil)\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if m:
            out[m.group(1)] = (m.group(2), float(m.group(3)), float(m.group(4)))
    return out


@pytest.mark.parametrize("entry", CML, ids=lambda e: e.name)
def test_cdl_sizes_follow_the_sizing(entry):
    fam = FAMILY[entry.pcell]
    res = entry.params.get("res", "rppd")
    dev = cml.Devices.of(cml.stage_plan(entry.params["i_tail_ua"] * 1e-6, res, fam))
    got = _cdl_devices(entry.cdl_path)
    sw = (dev.switch.w, dev.switch.l, dev.switch.ng)
    tail = (dev.tail.w, dev.tail.l, dev.tail.ng)
    load = (dev.res_kind, dev.res_w, dev.res_l)
    latch = {"M1": sw, "M2": sw, "M3": sw, "M4": sw, "M5": tail, "M6": tail,
             "RP": load, "RN": load}
    if fam == "buf":
        want = {"M1": sw, "M2": sw, "MT": tail, "RP": load, "RN": load}
    elif entry.pcell == "cml_dlatch":
        want = latch
    else:                                   # the latch once per stage
        want = {f"{k}{s}": v for s in STAGE_TAGS[entry.pcell] for k, v in latch.items()}
    assert got == want, \
        f"{entry.cdl}: {got} != sizing {want}"


def test_latch_is_wider_than_buffer_rows_allow():
    """The latch row has six gate buses: its finger cap must be below the buffer's."""
    assert cml.max_finger_w(6, "rppd") < cml.max_finger_w(3, "rppd")
    with pytest.raises(ValueError, match="no longer fits"):
        cml.MAX_WF["probe"] = 5.0
        try:
            cml._fit("probe", 6, "rppd")
        finally:
            del cml.MAX_WF["probe"]


# --- rsil: folded loads -------------------------------------------------------------------
RSIL = [e for e in CML if e.params.get("res") == "rsil"]


def test_rsil_cells_in_catalogue():
    # the DEMUX is drawn with rppd loads only (fascil/cells/demux.py)
    assert {e.pcell for e in RSIL} == set(FAMILY) - {"cml_demux12"}, \
        "every release-1 current-mode cell has a shipped rsil variant"


@pytest.mark.parametrize("entry", CML, ids=lambda e: e.name)
def test_cdl_load_gives_the_swing(entry):
    """The CDL writes each load as one resistor of the total length of the drawn
    segments (rsil: two or more, folded; rppd: one upright).  By the kit's resistor
    model (fascil.primitives.resload.resistance, checked against the kit's own
    subcircuits in ngspice by tests/test_prim_resload_guardring.py) that load times
    I_tail is the load type's swing (cml.SWING: rppd 0.30 V, rsil 0.25 V)."""
    from fascil.primitives import resload as rl

    res = entry.params.get("res", "rppd")
    i_tail = entry.params["i_tail_ua"] * 1e-6
    segments = cml.stage_plan(i_tail, res).load.segments
    assert (segments >= 2) if res == "rsil" else (segments == 1), segments
    loads = {v for k, v in _cdl_devices(entry.cdl_path).items() if k.startswith("R")}
    assert len(loads) == 1, loads
    (kind, w, l), = loads
    assert kind == res
    assert rl.resistance(kind, w, l, segments) * i_tail == \
        pytest.approx(cml.SWING[res][0], rel=0.01), (entry.name, w, l, segments)


@pytest.mark.parametrize("entry", RSIL, ids=lambda e: e.name)
def test_rsil_layout_is_folded(entry):
    """The built cell (make cells) holds 2 x segments horizontal rsil bodies (PolyRes)
    per stage, each segment length long and w high, all inside the fold's room."""
    import klayout.db as kdb
    from conftest import BUILD
    from fascil.primitives.resload import POLYRES_GDS

    gds = BUILD / "gds" / f"{entry.name}.gds"
    assert gds.is_file(), f"{gds} missing: run `make cells` (make test does)"
    dev = cml.Devices.of(cml.stage_plan(entry.params["i_tail_ua"] * 1e-6, "rsil"))
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*POLYRES_GDS)
    boxes = [p.bbox() for p in kdb.Region(ly.cell(entry.name).begin_shapes_rec(li)).each()]
    stages = 2 if entry.pcell in ("cml_dff", "cml_div2") else 1
    assert len(boxes) == stages * 2 * dev.res_segments
    um = 1 / ly.dbu
    seg_l = dev.res_l / dev.res_segments
    lo, hi = cml.fold_room()
    for b in boxes:
        assert (b.width(), b.height()) == (round(seg_l * um), round(dev.res_w * um))
        assert lo * um - 1 <= b.bottom and b.top <= hi * um + 1


# --- PCell parameter check ------------------------------------------------------------------
@pytest.mark.parametrize("fn", ["cml_buf", "cml_dlatch", "cml_dff", "cml_div2"])
@pytest.mark.parametrize("params, match", [
    ({"res": "rhigh"}, r"res='rhigh': must be one of rppd \| rsil"),
    ({"i_tail_ua": 999.5}, r"must be an integer"),
    ({"i_tail_ua": 199}, r"below 200 uA"),
    ({"i_tail_ua": 2001}, r"above 2000 uA, outside the rppd range 200..2000 uA: .*upper "
                          r"end: the largest rppd tail"),
    ({"i_tail_ua": 1031, "res": "rsil"}, r"above 1030 uA, outside the rsil range 200..1030 "
                                         r"uA: .*upper end: the widest rsil load whose fold"),
    ({"i_tail_ua": 150, "res": "rsil"}, r"below 200 uA"),
])
def test_pcell_refuses(fn, params, match):
    with pytest.raises(ValueError, match=match):
        getattr(cml, fn)(**params)


def test_rsil_limit_is_the_fold():
    """rsil_max_ua is where the fold stops fitting: the load at the limit folds inside
    fold_room, one uA more needs a wider load that does not, and the cells' load check
    refuses that load; the catalogue's rsil range ends at the same current."""
    import dataclasses

    from fascil.primitives import resload as rl
    from fascil.sizing import catalogue

    hi = cml.rsil_max_ua()
    lo_y, hi_y = cml.fold_room()
    assert rl.fold_height(cml.load_width(hi * 1e-6, "rsil")) <= hi_y - lo_y + 1e-9
    assert rl.fold_height(cml.load_width((hi + 1) * 1e-6, "rsil")) > hi_y - lo_y
    at_hi = cml.stage_plan(hi * 1e-6, "rsil")
    cml.check_load(at_hi)
    wider = dataclasses.replace(at_hi, i_tail=(hi + 1) * 1e-6, load=dataclasses.replace(
        at_hi.load, w=cml.load_width((hi + 1) * 1e-6, "rsil")))
    with pytest.raises(ValueError, match="folds to .* more than"):
        cml.check_load(wider)
    assert catalogue.TAIL_UA["rsil"][1] == hi
    with pytest.raises(ValueError, match="above 1030 uA, the upper end of the catalogue"):
        cml.stage_plan((hi + 1) * 1e-6, "rsil")


def test_fold_refuses_what_it_cannot_draw():
    from fascil.layout import Canvas
    from fascil.primitives import resload as rl

    cv = Canvas.new("x", ["VDD", "OUTP", "OUTN"])
    with pytest.raises(ValueError, match="2 or more segments"):
        rl.draw_folded(cv, rl.plan("rsil", 1.0, l=7.8, i_ma=0.8), 0.0, 6.0, {}, 7.4, 0.26)
    with pytest.raises(ValueError, match="only rsil loads are folded"):
        rl.draw_folded(cv, rl.plan("rppd", 1.0, l=2.0, segments=2, i_ma=0.8), 0.0, 6.0, {},
                       7.4, 0.26)


# --- ptap ring: contact rows drawn as arrays (linear time), same contacts -------------------
def test_ring_contacts_are_arrays_at_the_row_positions(tmp_path, monkeypatch):
    """draw_ring adds each contact row as one array (PDKMaster merges every added shape
    into the net's shapes: one call per contact was quadratic), and the arrays put a
    contact exactly where the one-by-one rows did (_contact_centres, gaps left open)."""
    import klayout.db as kdb
    from fascil import tech as t
    from fascil.layout import Canvas, export_gds
    from fascil.primitives import guardring as gr

    calls = []
    orig = Canvas.via

    def counting(self, net, via, x, y, **kw):
        if via is t.Cont:
            calls.append((x, y, kw.get("columns", 1), kw.get("rows", 1)))
        return orig(self, net, via, x, y, **kw)

    monkeypatch.setattr(Canvas, "via", counting)
    cv = Canvas.new("ringprobe", ["VSS"])
    gaps = [(40.0, 41.0), (41.4, 42.4), (150.0, 152.0)]
    ring = gr.draw_ring(cv, (0.0, 0.0, 300.0, 6.0), "p", "VSS", top_gaps=gaps)
    assert len(calls) <= 2 + 4 + 2, calls          # bottom, top in runs, left, right
    assert sum(c * r for _x, _y, c, r in calls) > 1500
    gds = tmp_path / "ring.gds"
    export_gds(cv.cell, gds)
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*t.gds_layers[t.Cont.name])
    got = sorted((round(b.center().x), round(b.center().y)) for b in
                 (p.bbox() for p in kdb.Region(ly.cell("ringprobe").begin_shapes_rec(li)).each()))
    # expected: the one-by-one positions of the rows and columns
    X0, Y0, X1, Y1 = ring.outer
    enc, cw = gr._ENC_ACT, gr._CW
    half = cw / 2 + t.enclosure(t.Cont, t.Metal1, top=True)[1]
    sp = max(s for _w, s in [(0, t.Metal1.min_space), *t.Metal1.space_table] if s < 0.5)
    keep = [(g0 - sp, g1 + sp) for g0, g1 in gaps]
    yb, yt = Y0 + gr.RING_ACT_W / 2, Y1 - gr.RING_ACT_W / 2
    want = [(x, yb) for x in gr._contact_centres(X0 + enc, X1 - enc)]
    want += [(x, yt) for x in gr._contact_centres(X0 + enc, X1 - enc)
             if all(x + half <= k0 or x - half >= k1 for k0, k1 in keep)]
    for xc in (X0 + gr.RING_ACT_W / 2, X1 - gr.RING_ACT_W / 2):
        want += [(xc, y) for y in gr._contact_centres(0.0 - enc + t.Cont.min_space,
                                                       6.0 + enc - t.Cont.min_space)]
    assert got == sorted((round(x * 1000), round(y * 1000)) for x, y in want)


# --- electromigration: every branch-current element sized from the kit's figures ----------
def test_em_figures_agree_with_the_kit_lef():
    """fascil.tech's current table (process specification, typed in) against the kit
    tech LEF's DCCURRENTDENSITY AVERAGE where the LEF gives one: wide metal (mA/um) and
    cuts (mA per cut).  The narrow-line caps (0.36 / 0.6 mA) and Cont (0.3 mA) are in
    the specification only."""
    from fascil import tech as t
    from fascil.primitives.resload import lef_dc_density

    for layer in t.EM_LEF_CHECK:
        lef = lef_dc_density(layer)
        ours = t.EM_CUT[layer] if layer in t.EM_CUT else t.EM_METAL[layer][2]
        assert ours == lef, (layer, ours, lef)
    assert t.metal_imax_ma("Metal1", 0.26) == 0.36
    assert t.metal_imax_ma("Metal2", 0.2) == 0.6
    assert t.metal_imax_ma("Metal2", 0.5) == pytest.approx(1.0)
    assert t.metal_width_for("Metal2", 1.0) == 0.5
    assert t.cuts_for("Via1", 1.0) == 3 and t.cuts_for("Cont", 1.0) == 4
    with pytest.raises(ValueError, match="below the narrowest width"):
        t.metal_imax_ma("Metal1", 0.1)


def _em_failures(ledger, cell):
    """Entries of an EM ledger that the layout ``cell`` (klayout.db) or the kit's current
    figures do not meet: capacity below the current, or the drawn shape (measured in the
    layout at the entry's probe) narrower / with fewer cuts than the ledger says."""
    import klayout.db as kdb
    from fascil import tech as t

    ly = cell.layout()
    um = 1 / ly.dbu
    regions = {}

    def region(name):
        if name not in regions:
            li = ly.find_layer(*t.gds_layers[name])
            regions[name] = (kdb.Region(cell.begin_shapes_rec(li)).merged()
                             if li is not None else kdb.Region())
        return regions[name]

    bad = []
    for e in ledger:
        if e["kind"] == "width":
            cap = sum(t.metal_imax_ma(lay, e["w"]) for lay in e["layers"])
            if cap < e["i_ma"] - 1e-9:
                bad.append((e["what"], f"{cap:.3g} mA < {e['i_ma']:.3g} mA"))
            x, y = (round(v * um) for v in e["at"])
            big = 20 * um
            line = (kdb.Box(x - big, y, x + big, y + 1) if e["axis"] == "x"
                    else kdb.Box(x, y - big, x + 1, y + big))
            for lay in e["layers"]:
                pieces = [p.bbox() for p in (region(lay) & kdb.Region(line)).each()
                          if p.bbox().enlarged(1, 1).contains(kdb.Point(x, y))]
                got = max(((b.width() if e["axis"] == "x" else b.height()) / um
                           for b in pieces), default=0.0)
                if got < e["w"] - 1e-6:
                    bad.append((e["what"], f"{lay} {got:.3f} um drawn at {e['at']}, "
                                           f"ledger {e['w']} um"))
        else:
            lay = e["layers"][0]
            cap = e["n"] * t.cut_imax_ma(lay)
            if cap < e["i_ma"] - 1e-9:
                bad.append((e["what"], f"{e['n']} x {lay}: {cap:.3g} mA < {e['i_ma']:.3g} mA"))
            box = kdb.Box(*(round(v * um) for v in e["box"]))
            got = sum(1 for p in region(lay).each() if box.contains(p.bbox().center()))
            if got < e["n"]:
                bad.append((e["what"], f"{got} {lay} cuts drawn in {e['box']}, ledger {e['n']}"))
    return bad


@pytest.mark.parametrize("entry", CML, ids=lambda e: e.name)
def test_branch_current_paths_meet_the_em_limits(entry):
    """Every element of the cell's branch-current paths (the generator's ledger: load
    head contacts, VDD straps, output stubs and drops, the Via1 (and Via2) cuts where a
    drop meets its drain bus, the drain and source buses, the VSS down straps and
    their vias, the source/drain column contacts) carries its current within the kit's
    figures (fascil.tech), and the built layout (make cells) has it drawn that wide /
    with that many cuts at the ledger's probe.  A corrupted ledger must fail."""
    import klayout.db as kdb
    from conftest import BUILD

    gds = BUILD / "gds" / f"{entry.name}.gds"
    assert gds.is_file(), f"{gds} missing: run `make cells` (make test does)"
    from fascil.pcells import load_all
    cv = load_all()[entry.pcell].generator(**entry.params, name=entry.name)
    ledger = cv.cell.em
    outs = {"cml_buf": ("OUTP", "OUTN"),
            "cml_demux12": ("Q0", "Q0N", "Q1", "Q1N")}.get(entry.pcell, ("Q", "QN"))
    whats = {e["what"] for e in ledger}
    for net in outs:
        assert {f"{net} drop", f"{net} drop to bus", f"{net} bus"} <= whats, whats
    assert "VSS down strap" in whats and any(w.startswith("VDD strap") for w in whats)
    ly = kdb.Layout()
    ly.read(str(gds))
    assert _em_failures(ledger, ly.cell(entry.name)) == []
    # negative controls: a bus drawn narrower than its ledger says, a via row with a
    # cut fewer than its current needs, a current above what the drawn drop carries
    bus = next(e for e in ledger if e["what"] == f"{outs[0]} bus")
    assert _em_failures([dict(bus, w=bus["w"] + 0.1)], ly.cell(entry.name))
    drop = next(e for e in ledger if e["what"] == f"{outs[0]} drop")
    assert _em_failures([dict(drop, i_ma=drop["i_ma"] * 2)], ly.cell(entry.name))
    cuts = next(e for e in ledger if e["what"] == f"{outs[0]} drop to bus")
    assert _em_failures([dict(cuts, n=cuts["n"] - 1)], ly.cell(entry.name))


@pytest.mark.parametrize("entry", CML, ids=lambda e: e.name)
def test_vss_ring_is_one_piece_of_metal(entry):
    """Every piece of the ptap ring's Metal1 reaches the VSS rail through metal alone
    (Metal1/Via1/Metal2/Via2/Metal3, no diffusion): a piece of the ring's top side
    between two supply crossings joined only through the ptap diffusion passes LVS but
    not kpex's RC extraction (docs/extraction.md)."""
    import klayout.db as kdb
    from conftest import BUILD
    from fascil import tech as t
    from fascil.template import RING_TOP

    gds = BUILD / "gds" / f"{entry.name}.gds"
    assert gds.is_file(), f"{gds} missing: run `make cells` (make test does)"
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(entry.name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    names = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
    regs = {n: l2n.make_layer(ly.layer(*t.gds_layers[n]), n) for n in names}
    for a, b in zip(names, names[1:]):
        l2n.connect(regs[a])
        l2n.connect(regs[a], regs[b])
    l2n.connect(regs["Metal3"])
    l2n.extract_netlist()
    um = 1 / ly.dbu
    width = top.bbox().width()
    m1 = kdb.Region(top.begin_shapes_rec(ly.layer(*t.gds_layers["Metal1"])))
    ring_top = m1 & kdb.Region(kdb.Box(0, round((RING_TOP - 0.2) * um), width,
                                       round(RING_TOP * um)))
    rail = kdb.Point(width // 2, round(0.1 * um))
    rail_net = l2n.probe_net(regs["Metal1"], rail)
    assert rail_net is not None
    pieces = list(ring_top.merged().each())
    assert pieces
    # pieces of the ring's top Metal1 (VDD straps cross it between them)
    vdd_pin = l2n.probe_net(regs["Metal1"], kdb.Point(width // 2, round(7.5 * um)))
    for p in pieces:
        c = p.bbox().center()
        net = l2n.probe_net(regs["Metal1"], c)
        if vdd_pin is not None and net is not None and net.cluster_id == vdd_pin.cluster_id:
            continue                                 # a VDD strap crossing the ring
        assert net is not None and net.cluster_id == rail_net.cluster_id, \
            f"ring piece at {c.x / um:.2f} um not joined to the VSS rail in metal"


def test_latch_gain_per_load():
    """The latch family is sized for a lower gain than the buffers with rsil loads (for
    speed at ss, docs/sizing.md "rsil latch gain"), for the buffers' gain with rppd: at
    the same tail current the rsil latch's pair comes out about half the rsil buffer's,
    the rppd latch's pair the rppd buffer's within a finger."""
    pair = {}
    for res in ("rppd", "rsil"):
        pair[res] = (cml.stage_plan(1e-3, res, "latch").m_switch,
                     cml.stage_plan(1e-3, res, "buf").m_switch)
    latch, buf = pair["rsil"]
    assert latch.w < 0.6 * buf.w, pair
    latch, buf = pair["rppd"]
    assert abs(latch.w - buf.w) < max(latch.wf, buf.wf), pair
