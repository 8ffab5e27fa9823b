"""The hand-written CDL of every current-mode cell carries the sizes the sizing
method gives (fascil.cells.cml.devices): a re-sized cell whose CDL was not
updated fails here with the device named, before LVS does."""
import re

import pytest

from fascil.catalog import CELLS
from fascil.cells import cml

FAMILY = {"cml_buf": ("buf", 3), "cml_dlatch": ("latch", 6), "cml_dff": ("latch", 6),
          "cml_div2": ("latch", 6)}
#: the Release 1 cells (the clock-control cells: tests/test_clkctl.py)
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
    fam, levels = FAMILY[entry.pcell]
    res = entry.params.get("res", "rppd")
    dev = cml.devices(entry.params["i_tail_ua"] * 1e-6, res,
                      max_wf=cml._fit(fam, levels, res), clocked=fam == "latch")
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
    else:                                   # master-slave: the latch twice
        want = {f"{k}{s}": v for s in ("M", "S") for k, v in latch.items()}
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
    assert {e.pcell for e in RSIL} == set(FAMILY), "every current-mode cell has an rsil variant"


@pytest.mark.parametrize("entry", RSIL, ids=lambda e: e.name)
def test_rsil_cdl_is_the_sizing_load(entry):
    """The rsil CDL writes each load as one resistor of the total length: the sizing's
    segments x segment length, at its 0.25 V swing (cml.SWING)."""
    from fascil.sizing import size_cml

    dev = cml.devices(entry.params["i_tail_ua"] * 1e-6, "rsil")
    v_sw, v_clk = cml.SWING["rsil"]
    sz = size_cml(dev.i_tail, v_sw, cml.GAIN, "rsil", res_w=dev.res_w, v_clk=v_clk)
    assert dev.res_segments == sz.load.segments >= 2
    assert dev.res_l == pytest.approx(sz.load.l * sz.load.segments)
    got = _cdl_devices(entry.cdl_path)
    loads = {v for k, v in got.items() if k.startswith("R")}
    assert loads == {("rsil", sz.load.w, round(sz.load.l * sz.load.segments, 6))}


@pytest.mark.parametrize("entry", RSIL, ids=lambda e: e.name)
def test_rsil_layout_is_folded(entry):
    """The built cell (make cells) holds 2 x segments horizontal rsil bodies (PolyRes)
    per stage, each segment length long and w high, all inside the fold's room."""
    import klayout.db as kdb
    from conftest import BUILD
    from fascil.primitives.resload import POLYRES_GDS

    gds = BUILD / "gds" / f"{entry.name}.gds"
    assert gds.is_file(), f"{gds} missing: run `make cells` (make test does)"
    dev = cml.devices(entry.params["i_tail_ua"] * 1e-6, "rsil")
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
    ({"i_tail_ua": 2001}, r"above 2000 uA, the largest rppd tail"),
    ({"i_tail_ua": 1031, "res": "rsil"}, r"above 1030 uA, the rsil load folded"),
    ({"i_tail_ua": 150, "res": "rsil"}, r"below 200 uA"),
])
def test_pcell_refuses(fn, params, match):
    with pytest.raises(ValueError, match=match):
        getattr(cml, fn)(**params)


def test_rsil_limit_is_the_fold():
    """rsil_max_ua is where the fold stops fitting: the load at the limit folds inside
    fold_room, one uA more needs a wider load that does not."""
    from fascil.primitives import resload as rl

    hi = cml.rsil_max_ua()
    lo_y, hi_y = cml.fold_room()
    assert rl.fold_height(cml.load_width(hi * 1e-6, "rsil")) <= hi_y - lo_y + 1e-9
    assert rl.fold_height(cml.load_width((hi + 1) * 1e-6, "rsil")) > hi_y - lo_y
    with pytest.raises(ValueError, match="folds to .* more than"):
        cml.devices((hi + 1) * 1e-6, "rsil")


def test_fold_refuses_what_it_cannot_draw():
    from fascil.layout import Canvas
    from fascil.primitives import resload as rl

    cv = Canvas.new("x", ["VDD", "OUTP", "OUTN"])
    with pytest.raises(ValueError, match="2 or more segments"):
        rl.draw_folded(cv, rl.plan("rsil", 1.0, l=7.8, i_ma=1.0), 0.0, 6.0, {}, 7.4, 0.26)
    with pytest.raises(ValueError, match="only rsil loads are folded"):
        rl.draw_folded(cv, rl.plan("rppd", 1.0, l=2.0, segments=2, i_ma=1.0), 0.0, 6.0, {},
                       7.4, 0.26)


# --- ptap ring: contact rows drawn as arrays (linear time), same contacts -------------------
def test_ring_contacts_are_arrays_at_the_row_positions(tmp_path, monkeypatch):
    """draw_ring adds each contact row as one array (PDKMaster merges every added shape
    into the net's shapes: one call per contact was quadratic), and the arrays put a
    contact exactly where the one-by-one rows did (_contact_centres, gaps skipped)."""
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
