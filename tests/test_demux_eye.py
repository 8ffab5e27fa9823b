"""The eye bench's pieces without a simulation (make eye runs the sweep): the PRBS is
the maximal-length x^7 + x^6 + 1 sequence, and the eye measurement (fascil.sim.eye.
measure) on synthetic DEMUX outputs: an ideal output has 0 errors and an eye nearly a
UI wide, flipped bits are counted, an output one bit late is all but closed."""
import numpy as np
import pytest

from fascil.sim import eye


def test_prbs7_is_maximal_length():
    b = eye.bits(3 * eye.PRBS_LEN)
    assert b[:eye.PRBS_LEN] == b[eye.PRBS_LEN:2 * eye.PRBS_LEN]
    assert sum(b[:eye.PRBS_LEN]) == 64                 # 2^6 ones, 2^6 - 1 zeros
    # no shorter period
    assert all(b[:eye.PRBS_LEN] != b[p:p + eye.PRBS_LEN] for p in range(1, eye.PRBS_LEN))
    # each output over the counted windows sees the whole sequence once
    ms = eye.out_windows(eye.N_BITS)
    for out in (0, 1):
        seq = list(eye.expected_bits(eye.bits(), out, ms))
        assert len(seq) == eye.PRBS_LEN and sum(seq) == 64


def _synthetic(b, out, tm, delay_ps, flip=(), late=0, amp=0.3, edge_ps=20.0):
    """vd of output `out`: after falling edge m + delay, +-amp for bit b[2(m-late)+out],
    linear edges of edge_ps."""
    t = np.arange(0.0, tm.t_end_ps(len(b)), 1.0)
    vd = np.zeros_like(t)
    prev = -amp
    for m in range(len(b) // 2):
        want = b[2 * (m - late) + out] if m - late >= 0 else 0
        if m in flip:
            want = 1 - want
        v = amp if want else -amp
        t0 = tm.t_fall_ps(m) + delay_ps
        k = t >= t0
        vd[k] = np.clip(prev + (v - prev) * (t[k] - t0) / edge_ps, -amp, amp) \
            if v != prev else v
        prev = v
    return t, vd


@pytest.mark.parametrize("out", [0, 1])
def test_measure_ideal_output(out):
    tm = eye.Timing(8e9, 25.0)
    b = eye.bits()
    t, vd = _synthetic(b, out, tm, 90.0)
    e, _tr, _w = eye.measure(t, vd, b, out, tm)
    assert e.errors == 0 and e.bits == eye.PRBS_LEN
    assert e.height_mv == pytest.approx(600, abs=1)
    assert 0.85 <= e.width_ui <= 1.0
    assert e.width_ps == pytest.approx(e.width_ui * 2 * tm.tb_ps)
    assert e.delay_ps == pytest.approx(90.0 + 10.0, abs=2)   # the 0 V crossing mid-edge


def test_measure_counts_flipped_bits():
    tm = eye.Timing(8e9, 25.0)
    b = eye.bits()
    ms = eye.out_windows(len(b))
    flip = (ms[3], ms[40], ms[100])
    t, vd = _synthetic(b, 1, tm, 90.0, flip=flip)
    e, _tr, _w = eye.measure(t, vd, b, 1, tm)
    assert e.errors == 3
    assert e.width_ui == 0 and e.height_mv < 0


def test_measure_rejects_a_late_output():
    tm = eye.Timing(8e9, 25.0)
    b = eye.bits()
    t, vd = _synthetic(b, 0, tm, 90.0, late=1)
    e, _tr, _w = eye.measure(t, vd, b, 0, tm)
    assert e.errors > 30 and e.width_ui == 0


def test_deck_refuses_bad_input(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(f".SUBCKT {eye.CELL} VDD VSS\n.ENDS\n")
    with pytest.raises(ValueError, match="corner"):
        eye.deck(net, "xx", eye.bits(), eye.Timing(8e9, 0.0))
    with pytest.raises(ValueError, match="data rate"):
        eye.deck(net, "tt", eye.bits(), eye.Timing(1e12, 0.0))
    with pytest.raises(ValueError, match="amplitude"):
        eye.deck(net, "tt", eye.bits(), eye.Timing(8e9, 0.0), amp=0.0)
