# =============================================================================
# tests/test_measure.py    waveform measurement known answers
# =============================================================================
import numpy as np
import pytest

from daylink import measure


def sine(frequency, amplitude=0.3, stop=4e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_frequency_of_a_tone():
    time, value = sine(3.285e9)
    assert abs(measure.frequency(time, value, 1e-9, 4e-9) / 3.285e9 - 1) < 2e-4
    time, value = sine(1.6425e9)
    assert abs(measure.frequency(time, value, 0, 4e-9) / 1.6425e9 - 1) < 2e-4


def test_rising_crossings_ignore_falling_edges():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([-1, 1, -1, 1, -1.0])
    assert np.allclose(measure.rising_crossings(time, value), [0.5, 2.5])


def test_mean_and_amplitude():
    time, value = sine(1e9, 0.2)
    assert abs(measure.mean(time, value + 0.7, 0, 3e-9) - 0.7) < 1e-4
    assert abs(measure.peak_amplitude(time, value, 0, 3e-9) - 0.2) < 1e-4


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 20e-9, 20001)
    envelope = 0.5 * (1 - np.exp(-time / 1e-9))
    assert abs(measure.settle_time(time, envelope, 0.1, 2e-9) - np.log(10) * 1e-9) < 0.02e-9


@pytest.mark.parametrize("time,value", [
    (np.array([]), np.array([])),
    (np.array([0, 1, 2.0]), np.array([0, np.nan, 1.0])),
    (np.array([0, 2, 1.0]), np.array([0, 1, 0.0])),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(measure.MeasureError):
        measure.mean(time, value, 0, 1)


def test_too_few_cycles_fails():
    time, value = sine(0.5e9, stop=3e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0, 3e-9)


def test_read_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) i(vdd)\n 0 1 2\n 1 3 4\n")
    data = measure.read_columns(path, ["time", "v(a)"])
    assert list(data["v(a)"]) == [1, 3]
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["v(b)"])
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "empty.dat", ["time"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.dat", ["time"])
