"""Divider measurements (fascil.sim.divider): the pass criterion on synthetic waveforms,
bad parameters, and the re-measurement of an fmax bracket (Runner.bracket).  The CI
check of fmax itself is the datasheet's (tests/test_datasheet.py): every divider
variant's committed bracket re-measured at tt and ss on the extracted layout."""
import numpy as np
import pytest

from fascil.sim import divider as D

S_MIN = D.SWING_FRAC * 0.30
F = 4e9
T = 1 / F


def _wave(f_out, phase=0.0, amp=0.3, t_end=None, n=20000):
    t_end = t_end or (D.N_SETTLE + D.N_COUNT + 2.5) * T
    t = np.linspace(0, t_end, n)
    vd = amp * np.tanh(8 * np.sin(2 * np.pi * f_out * t + phase))
    vq, vqn = 1.05 + vd / 2, 1.05 - vd / 2
    return t, vq, vqn, np.full_like(t, 1e-3)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5, np.pi])
def test_judge_accepts_f_over_2_in_any_state(phase):
    ok, why, swing, idd, f_out = D.judge(*_wave(F / 2, phase), F, S_MIN)
    assert ok, why
    assert f_out == pytest.approx(F / 2, rel=1e-3)
    assert swing == pytest.approx(0.3, rel=0.01)
    assert idd == pytest.approx(1e-3)


@pytest.mark.parametrize("f_out, words", [
    (F / 3, "transitions"),          # divides by 3
    (F / 2 * 1.02, "not locked"),    # free-running near f/2: right count, drifts
    (F, "transitions"),              # follows the clock
    (0.0, "transitions"),            # stuck
])
def test_judge_rejects_wrong_outputs(f_out, words):
    ok, why, *_ = D.judge(*_wave(f_out, 0.3), F, S_MIN)
    assert not ok and words in why, why


def test_judge_rejects_low_swing():
    # transitions through +/- S_MIN/2 but never reaching S_MIN
    ok, why, *_ = D.judge(*_wave(F / 2, 0.4, amp=0.8 * S_MIN), F, S_MIN)
    assert not ok and "swing below" in why, why


def test_bad_parameters():
    with pytest.raises(D.DividerError, match="cml_div2_750u"):
        D.cell_name(750)
    b = D.Bench(500, "schematic", "tt", D.schematic_netlist("cml_div2_500u"))
    with pytest.raises(ValueError, match="amplitude"):
        D.deck(b, 1e9, -0.1, 1e-9, 1e-12)
    with pytest.raises(ValueError, match="view"):
        D.netlist("cml_div2_500u", "layout")
    with pytest.raises(ValueError, match="f_start"):
        D.Runner(b).fmax(f_start=0)


def test_bracket_keeps_or_rejects(monkeypatch):
    """Runner.bracket (the datasheet's re-measurement of a committed fmax, which replaced
    the reduced fmax search here: tests/test_datasheet.py re-measures the exact bracket
    of every divider variant at tt and ss): kept when the low point divides and the high
    one does not, None otherwise (stubbed points: dividing below 5 GHz)."""
    b = D.Bench(500, "schematic", "tt", D.netlist("cml_div2_500u", "schematic"))
    r = D.Runner(b)
    seen = []

    def point(f, amp):
        seen.append(f)
        ok = f < 5e9
        return D.Point(f, amp, ok, "divides" if ok else "0 rising", 0.3, 1e-3, f / 2, 0.0)
    monkeypatch.setattr(r, "point", point)
    got = r.bracket(D.A_MAX, 4.95e9, 5.05e9)
    assert got["fmax"] == 4.95e9 and got["f_fail"] == 5.05e9 and got["idd"] == 1e-3
    assert r.bracket(D.A_MAX, 4.0e9, 4.5e9) is None          # the failing side divides
    assert r.bracket(D.A_MAX, 5.1e9, 5.2e9) is None          # the passing side fails
    assert r.bracket(D.A_MAX, None, 6e9)["fmax"] is None     # failed at its start
    assert seen[:2] == [5.05e9, 4.95e9]
