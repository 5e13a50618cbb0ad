# =============================================================================
# daylink/measure.py    waveform measurements for the benches
# =============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


def clean(time, value, name="waveform"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"{name}: time and value differ in shape")
    if len(time) < 3:
        raise MeasureError(f"{name}: too few points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time is not strictly increasing")
    return time, value


def window(time, value, start, stop):
    time, value = clean(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record "
                           f"{time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


def rising_crossings(time, value, level=0.0):
    """Interpolated instants where value rises through level."""
    time, value = clean(time, value)
    shifted = value - level
    index = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start, stop, level=0.0, min_cycles=4):
    """Mean frequency over whole cycles between the first and last rising crossing."""
    time, value = window(time, value, start, stop)
    edges = rising_crossings(time, value, level)
    if len(edges) < min_cycles + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole cycles in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def mean(time, value, start, stop):
    """Time average by the trapezoid rule over the window."""
    time, value = window(time, value, start, stop)
    return np.trapezoid(value, time) / (time[-1] - time[0])


def peak_amplitude(time, value, start, stop):
    """Half the peak-to-peak value over the window."""
    time, value = window(time, value, start, stop)
    return 0.5 * (value.max() - value.min())


def settle_time(time, envelope, tolerance=0.1, final_span=None):
    """Last instant at which envelope lies outside tolerance of its final value."""
    time, envelope = clean(time, envelope, "envelope")
    span = final_span if final_span is not None else 0.1 * (time[-1] - time[0])
    final = mean(time, envelope, time[-1] - span, time[-1])
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.flatnonzero(np.abs(envelope - final) > tolerance * abs(final))
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(time) - 1:
        raise MeasureError("still outside the tolerance at the end of the record")
    return time[outside[-1] + 1]


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise MeasureError(f"{path}: empty file")
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.size == 0:
        raise MeasureError(f"{path}: no data")
    if len(header) != data.shape[1]:
        raise MeasureError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    return {name: columns[name.lower()] for name in names}
