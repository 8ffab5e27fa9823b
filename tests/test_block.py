"""The OpenROAD block (issue 7 item 5, docs/block.md): tests/cases/block.v through our
flow (fascil/block/flow.tcl) to a merged GDS, kit DRC and kit LVS clean, the routed
block timed by OpenSTA at tt/ss/ff (setup checked at ss, hold at ff); and the checks fail where they must (a swapped net in the
LVS reference, a cell without GDS, a bad netlist)."""
import re
import shutil
import time

import pytest

from conftest import BUILD
from fascil.block import CML_LEF, NETLIST, ROW_LEF, TECH_LEF, TOP, geometry, lef_sizes
from fascil.block.__main__ import (PHYSICAL_ONLY, build, def_components, sta_figures,
                                   timing_problems)
from fascil.block.merge import merge
from fascil.block.netlist import block_cdl, read_verilog
from fascil.cmos.rowcells import SPECS
from fascil.verify.lvs import run_lvs

pytestmark = pytest.mark.skipif(shutil.which("openroad") is None,
                                reason="OpenROAD not installed")


def test_block_flow_drc_lvs_sta(tmp_path):
    """One test (the flow runs once): route, DRC, LVS, placement rules, timing."""
    t0 = time.monotonic()
    res = build(tmp_path / "block", BUILD)
    summary = (tmp_path / "block" / "summary.txt").read_text()
    print(summary, f"\nwall {time.monotonic() - t0:.0f} s")
    assert res.ok, summary
    assert res.figures["route DRC violations"] == "0"
    assert res.figures["DRC"] == "clean" and res.figures["LVS"] == "match", summary
    comps = def_components(tmp_path / "block" / f"{TOP}.def")
    cells = {c for _, c, _, _ in comps}
    # every row cell (taps and fills inserted by the flow) and the macros
    assert {"fascil_tap", "fascil_inv_x1", "fascil_inv_x4", "fascil_buf_x1",
            "fascil_buf_x4", "fascil_tiehi", "fascil_tielo"} <= cells
    assert cells & {n for n in SPECS if n.startswith("fascil_fill")}
    assert {"cml_buf_500u", "cml_buf_1000u"} <= cells
    # the macros' row holds nothing else; they sit on the row grid, flipped like it
    macro_y = {y for _, c, _, y in comps if c.startswith("cml_")}
    assert len(macro_y) == 1
    assert not [i for i, c, _, y in comps if not c.startswith("cml_") and y in macro_y]
    # timing of the routed block at the three corners, through the four logic cells
    arr = {}
    for corner in ("tt", "ss", "ff"):
        line = res.figures[f"worst path {corner}"]
        assert line.startswith("din -> dout"), line
        for cell in ("fascil_buf_x1", "fascil_inv_x1", "fascil_inv_x4", "fascil_buf_x4"):
            assert cell in line
        arrival = float(re.search(r"arrival (\S+) ns", line)[1])
        assert 0 < arrival < 2
        short = float(re.search(r"arrival (\S+) ns", res.figures[f"shortest path {corner}"])[1])
        assert 0 < short <= arrival
        arr[corner] = (arrival, short)
    # the fast corner is faster than typical, typical faster than slow (max and min)
    assert arr["ff"][0] < arr["tt"][0] < arr["ss"][0], arr
    assert arr["ff"][1] < arr["tt"][1] < arr["ss"][1], arr
    # setup signed off at ss, hold at ff: met, and the same slack as that corner's path
    setup = float(res.figures["setup slack ss"].split()[0])
    hold = float(res.figures["hold slack ff"].split()[0])
    assert setup == pytest.approx(2 - arr["ss"][0], abs=2e-4), res.figures["setup slack ss"]
    assert hold == pytest.approx(arr["ff"][1], abs=2e-4), res.figures["hold slack ff"]
    assert setup > 0 and hold > 0
    assert "dout" in res.figures["setup slack ss"] and "dout" in res.figures["hold slack ff"]
    sta = (tmp_path / "block" / "sta.rpt").read_text()
    assert "Corner: ff" in sta and "=== hold check (min delay) at corner ff" in sta
    # a violated hold (or setup) in the report is a failure of the block
    assert not timing_problems(res.figures)
    bad_sta = re.sub(r"(=== hold check \(min delay\) at corner ff\n.*?)(\d+\.\d+)( \(MET\))",
                     r"\1-0.0100 (VIOLATED)", sta, count=1, flags=re.S)
    bad_sta = re.sub(r"(=== hold check \(min delay\) at corner ff\n.*?\S+\s+)(\d+\.\d+)\n",
                     r"\1-0.0100\n", bad_sta, count=1, flags=re.S)
    assert bad_sta != sta
    probs = timing_problems(sta_figures(bad_sta))
    assert len(probs) == 1 and probs[0].startswith("hold violated at ff"), probs

    # LVS must fail when the reference swaps two nets (outp/outn of u5/u6)
    cdl = (tmp_path / "block" / f"{TOP}.cdl").read_text()
    bad = cdl.replace("Xu5 c2p outn", "Xu5 c2p outp").replace("Xu6 c2n outp", "Xu6 c2n outn")
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    lvs = run_lvs(tmp_path / "block" / f"{TOP}_lvs.gds", tmp_path / "bad.cdl", topcell=TOP,
                  run_dir=tmp_path / "lvs_bad")
    assert not lvs.clean and not lvs.problems, lvs.summary()

    # the merge takes every cell from its GDS: without our LEFs (cells unknown) or
    # without a cell's GDS it refuses
    gds = {c: BUILD / "gds" / f"{c}.gds" for c in cells}
    d = tmp_path / "block" / f"{TOP}.def"
    with pytest.raises(ValueError, match="differs from its GDS"):
        merge(d, [TECH_LEF], gds, tmp_path / "m1.gds", TOP)
    fewer = {c: p for c, p in gds.items() if c != "fascil_tap"}
    with pytest.raises(ValueError, match="no cell GDS"):
        merge(d, [TECH_LEF, ROW_LEF, CML_LEF], fewer, tmp_path / "m2.gds", TOP)


