"""The OpenROAD block (docs/block.md): tests/cases/block.v through our
flow (fascil/block/flow.tcl) to a merged GDS, kit DRC and kit LVS clean, the routed
block timed by OpenSTA at tt/ss/ff (setup checked at ss, hold at ff); and the checks fail where they must (a swapped net in the
LVS reference, a cell without GDS, a bad netlist)."""
import re
import time

import pytest

from conftest import BUILD
from fascil.block import CML_LEF, NETLIST, ROW_LEF, TECH_LEF, TOP, geometry, lef_sizes
from fascil.block.__main__ import (PHYSICAL_ONLY, build, def_components, sta_figures,
                                   timing_problems)
from fascil.block.merge import merge
from fascil.block.netlist import block_cdl, read_verilog
from fascil.cmos.rowcells import SPECS
from fascil.tools import require
from fascil.verify.lvs import run_lvs


def test_block_flow_drc_lvs_sta(tmp_path):
    """One test (the flow runs once): route, DRC, LVS, placement rules, timing."""
    require("openroad")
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
            "fascil_buf_x4", "fascil_tiehi", "fascil_tielo", "fascil_dlatch_x1",
            "fascil_dff_x1"} <= cells
    assert cells & {n for n in SPECS if n.startswith("fascil_fill")}
    assert {"cml_buf_500u", "cml_buf_1000u"} <= cells
    # the macros' row holds nothing else; they sit on the row grid, flipped like it
    macro_y = {y for _, c, _, y in comps if c.startswith("cml_")}
    assert len(macro_y) == 1
    assert not [i for i, c, _, y in comps if not c.startswith("cml_") and y in macro_y]
    # timing of the routed block at the three corners, against the block clock clk:
    # the chain din -> dout through the four logic cells
    num = lambda text, label: float(re.search(rf"{label} (-?\S+) ns", text)[1])
    arr = {}
    for corner in ("tt", "ss", "ff"):
        line = res.figures[f"din -> dout {corner}"]
        for cell in ("fascil_buf_x1", "fascil_inv_x1", "fascil_inv_x4", "fascil_buf_x4"):
            assert cell in line
        arrival, short = num(line, "^arrival"), num(line, "shortest arrival")
        assert 0 < short <= arrival < 2, line
        assert num(line, "slack") == pytest.approx(2 - arrival, abs=2e-4), line
        # the corner's worst / shortest path is no better than this chain's
        assert num(res.figures[f"worst path {corner}"], "slack") <= 2 - arrival + 2e-4
        assert num(res.figures[f"shortest path {corner}"], "hold slack") <= short + 2e-4
        arr[corner] = (arrival, short)
    # the fast corner is faster than typical, typical faster than slow (max and min)
    assert arr["ff"][0] < arr["tt"][0] < arr["ss"][0], arr
    assert arr["ff"][1] < arr["tt"][1] < arr["ss"][1], arr
    # the flip-flop u10 (D = n3, CLK = clk, Q = fq): its D checked against the rising
    # clk with the Liberty setup / hold time of that corner, its Q launched by clk
    flop = {}
    for corner in ("tt", "ss", "ff"):
        su, ho = (res.figures[f"flop u10 {k} {corner}"] for k in ("setup", "hold"))
        out = res.figures[f"flop u10 output {corner}"]
        for line in (su, ho):
            assert line.startswith("din -> u10/D (rising edge-triggered flip-flop clocked "
                                   "by clk)"), line
        assert out.startswith("u10 (rising edge-triggered flip-flop clocked by clk) -> fq"), out
        t_su, t_ho = num(su, "library setup time"), num(ho, "library hold time")
        # slack = clock at the flop (period + clock wire) - setup - arrival, and
        # arrival - clock at the flop - hold; the wire delay of clk is small and >= 0
        clk_su, clk_ho = num(su, "clock at the flop"), num(ho, "clock at the flop")
        assert 2 <= clk_su < 2.05 and 0 <= clk_ho < 0.05, (su, ho)
        assert num(su, "slack") == pytest.approx(clk_su - t_su - num(su, "arrival"), abs=3e-4)
        assert num(ho, "slack") == pytest.approx(num(ho, "arrival") - clk_ho - t_ho, abs=3e-4)
        # a capture window of positive width, and a positive setup time at these slews
        assert 0 < t_su < 0.5 and t_su + t_ho > 0, (su, ho)
        q = num(out, "arrival")
        assert 0 < q < 1, out
        flop[corner] = (t_su, q)
    assert flop["ff"][0] < flop["tt"][0] < flop["ss"][0], flop
    assert flop["ff"][1] < flop["tt"][1] < flop["ss"][1], flop
    # setup signed off at ss, hold at ff: met, the worst slack that of the corner's worst
    # / shortest path, and every endpoint's slack the one of its path above
    setup = float(res.figures["setup slack ss"].split()[0])
    hold = float(res.figures["hold slack ff"].split()[0])
    assert setup == pytest.approx(num(res.figures["worst path ss"], "slack"), abs=2e-4)
    assert hold == pytest.approx(num(res.figures["shortest path ff"], "hold slack"), abs=2e-4)
    assert setup > 0 and hold > 0
    ends = {k: dict((e, float(v)) for e, v in
                    re.findall(r"(\S+) (-?\d\.\d+)", res.figures[f"{k} slack {c}"].split("(", 1)[1]))
            for k, c in (("setup", "ss"), ("hold", "ff"))}
    assert {"dout", "fq", "u10/D"} <= set(ends["setup"]) and {"dout", "fq", "u10/D"} <= set(ends["hold"])
    assert ends["setup"]["dout"] == pytest.approx(2 - arr["ss"][0], abs=2e-4)
    assert ends["hold"]["dout"] == pytest.approx(arr["ff"][1], abs=2e-4)
    assert ends["setup"]["u10/D"] == pytest.approx(num(res.figures["flop u10 setup ss"], "slack"), abs=2e-4)
    assert ends["hold"]["u10/D"] == pytest.approx(num(res.figures["flop u10 hold ff"], "slack"), abs=2e-4)
    assert ends["setup"]["fq"] == pytest.approx(num(res.figures["flop u10 output ss"], "slack"), abs=2e-4)
    assert min(ends["setup"].values()) == pytest.approx(setup, abs=1e-4)
    assert min(ends["hold"].values()) == pytest.approx(hold, abs=1e-4)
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
    """The core is as wide as the macros side by side, the second abutting the first:
    widths of the built layouts (make cells), which the committed LEF must give."""
    import klayout.db as kdb
    g = geometry([("c1", "cml_buf_500u"), ("c2", "cml_buf_1000u")])
    ws = []
    for c in ("cml_buf_500u", "cml_buf_1000u"):
        gds = BUILD / "gds" / f"{c}.gds"
        assert gds.is_file(), f"{gds} missing: run `make cells` (make test does)"
        ly = kdb.Layout()
        ly.read(str(gds))
        w = ly.cell(c).dbbox().width()
        assert lef_sizes(CML_LEF)[c][0] == pytest.approx(w, abs=1e-6), c
        assert abs(w / 0.48 - round(w / 0.48)) < 1e-9, (c, w)
        ws.append(w)
    assert g.core[2] == pytest.approx(sum(ws))
    assert [m[2] for m in g.macros] == pytest.approx([4.8, 4.8 + ws[0]])
    assert all(m[4] == "MX" for m in g.macros)
    with pytest.raises(ValueError, match="no MACRO"):
        geometry([("c1", "cml_nothing")])
