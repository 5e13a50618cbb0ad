# =============================================================================
# tests/test_stimulus.py    PRBS7 and BPSK stimulus known answers
# =============================================================================
import numpy as np
import pytest
from scipy import signal

from daylink import stimulus


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_recurrence_of_its_polynomial():
    # x^7 + x^6 + 1: every bit is the sum of the bits six and seven before it
    bits = stimulus.prbs7(300, 0x11)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_rejects_zero_state():
    with pytest.raises(ValueError):
        stimulus.prbs7(10, 0)


def test_bessel_corner_is_at_shaping_frequency():
    numerator, denominator = signal.bessel(4, 2 * np.pi * stimulus.SHAPING_HZ, analog=True,
                                           norm="mag")
    _, response = signal.freqs(numerator, denominator, [2 * np.pi * stimulus.SHAPING_HZ])
    assert abs(abs(response[0]) - 2 ** -0.5) < 1e-3


def test_bpsk_amplitude_and_sign():
    ones = np.ones(64, dtype=np.int8)
    time, value = stimulus.bpsk(ones, 0.040, 1e-12, 20e-9)
    late = time > 10e-9
    # open-circuit peak is twice the matched-load amplitude
    assert abs(value[late].max() - 0.080) < 0.0015
    quarter = np.argmin(np.abs(time - (15e-9 + 0.25 / stimulus.CARRIER_HZ
                                       - (15e-9 % (1 / stimulus.CARRIER_HZ)))))
    assert value[quarter] > 0.07
    _, inverted = stimulus.bpsk(1 - ones, 0.040, 1e-12, 20e-9)
    assert np.allclose(inverted, -value, atol=1e-9)


def test_bpsk_phase_flips_at_bit_change():
    bits = np.array([1] * 8 + [0] * 8 + [1] * 8, dtype=np.int8)
    time, shaped = stimulus.shaped_symbols(bits, 1e-12, 14e-9)
    assert shaped[np.argmin(np.abs(time - 4.5e-9))] > 0.95
    assert shaped[np.argmin(np.abs(time - 9.5e-9))] < -0.95


def test_bpsk_rejects_short_stream_and_bad_level():
    with pytest.raises(ValueError):
        stimulus.bpsk(np.ones(4, dtype=np.int8), 0.04, 1e-12, 10e-9)
    with pytest.raises(ValueError):
        stimulus.bpsk(np.ones(64, dtype=np.int8), 0.0, 1e-12, 10e-9)
