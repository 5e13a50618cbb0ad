# =============================================================================
# tests/test_prbs_figures.py    release step and OUT swing known answers
# =============================================================================
import numpy as np
import pytest

from daylink import measure, prbs, stimulus

STOP_S = 30e-9


def record(glitch_v, swing_p, swing_n):
    """A locked record: OUT carries the sent bits, VC dips at release."""
    sent = stimulus.prbs7(int(STOP_S * stimulus.BIT_RATE) + 8, prbs.PRBS_STATE)
    time = np.arange(0, STOP_S, 2e-12)
    symbols = 2.0 * sent[np.floor(time * stimulus.BIT_RATE).astype(int)] - 1
    bump = np.exp(-((time - prbs.RELEASE_S - 0.1e-9) / 40e-12) ** 2)
    data = {
        "time": time,
        "v(out_p)": 0.9 + 0.5 * swing_p * symbols,
        "v(out_n)": 0.9 - 0.5 * swing_n * symbols,
        "v(xdut.vc)": 0.6 + glitch_v * bump + 0.005 * np.sin(2 * np.pi * 6.57e9 * time),
        "v(lc_p)": 1.2 + 0.3 * np.sin(2 * np.pi * 3.285e9 * time),
        "v(lc_n)": 1.2 - 0.3 * np.sin(2 * np.pi * 3.285e9 * time),
        "i(vdd)": np.full_like(time, -20e-3),
    }
    return data, sent


@pytest.mark.parametrize("glitch_v", [-0.12, 0.05])
def test_release_step_keeps_its_sign(glitch_v):
    data, sent = record(glitch_v, 0.30, 0.30)
    outcome = prbs.evaluate(data, sent, 1.2)
    assert outcome["vc_step_mv"] == pytest.approx(1e3 * glitch_v, abs=6)


@pytest.mark.parametrize("swing_p,swing_n", [(0.30, 0.20), (0.20, 0.30)])
def test_out_swing_is_the_smaller_side(swing_p, swing_n):
    data, sent = record(-0.1, swing_p, swing_n)
    outcome = prbs.evaluate(data, sent, 1.2)
    assert outcome["out_swing_mv"] == pytest.approx(200, abs=1)
    assert outcome["error_free_bits"] >= 40


def test_short_record_fails():
    data, sent = record(-0.1, 0.3, 0.3)
    keep = data["time"] < 10e-9
    with pytest.raises(measure.MeasureError):
        prbs.evaluate({name: values[keep] for name, values in data.items()}, sent, 1.2)
