"""Divider measurements (fascil.sim.divider): the pass criterion on synthetic waveforms,
bad parameters, and the reduced CI check of `make char-div`: an fmax search of the
extracted cml_div2_500u at tt, which must divide just below the found fmax, fail well
above it, and not fall below the floor stated from reports/divider.md."""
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


#: extracted cml_div2_500u, tt, A = 600 mV: reports/divider.md gives fmax = 5.60 GHz
#: (first failure 5.67 GHz); the CI check requires at least this floor (~80 % of it)
FMAX_FLOOR_500U_TT = 4.5e9


def test_fmax_extracted_500u_tt():
    net = D.netlist("cml_div2_500u", "extracted")
    r = D.Runner(D.Bench(500, "extracted", "tt", net))
    res = r.fmax(D.A_MAX, f_start=2e9, f_rel=0.05)
    fmax = res["fmax"]
    assert fmax is not None, res
    assert fmax >= FMAX_FLOOR_500U_TT, f"fmax {fmax / 1e9:.2f} GHz below the floor"
    below = r.point(0.95 * fmax, D.A_MAX)
    assert below.ok, below.why
    assert below.swing >= S_MIN
    above = r.point(1.5 * fmax, D.A_MAX)
    assert not above.ok, f"still divides at 1.5 x fmax = {1.5 * fmax / 1e9:.2f} GHz"
