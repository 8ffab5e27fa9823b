"""The functional bench's required swing is the spec's written limit (spec/targets.toml
``swing.functional``, by load type and corner), and the bench's verdict
(fascil.sim.functional.judge) holds a cell to it: at the requirement it passes, 1 mV
under it fails on swing.  The verdict is judged here on synthetic waveforms at the
bench's own sample times (no ngspice, no Icarus: the model's expected bits are given)."""
import math

import numpy as np
import pytest

from fascil import spec as S
from fascil.sim import functional as fn
from fascil.sim.ngspice import CORNERS

#: (cell, load type) of each family
CELLS = [("cml_dlatch_1000u", "rppd"), ("cml_div2_1000u_rsil", "rsil")]


@pytest.mark.parametrize("cell,res", CELLS)
@pytest.mark.parametrize("corner", list(CORNERS))
def test_required_swing_is_the_spec_limit(cell, res, corner):
    c = fn.cell_of(cell)
    assert c.res == res
    req, src = fn.swing_min(c, corner)
    assert req == S.limit(fn.SWING_LIMIT, res=res, corner=corner)
    assert src == f"spec swing.functional res={res} corner={corner}"


def test_required_swing_follows_the_spec_file(tmp_path):
    """Another value in the spec is what the bench requires; an entry the spec lacks is
    an error naming the spec key, never a default."""
    text = S.SPEC.read_text(encoding="utf-8")
    line = "value.rppd = { tt = 0.2812, ss = 0.25555, ff = 0.29355 }"
    assert line in text
    p = tmp_path / "targets.toml"
    p.write_text(text.replace(line, "value.rppd = { tt = 0.2900, ss = 0.25555, ff = 0.29355 }"))
    c = fn.cell_of("cml_buf_1000u")
    assert fn.swing_min(c, "tt", p)[0] == 0.29
    p.write_text(text.replace(line, "value.rppd = { tt = 0.2812, ss = 0.25555 }"))
    with pytest.raises(S.SpecError, match="limit 'swing.functional' has no value at "
                                          "res=rppd, corner=ff"):
        fn.swing_min(c, "ff", p)
    p.write_text(text.replace("id = \"swing.functional\"", "id = \"swing.other\""))
    with pytest.raises(S.SpecError, match="no \\[\\[limit\\]\\] with id = 'swing.functional'"):
        fn.swing_min(c, "tt", p)


def test_cmos_output_requirement_is_the_rail_margin():
    c = fn.cell_of("cml2cmos_sb")
    req, src = fn.swing_min(c, "tt")
    assert req == pytest.approx(CORNERS["tt"].vdd * (0.5 - fn.CMOS_RAIL_FRAC))
    assert "CMOS output" in src


def _waves(c: fn.Cell, st: fn.Stimulus, bits: list[list[int]], level: float) -> dict:
    """Waveforms holding, around each sample, V(Q) - V(QN) = +-level by the expected bit
    (constant 1 ps either side, the two outputs +-level/2 about 0: the bench's
    interpolation and difference give exactly ``level``)."""
    t = []
    for ts in st.samples:
        t += [ts - 1.0, ts + 1.0]
    t = np.array(t)
    d = {"time": t * 1e-12, "i(vdut)": np.full(len(t), -1e-3)}
    for k, exp in enumerate(bits):
        v = np.repeat([level if q else -level for q in exp], 2)
        sfx = fn.out_suffix(k)
        d[f"v(outp{sfx})"] = v / 2
        d[f"v(outn{sfx})"] = -v / 2
    for p in ("dut_ck", "dut_ckn", "dutp_in", "dutn_in", "dut_a"):
        d[f"v({p})"] = np.zeros(len(t))
    return d


def _verdict(cell: str, corner: str, level_of_req) -> fn.Result:
    c = fn.cell_of(cell)
    st = fn.stimulus(c.kind)
    req, src = fn.swing_min(c, corner)
    bits = [[(j * 7 + k) % 3 == 0 for j in range(len(st.samples))] for k in range(len(c.outs))]
    res = fn.Result(cell, corner, "synthetic", False, "", swing_req=req)
    return fn.judge(res, c, st, bits, _waves(c, st, bits, level_of_req(req)),
                    fn.PERIOD_PS, src)


@pytest.mark.parametrize("cell,res", CELLS + [("cml_demux12_500u", "rppd")])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_verdict_at_the_requirement_passes_1_mv_under_fails(cell, res, corner):
    at = _verdict(cell, corner, lambda r: r)
    assert at.ran and at.logic_ok and at.swing_ok and at.passed, at.details
    assert at.swing_min == pytest.approx(at.swing_req, abs=1e-12)
    assert at.swing_req == S.limit("swing.functional", res=res, corner=corner)
    under = _verdict(cell, corner, lambda r: r - 1e-3)
    assert under.ran and under.logic_ok, under.details
    assert not under.swing_ok and not under.passed
    assert f"samples below the required swing {under.swing_req:.3f} V" in under.details
    assert len(under.low_swing) == under.samples > 0


def test_verdict_wrong_sign_fails_on_logic():
    c = fn.cell_of("cml_dlatch_1000u")
    st = fn.stimulus(c.kind)
    req, src = fn.swing_min(c, "tt")
    bits = [[j % 2 == 0 for j in range(len(st.samples))]]
    wrong = [[not q for q in bits[0]]]
    res = fn.Result(c.name, "tt", "synthetic", False, "", swing_req=req)
    fn.judge(res, c, st, bits, _waves(c, st, wrong, req + 0.1), fn.PERIOD_PS, src)
    assert res.ran and not res.logic_ok and not res.passed
    assert "differ from the model" in res.details


def test_buffer_verdict_needs_its_dc_check():
    c = fn.cell_of("cml_buf_1000u")
    st = fn.stimulus(c.kind)
    req, src = fn.swing_min(c, "tt")
    bits = [[j % 2 == 0 for j in range(len(st.samples))]]
    d = _waves(c, st, bits, req)
    res = fn.Result(c.name, "tt", "synthetic", False, "", swing_req=req)
    with pytest.raises(ValueError, match="needs its DC transfer check"):
        fn.judge(res, c, st, bits, d, fn.PERIOD_PS, src)
    ok = fn.judge(res, c, st, bits, d, fn.PERIOD_PS, src, dc={"fails": []})
    assert ok.passed, ok.details
    low = fn.judge(fn.Result(c.name, "tt", "synthetic", False, "", swing_req=req), c, st,
                   bits, d, fn.PERIOD_PS, src,
                   dc={"fails": [f"saturated output {req - 1e-3:.3f}/-0.300 V, need "
                                 f"+-{req:.3f} V"]})
    assert low.logic_ok and not low.swing_ok and not low.passed
    assert math.isnan(low.delay_ps) or low.delay_ps >= 0