def test_block_cdl_from_the_netlist():
    text = block_cdl(NETLIST, PHYSICAL_ONLY)
    mod = read_verilog(NETLIST)
    assert f".SUBCKT {TOP} {' '.join(mod.ports)} VDD VSS" in text
    for cell, inst, _ in mod.instances:
        assert re.search(rf"^X{inst} .* {cell}$", text, re.M), inst
        assert f".SUBCKT {cell} " in text
    assert "Xc1 VDD VSS vb n1 n1b c1p c1n cml_buf_500u" in text


def test_block_netlist_errors(tmp_path):
    v = tmp_path / "bad.v"
    v.write_text("module m (a, y); input a; output y;\n"
                 "fascil_inv_x1 u1 (.A(a), .Z(y));\nendmodule\n")
    with pytest.raises(ValueError, match=r"unconnected \['Y'\], unknown \['Z'\]"):
        block_cdl(v, PHYSICAL_ONLY)
    v.write_text("module m (a); input a;\nfascil_tap t (.A(a));\nendmodule\n")
    with pytest.raises(ValueError, match="no devices"):
        block_cdl(v, PHYSICAL_ONLY)
    v.write_text("module m (a); input a;\nfascil_inv_x1 u1 (a, b);\nendmodule\n")
    with pytest.raises(ValueError, match="named connections"):
        block_cdl(v, PHYSICAL_ONLY)


def test_block_geometry():
    g = geometry([("c1", "cml_buf_500u"), ("c2", "cml_buf_1000u")])
    # widths as the committed LEF gives them (they follow the layout), on the site grid
    w1, w2 = (lef_sizes(CML_LEF)[c][0] for c in ("cml_buf_500u", "cml_buf_1000u"))
    assert all(abs(w / 0.48 - round(w / 0.48)) < 1e-9 for w in (w1, w2))
    assert g.core[2] == pytest.approx(w1 + w2)
    assert [m[2] for m in g.macros] == pytest.approx([4.8, 4.8 + w1])
    assert all(m[4] == "MX" for m in g.macros)
    with pytest.raises(ValueError, match="no MACRO"):
        geometry([("c1", "cml_nothing")])
