# =============================================================================
# daylink/checker.py    recovered-data error count against PRBS7
# =============================================================================
import numpy as np


class CheckError(ValueError):
    pass


def _validate(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise CheckError("time and value must be one-dimensional and of equal length")
    if len(time) < 2:
        raise CheckError("waveform is empty or has a single point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise CheckError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise CheckError("time is not strictly increasing")
    return time, value


def trailing_run(received, sent):
    """Consecutive matches counted back from the last received bit."""
    mismatch = np.flatnonzero(received != sent)
    return len(received) if len(mismatch) == 0 else len(received) - 1 - mismatch[-1]


def error_free_bits(time, value, sent, bit_period, start, phases=16, max_latency=None):
    """Longest error-free run that ends at the last whole bit of the record.

    The differential output is sampled once a bit from `start` on, at each of
    `phases` offsets within the bit. For every offset, latency (in bits) and
    polarity are searched against the transmitted bits `sent`, and the best
    run ending at the last whole bit is returned as (bits, details).
    """
    time, value = _validate(time, value)
    sent = np.asarray(sent, dtype=np.int8)
    if len(sent) == 0 or np.all(sent == sent[0]):
        raise CheckError("transmitted stream has no transitions")
    if not bit_period > 0:
        raise CheckError("bit period must be positive")
    if start < time[0] or start + bit_period > time[-1]:
        raise CheckError("check window lies outside the waveform")
    if np.ptp(value[time >= start]) == 0:
        raise CheckError("received waveform has no transitions")

    count = int((time[-1] - start) // bit_period) - 1
    if count < 8:
        raise CheckError(f"record holds only {max(count, 0)} whole bits")
    if max_latency is None:
        max_latency = 8
    best = (-1, None)
    for phase_index in range(phases):
        offset = (phase_index + 0.5) / phases * bit_period
        instants = start + offset + bit_period * np.arange(count)
        received = (np.interp(instants, time, value) > 0).astype(np.int8)
        for latency in range(0, max_latency + 1):
            index = np.floor(instants / bit_period).astype(int) - latency
            if index[-1] >= len(sent):
                continue
            # bits sent before the record began can never match
            known = index >= 0
            expected = sent[np.clip(index, 0, None)]
            for inverted in (False, True):
                candidate = np.where(known, expected ^ 1 if inverted else expected, 2)
                run = trailing_run(received, candidate)
                if run > best[0]:
                    best = (run, dict(offset=offset, latency=latency, inverted=inverted,
                                      window_bits=count))
    if best[1] is None:
        raise CheckError("no latency fits inside the transmitted stream")
    return best
