# =============================================================================
# tests/test_searches.py    coarse, flip and trim searches on known answers
# =============================================================================
import numpy as np
import pytest

from daylink import oscillator, pump_null, tuning
from daylink.bench import LO_PERIOD, BenchError


def falling_band(top=3.60e9, step=40e6):
    return lambda code: top - step * code


@pytest.mark.parametrize("top,expected", [(3.60e9, 8), (3.61e9, 8), (3.595e9, 8), (3.62e9, 8)])
def test_nearest_code(top, expected):
    code, cache = oscillator.nearest_code(falling_band(top))
    frequencies = [falling_band(top)(index) for index in range(16)]
    assert code == int(np.argmin(np.abs(np.array(frequencies) - 3.285e9)))
    assert len(cache) <= 6


def test_nearest_code_picks_either_neighbour():
    # 3.285 GHz sits nearer the lower code in one table and nearer the upper in the other
    upper = [3.6e9 - 40e6 * code + (2e6 if code >= 8 else 0) for code in range(16)]
    lower = [3.6e9 - 40e6 * code - (32e6 if code <= 7 else 0) for code in range(16)]
    assert oscillator.nearest_code(lambda code: upper[code])[0] == 8
    assert oscillator.nearest_code(lambda code: lower[code])[0] == 7


def test_nearest_code_at_band_ends():
    assert oscillator.nearest_code(lambda code: 3.0e9 - 10e6 * code)[0] == 0
    assert oscillator.nearest_code(lambda code: 4.0e9 - 10e6 * code)[0] == 15


def window_state(start, end, period=LO_PERIOD):
    """Steady high, window, steady low, window, over one period."""
    def state(delay):
        phase = delay % period

        def inside(low, high):
            return (phase - low) % period < (high - low) % period

        if inside(start, end) or inside(start + period / 2, end + period / 2):
            return "T"
        return "L" if inside(end, start + period / 2) else "H"
    return state


@pytest.mark.parametrize("start,end", [(100e-12, 119.5e-12), (40e-12, 41e-12),
                                       (230e-12, 260e-12)])
def test_flip_is_window_midpoint(start, end):
    flip, found_start, found_end = pump_null.find_flip(window_state(start, end))

    def error(found, true):
        return abs((found - true + LO_PERIOD / 2) % LO_PERIOD - LO_PERIOD / 2)

    assert error(found_start, start) <= 0.5e-12
    assert error(found_end, end) <= 0.5e-12
    assert error(flip, 0.5 * (start + end)) <= 0.5e-12


def test_flip_needs_a_change():
    with pytest.raises(BenchError):
        pump_null.find_flip(lambda delay: "H")
    with pytest.raises(BenchError):
        pump_null.find_flip(lambda delay: "X")


@pytest.mark.parametrize("zero_at,expected", [(3.4, 3), (3.6, 4), (4.45, 4), (4.55, 5),
                                              (-2.0, 0), (9.0, 7)])
def test_best_code(zero_at, expected):
    code, cache = pump_null.best_code(lambda code: 0.035 * (code - zero_at))
    assert code == expected
    assert len(cache) <= 5


def test_classify():
    time = np.linspace(0, 1, 101)
    assert pump_null.classify(time, 0.2 + 0.1 * np.sin(20 * time), 0.5) == "H"
    assert pump_null.classify(time, -0.2 + 0.1 * np.sin(20 * time), 0.5) == "L"
    assert pump_null.classify(time, 0.3 * np.sin(20 * time), 0.5) == "T"


@pytest.mark.parametrize("low,high,expected", [(3.1e9, 3.5e9, 185e6), (3.0e9, 3.4e9, 115e6)])
def test_fine_margin_takes_the_smaller_side(low, high, expected):
    assert abs(tuning.fine_margin(low, high) - expected) < 1e3


def test_fine_margin_outside_is_negative_and_inverted_fails():
    assert tuning.fine_margin(3.3e9, 3.5e9) < 0
    with pytest.raises(BenchError):
        tuning.fine_margin(3.5e9, 3.1e9)


def test_largest_step_in_band_both_orders():
    steps = [3.6e9 - 40e6 * code for code in range(16)]
    steps[9] -= 15e6
    assert abs(tuning.largest_step_in_band(steps) - 55e6) < 1
    steps = [3.6e9 - 40e6 * code for code in range(16)]
    steps[7] += 15e6
    assert abs(tuning.largest_step_in_band(steps) - 55e6) < 1
    with pytest.raises(BenchError):
        tuning.largest_step_in_band([5e9 - 1e6 * code for code in range(16)])
