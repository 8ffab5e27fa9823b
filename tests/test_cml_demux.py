"""cml_demux12: the PCell's parameter checks, the stage plan (every
latch keeps CKN and CK on the same gate-bus levels; the two branches' polarities), the
built layout's pins, and the functional bench's multi-output check rejecting a DEMUX
whose outputs are crossed (hand CDL, about 10 s).  The extracted DEMUX at tt and ss is
checked by tests/test_cml_extracted.py (catalogue-driven), DRC/LVS by the kit tests."""
import re

import pytest

from conftest import BUILD
from fascil.cells import demux
from fascil.sim import functional as fn
from fascil.tools import require

CELL = "cml_demux12_500u"


@pytest.mark.parametrize("params, match", [
    ({"res": "rsil"}, r"rppd loads only"),
    ({"res": "rhigh"}, r"must be one of rppd \| rsil"),
    ({"i_tail_ua": 199}, r"below 200 uA"),
    ({"i_tail_ua": 2001}, r"above 2000 uA"),
    ({"i_tail_ua": 500.5}, r"must be an integer"),
])
def test_pcell_refuses(params, match):
    with pytest.raises(ValueError, match=match):
        demux.cml_demux12(**params)


def test_stage_plan():
    """MS branch: A1 on CK high then A2 on CK low -> Q1; MSS branch: B1 low, B2 high,
    B3 low -> Q0.  Either latch kind puts CKN on level 4 and CK on level 5 (gate order
    D, DN, Q, QN, then the clock buses), so the clock buses run through the row."""
    kinds = {tag: high for tag, high, _d, _q in demux.STAGES}
    assert kinds == {"A1": True, "A2": False, "B1": False, "B2": True, "B3": False}
    chain = {tag: (d, q) for tag, _h, d, q in demux.STAGES}
    assert chain["A1"][0] == chain["B1"][0] == "D"
    assert chain["A2"] == ("A1", "Q1") and chain["B3"] == ("B2", "Q0")
    for tag, high, d, q in demux.STAGES:
        n, clocks = demux.stage_nets(tag, high, d, q)
        assert [n[c] for c in clocks] == ["CKN", "CK"], tag
        # the sampling tail (n["CK"]) conducts while the latch is transparent
        assert n["CK"] == ("CK" if high else "CKN"), tag


def test_built_layout_has_the_pins():
    import klayout.db as kdb
    gds = BUILD / "gds" / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} missing: run make cells"
    ly = kdb.Layout()
    ly.read(str(gds))
    from fascil import tech as t
    from fascil.catalog import by_name
    texts = set()
    for layer in t.textgds_layers.values():          # the kit's pin text layers
        li = ly.find_layer(*layer)
        if li is not None:
            texts |= {s.text.string for s in ly.cell(CELL).each_shape(li) if s.is_text()}
    # the pin labels are the hand-written CDL's ports (LVS reference), the signal
    # pins the PCell declares among them
    ports = re.search(rf"^\.SUBCKT {CELL} (.*)$", by_name(CELL).cdl_path.read_text(),
                      re.M).group(1).split()
    assert texts == set(ports), (texts, ports)
    assert set(demux.PINS) == set(ports) - {"VDD", "VSS", "VB"}


def test_bench_rejects_crossed_outputs():
    """The hand CDL passes the bench; with Q0 and Q1 crossed inside it must fail on
    logic: the bench checks each output against its own model output.  The crossed
    bench must have run (a crashed ngspice run rejects nothing)."""
    for tool in ("iverilog", "vvp", "ngspice"):
        require(tool)
    net = fn.schematic_netlist(CELL, BUILD)
    ok = fn.check_cell(CELL, net, "tt", tag="schematic")
    assert ok.passed and ok.samples >= 24, ok.details
    bad = fn.swap_nets(net, CELL, "Q0", "Q1", BUILD / "pex" / CELL / "crossed_Q0_Q1.spice")
    r = fn.check_cell(CELL, bad, "tt", tag="crossed_Q0_Q1")
    assert r.ran, f"crossed Q0/Q1: the bench did not run, nothing was rejected: {r.details}"
    assert not r.passed and not r.logic_ok, r.details
    # the planted fault itself: samples of both outputs with the wrong sign
    assert {w.split()[0] for w, _q, _v in r.mismatches} == {"Q0", "Q1"}, r.mismatches
