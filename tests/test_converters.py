"""CML/CMOS converters (fascil/cells/conv.py, fascil/sim/converters.py):

* the hand CDL carries the generator's sizes (a re-sized cell fails here first);
* the PCells refuse bad parameters;
* the built mixed cells keep the template: NWell only over the CMOS part, from
  y = 3.78 up, reaching one side edge; no NWell inside the ptap ring; the CMOS output
  on a Metal2 track;
* the table's measurement on synthetic waveforms, and each extracted converter at the
  third DEMUX stage's 1.25 GHz (tt) following its input.

DRC, LVS, the abutment array and the extracted functional benches at tt/ss run from
the catalogue (tests/test_cells.py, tests/test_cml_extracted.py).
"""
import re

import numpy as np
import pytest

from conftest import BUILD
from fascil.catalog import CELLS
from fascil.cells import cml, conv
from fascil.sim import converters as C
from fascil.template import HEIGHT, NWELL_Y, SITE_W

CONV = [e for e in CELLS if e.mixed]


def _cdl(path):
    out = {}
    for ln in path.read_text().splitlines():
        m = re.match(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_\w+)\s+w=([\d.]+)u"
                     r"\s+l=([\d.]+)u\s+ng=(\d+)", ln)
        if m:
            out[m.group(1)] = (m.group(2), m.group(3), m.group(4), m.group(5),
                               float(m.group(6)), float(m.group(7)), int(m.group(8)))
        m = re.match(r"^(R\w+)\s.*\s(rppd|rsil)\s+w=([\d.]+)u\s+l=([\d.]+)u", ln)
        if m:
            out[m.group(1)] = (m.group(2), float(m.group(3)), float(m.group(4)))
    return out


def test_catalogue_has_the_three_converters():
    assert sorted(e.pcell for e in CONV) == ["cml2cmos_da", "cml2cmos_sb", "cmos2cml"]
    assert sorted(C.converters()) == sorted(e.name for e in CONV)


@pytest.mark.parametrize("entry", CONV, ids=lambda e: e.name)
def test_cdl_sizes_follow_the_generator(entry):
    got = _cdl(entry.cdl_path)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    if entry.pcell == "cmos2cml":
        dev = cml.Devices.of(cml.stage_plan(entry.params["i_tail_ua"] * 1e-6, "rppd", "buf"))
        wn, wp = conv.C2C_INV["wn"], conv.C2C_INV["wp"]
        sw = (dev.switch.w, dev.switch.l, dev.switch.ng)
        want = {"MN1": ("AN", "A", "VSS", n, wn, 0.13, 1),
                "MP1": ("AN", "A", "VDD", p, wp, 0.13, 1),
                "MN2": ("AB", "AN", "VSS", n, wn, 0.13, 1),
                "MP2": ("AB", "AN", "VDD", p, wp, 0.13, 1),
                "M1": ("OUTN", "AB", "S", n, *sw), "M2": ("OUTP", "AN", "S", n, *sw),
                "MT": ("S", "VB", "VSS", n, dev.tail.w, dev.tail.l, dev.tail.ng),
                "RP": ("rppd", dev.res_w, dev.res_l), "RN": ("rppd", dev.res_w, dev.res_l)}
    else:
        a = conv.AMP
        wf, k = a["wf"], a["tail_fingers"][entry.pcell]
        tail_gate = "VB" if entry.pcell == "cml2cmos_da" else "N1"
        want = {"M1": ("N1", "INP", "S", n, wf, 0.13, 1), "M2": ("O1", "INN", "S", n, wf, 0.13, 1),
                "MT": ("S", tail_gate, "VSS", n, wf * k, 0.13, k),
                "MP1": ("N1", "N1", "VDD", p, a["wp"], 0.13, 1),
                "MP2": ("O1", "N1", "VDD", p, a["wp"], 0.13, 1),
                "MN3": ("O2", "O1", "VSS", n, a["wn"], 0.13, 1),
                "MP3": ("O2", "O1", "VDD", p, a["wp"], 0.13, 1),
                "MN4": ("OUT", "O2", "VSS", n, a["wn"], 0.13, 1),
                "MP4": ("OUT", "O2", "VDD", p, a["wp"], 0.13, 1)}
    assert got == want


@pytest.mark.parametrize("params, match", [
    ({"res": "rsil"}, r"res='rsil': cmos2cml is drawn with rppd loads only"),
    ({"i_tail_ua": 150}, r"below 200 uA"),
    ({"i_tail_ua": 2001}, r"above 2000 uA"),
    ({"i_tail_ua": 500.5}, r"must be an integer"),
])
def test_cmos2cml_refuses(params, match):
    with pytest.raises(ValueError, match=match):
        conv.cmos2cml(**params)


