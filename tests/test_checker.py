# =============================================================================
# tests/test_checker.py    error checker known answers and bad inputs
# =============================================================================
import numpy as np
import pytest

from daylink import checker, stimulus

PERIOD = 1 / 1.6e9


def received_waveform(sent, latency, inverted=False, skew=0.3, flips=()):
    """A clean NRZ output delayed by latency bits plus skew of a bit."""
    time = np.arange(0, (len(sent) - 2) * PERIOD, 5e-12)
    index = np.floor(time / PERIOD - skew).astype(int) - latency
    bits = np.where(index >= 0, sent[np.clip(index, 0, None)], 0).astype(int)
    for flip in flips:
        bits[index == flip] ^= 1
    if inverted:
        bits ^= 1
    return time, np.where(bits == 1, 0.3, -0.3)


@pytest.mark.parametrize("latency,inverted", [(0, False), (3, True), (5, False)])
def test_clean_record_counts_every_bit(latency, inverted):
    sent = stimulus.prbs7(110)
    time, value = received_waveform(sent, latency, inverted)
    bits, details = checker.error_free_bits(time, value, sent, PERIOD, start=2e-9)
    # bits sent before the record began are the only ones that may be missed
    assert details["window_bits"] - latency <= bits <= details["window_bits"]
    assert details["inverted"] == inverted


def test_late_error_cuts_the_run_exactly():
    sent = stimulus.prbs7(110)
    clean_time, clean = received_waveform(sent, 2)
    clean_bits, _ = checker.error_free_bits(clean_time, clean, sent, PERIOD, start=2e-9)
    time, value = received_waveform(sent, 2, flips=(90,))
    bits, _ = checker.error_free_bits(time, value, sent, PERIOD, start=2e-9)
    assert bits < clean_bits
    assert 10 <= bits <= 20


@pytest.mark.parametrize("mutate", [
    lambda t, v: (t[:0], v[:0]),
    lambda t, v: (t, np.where(np.arange(len(v)) == 50, np.nan, v)),
    lambda t, v: (t[:40], v[:40]),
    lambda t, v: (t, np.full_like(v, 0.3)),
    lambda t, v: (t, v[:-1]),
])
def test_garbled_input_fails(mutate):
    sent = stimulus.prbs7(110)
    time, value = received_waveform(sent, 1)
    with pytest.raises(checker.CheckError):
        checker.error_free_bits(*mutate(time, value), sent, PERIOD, start=2e-9)


def test_stream_without_transitions_fails():
    sent = np.ones(110, dtype=np.int8)
    time, value = received_waveform(stimulus.prbs7(110), 1)
    with pytest.raises(checker.CheckError):
        checker.error_free_bits(time, value, sent, PERIOD, start=2e-9)
