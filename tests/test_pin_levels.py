# =============================================================================
# tests/test_pin_levels.py    core pin levels on known answers
# =============================================================================
import numpy as np
import pytest

from daylink import pin_levels
from daylink.bench import LO_HZ, LO_PERIOD, BenchError


def pins(cm_p, cm_n, amplitude_p, amplitude_n, points=900):
    time = np.sort(np.random.default_rng(3).uniform(0, 3 * LO_PERIOD, points))
    time = np.concatenate([[0.0], time, [3 * LO_PERIOD]])
    phase = 2 * np.pi * LO_HZ * time + 0.4
    return {"time": time,
            "v(a_p)": cm_p + amplitude_p * np.sin(phase),
            "v(a_n)": cm_n - amplitude_n * np.sin(phase)}


def test_levels_average_the_two_sides():
    data = pins(0.905, 0.915, 0.18, 0.12)
    cm, amplitude = pin_levels.levels(data, 0, 3 * LO_PERIOD, ("a_p", "a_n"))
    assert cm == pytest.approx(0.910, abs=1e-3)
    assert amplitude == pytest.approx(0.150, rel=0.01)


def test_levels_in_both_orders():
    data = pins(0.915, 0.905, 0.12, 0.18)
    cm, amplitude = pin_levels.levels(data, 0, 3 * LO_PERIOD, ("a_p", "a_n"))
    assert cm == pytest.approx(0.910, abs=1e-3)
    assert amplitude == pytest.approx(0.150, rel=0.01)


def test_levels_refuse_sides_apart():
    data = pins(0.95, 0.85, 0.15, 0.15)
    with pytest.raises(BenchError):
        pin_levels.levels(data, 0, 3 * LO_PERIOD, ("a_p", "a_n"))


def test_levels_need_both_nets():
    data = pins(0.9, 0.9, 0.15, 0.15)
    del data["v(a_n)"]
    with pytest.raises(KeyError):
        pin_levels.levels(data, 0, 3 * LO_PERIOD, ("a_p", "a_n"))
