# =============================================================================
# tests/test_searches.py    coarse, flip and trim searches on known answers
# =============================================================================
import numpy as np
import pytest

from daylink import bench, oscillator, tuning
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


def phase_error(found, true):
    return abs((found - true + LO_PERIOD / 2) % LO_PERIOD - LO_PERIOD / 2)


def batched(state, calls):
    def states(delays):
        calls.append(len(delays))
        return [state(delay) for delay in delays]
    return states


# windows just above and just below coarse points, narrow and wide, and across
# the end of the period
WINDOWS = [(100e-12, 119.5e-12), (40e-12, 41e-12), (230e-12, 260e-12), (60.5e-12, 61.5e-12),
           (59.9e-12, 60.6e-12), (300e-12, 310e-12), (10e-12, 120e-12)]


@pytest.mark.parametrize("start,end", WINDOWS)
def test_flip_is_window_midpoint(start, end):
    flip, found_start, found_end = bench.find_flip(window_state(start, end))
    assert phase_error(found_start, start) <= 0.5e-12
    assert phase_error(found_end, end) <= 0.5e-12
    assert phase_error(flip, 0.5 * (start + end)) <= 0.5e-12


@pytest.mark.parametrize("start,end", WINDOWS)
def test_flip_in_three_runs(start, end):
    calls = []
    flip, found_start, found_end = bench.find_flip(
        batched(window_state(start, end), calls), batch=bench.PHASES_PER_RUN)
    assert phase_error(found_start, start) <= 0.5e-12
    assert phase_error(found_end, end) <= 0.5e-12
    assert phase_error(flip, 0.5 * (start + end)) <= 0.5e-12
    assert len(calls) == 3 and max(calls) <= bench.PHASES_PER_RUN


@pytest.mark.parametrize("shift", [0.3e-12, -0.3e-12])
def test_flip_follows_a_small_shift(shift):
    # the same window moved by less than a picosecond either way is told apart
    base = bench.find_flip(batched(window_state(150e-12, 152e-12), []), batch=14)[0]
    moved = bench.find_flip(batched(window_state(150e-12 + shift, 152e-12 + shift), []),
                                batch=14)[0]
    assert abs(moved - base - shift) <= 0.3e-12


def test_flip_direction_is_high_to_low():
    # an inverted output gives the other edge, half a period away
    state = window_state(100e-12, 110e-12)
    inverted = {"H": "L", "L": "H", "T": "T"}
    flip = bench.find_flip(lambda delay: inverted[state(delay)])[0]
    assert phase_error(flip, 105e-12 + LO_PERIOD / 2) <= 0.5e-12


def test_flip_needs_a_change():
    with pytest.raises(BenchError):
        bench.find_flip(lambda delay: "H")
    with pytest.raises(BenchError):
        bench.find_flip(lambda delay: "X")
    with pytest.raises(BenchError):
        bench.find_flip(lambda delays: ["H"] * (len(delays) - 1), batch=14)


@pytest.mark.parametrize("zero_at,expected", [(3.4, 3), (3.6, 4), (4.45, 4), (4.55, 5),
                                              (-2.0, 0), (9.0, 7)])
def test_best_code(zero_at, expected):
    code, cache = bench.best_code(lambda code: 0.035 * (code - zero_at))
    assert code == expected
    assert len(cache) <= 4


def test_best_code_takes_the_nearer_neighbour_in_both_orders():
    # zero lies between codes 2 and 3, nearer 3 in one table and nearer 2 in the other
    nearer_upper = [-0.20, -0.13, -0.06, 0.01, 0.08, 0.15, 0.22, 0.29]
    nearer_lower = [-0.15, -0.08, -0.01, 0.06, 0.13, 0.20, 0.27, 0.34]
    assert bench.best_code(lambda code: nearer_upper[code])[0] == 3
    assert bench.best_code(lambda code: nearer_lower[code])[0] == 2


def test_best_code_refuses_missing_values():
    with pytest.raises(BenchError):
        bench.best_code(lambda code: float("nan"))


def test_schedule_holds_each_setting():
    settings = [(10e-12, 4), (40e-12, 5), (40e-12, 7)]
    delays, codes, windows, stop = bench.schedule(settings, 1e-9, 0.5e-9, first=3e-9)
    assert windows[0] == (3e-9, 3.5e-9)
    assert windows[1][0] == pytest.approx(3.5e-9 + bench.MOVE_S + 1e-9)
    assert stop == windows[-1][1]
    # the delay ramps only between windows, and each code holds from its step
    for (start, end), (delay, code) in zip(windows, settings):
        assert np.interp([start, end], *zip(*delays)) == pytest.approx([delay, delay])
        assert [c for t, c in codes if t <= start][-1] == code
    with pytest.raises(BenchError):
        bench.schedule([], 1e-9, 1e-9)


def test_trim_pin_levels():
    codes = [(0.0, 4), (1e-9, 5), (2e-9, 3)]
    bit0 = bench.bit_levels(codes, 0).split()
    bit2 = bench.bit_levels(codes, 2).split()
    assert bit0[1::2] == ["0", "0", "{vdd}", "{vdd}", "{vdd}"]
    assert bit2[1::2] == ["{vdd}", "{vdd}", "{vdd}", "{vdd}", "0"]
    assert float(bit0[4]) == pytest.approx(1e-9 + bench.EDGE_S)


def test_duty_from_crossings():
    time = np.linspace(0, 2e-9, 181)
    value = np.sin(2 * np.pi * 3e9 * time) + 0.5
    assert bench.duty(time, value, 0, 2e-9) == pytest.approx(2 / 3, abs=2e-3)
    assert bench.duty(time, -value, 0, 2e-9) == pytest.approx(1 / 3, abs=2e-3)


def test_schedule_text_must_start_at_zero():
    with pytest.raises(BenchError):
        bench.as_points([(1e-9, 4)])
    assert bench.as_points(4) == [(0.0, 4)]


def test_classify():
    time = np.linspace(0, 1, 101)
    assert bench.classify(time, 0.2 + 0.1 * np.sin(20 * time), 0.5) == "H"
    assert bench.classify(time, -0.2 + 0.1 * np.sin(20 * time), 0.5) == "L"
    assert bench.classify(time, 0.3 * np.sin(20 * time), 0.5) == "T"
    # only the window counts
    step = np.where(time < 0.5, -1.0, 1.0)
    assert bench.classify(time, step, 0.6, 0.9) == "H"
    assert bench.classify(time, step, 0.1, 0.4) == "L"
    with pytest.raises(BenchError):
        bench.classify(time, step, 0.5, 0.52)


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