def test_one_sided_gates_are_checked():
    """The row-cell strip refuses a column that keeps a net where no finger is left."""
    from fascil.cmos.rowcells import RowSpec, _draw_logic
    from fascil.layout import Canvas
    bad = RowSpec("bad", ("OUT",), "OUT", 0.74, 2.0,
                  [("X", "O1"), (None, "VDD"), ("OUT", "OUT")],
                  [(None, "N1"), "O1"], stack=(("O1",), ("N1",)))
    with pytest.raises(ValueError, match="column 0 has net X on the NMOS side"):
        _draw_logic(Canvas.new("bad", ["OUT", "VDD", "VSS"]), bad, 2.4, 0.5, None)


def _region(ly, cell, layer):
    import klayout.db as kdb
    from fascil import tech as t
    return kdb.Region(cell.begin_shapes_rec(ly.layer(*t.gds_layers[layer]))).merged()


@pytest.mark.parametrize("entry", CONV, ids=lambda e: e.name)
def test_layout_keeps_the_template(entry):
    """NWell: one box over the CMOS part, y = 3.78 to the top, touching one side edge;
    the ptap ring (pSD loop) holds no NWell; the CMOS output (Metal2 pin) on a track."""
    import klayout.db as kdb
    from fascil import tech as t
    gds = BUILD / "gds" / f"{entry.name}.gds"
    assert gds.is_file(), f"{gds} missing: run `make cells`"
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(entry.name)
    um = 1 / ly.dbu
    w = cell.bbox().width()
    nw = _region(ly, cell, "NWell")
    assert nw.count() == 1, "one NWell box"
    b = nw.bbox()
    assert (b.bottom, b.top) == (round(NWELL_Y * um), round(HEIGHT * um))
    assert b.left == 0 or b.right == w, "the NWell reaches a side edge"
    assert b.left % round(SITE_W * um) == 0 and b.right % round(SITE_W * um) == 0
    # the ring: the pSD shape that encloses a hole (the loop around the current-mode part)
    psd = _region(ly, cell, "pSD")
    rings = [p for p in psd.each() if p.holes() > 0]
    assert rings, "no ptap ring"
    inside = kdb.Region(rings[0].bbox())
    assert (inside & nw).is_empty(), "NWell inside the ptap ring"
    if entry.pcell != "cmos2cml":
        li = ly.layer(*t.textgds_layers["Metal2.pin"])
        xs = [s.text.x for s in cell.shapes(li).each() if s.is_text() and s.text.string == "OUT"]
        assert xs and all(x % round(SITE_W * um) == 0 for x in xs), xs


# --- the table's measurement -------------------------------------------------------------
T = 800.0          # ps


def _square(t, delay, high, amp=0.5):
    ph = ((t - delay) % T)
    return np.where(ph < high, amp, -amp)


def test_measure_reads_delays_and_dcd():
    t = np.arange(0, 6 * T, 0.5)
    vin = _square(t, 0.0, T / 2)
    vout = _square(t, 120.0, T / 2 + 24.0)      # rise 120 ps, fall 144 ps: +3 %
    r = C.measure(t, vin, vout, T, 2 * T)
    assert r["ok"], r["why"]
    assert r["t_rise"] == pytest.approx(120.0, abs=1.0)
    assert r["t_fall"] == pytest.approx(144.0, abs=1.0)
    assert r["dcd"] == pytest.approx(3.0, abs=0.2)


def test_measure_rejects_a_stuck_or_slow_output():
    t = np.arange(0, 6 * T, 0.5)
    vin = _square(t, 0.0, T / 2)
    r = C.measure(t, vin, np.full_like(t, 0.3), T, 2 * T)
    assert not r["ok"] and "misses" in r["why"]
    r = C.measure(t, vin, _square(t, 0.6 * T, T / 2), T, 2 * T)   # beyond T/2: no follow
    assert not r["ok"] and "misses" in r["why"]
    with pytest.raises(ValueError, match="positive"):
        C.square(C.fn.cell_of("cml2cmos_da"), 0.0)


@pytest.mark.parametrize("entry", CONV, ids=lambda e: e.name)
def test_extracted_converter_at_stage3_rate(entry):
    """Each extracted converter follows a 1.25 GHz square wave at tt, each output edge
    within a quarter period, the duty cycle within 5 % (reports/converters.md)."""
    from fascil.tools import require
    from fascil.verify.pex import catalogue_netlist
    require("ngspice")
    net = catalogue_netlist(entry.name, "CC", build=BUILD)
    r = C.run_point(entry.name, "tt", C.F_STAGE3, net)
    assert r["ok"], r["why"]
    quarter = 1e12 / C.F_STAGE3 / 4
    assert 0 < r["t_rise"] < quarter and 0 < r["t_fall"] < quarter, r
    assert abs(r["dcd"]) < 5.0, r
