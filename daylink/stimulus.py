# =============================================================================
# daylink/stimulus.py    band-limited BPSK stimulus for the benches
# =============================================================================
import numpy as np
from scipy import signal

CARRIER_HZ = 3.285e9
BIT_RATE = 1.6e9
SHAPING_HZ = 1.2e9
SHAPING_ORDER = 4


def prbs7(count, state=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, as a numpy array of 0 and 1."""
    state &= 0x7F
    if state == 0:
        raise ValueError("PRBS7 state must be non-zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def shaped_symbols(bits, step_s, duration_s, bit_rate=BIT_RATE, delay_s=0.0):
    """NRZ symbols (+1 for 1, -1 for 0) through a fourth-order Bessel low-pass."""
    time = np.arange(0.0, duration_s + step_s / 2, step_s)
    index = np.floor((time - delay_s) * bit_rate).astype(int)
    symbols = np.where(index < 0, 2.0 * bits[0] - 1.0,
                       2.0 * bits[np.clip(index, 0, len(bits) - 1)] - 1.0)
    if index[-1] >= len(bits):
        raise ValueError(f"{len(bits)} bits do not cover {duration_s * 1e9:g} ns")
    numerator, denominator = signal.bessel(SHAPING_ORDER, 2 * np.pi * SHAPING_HZ,
                                           btype="low", analog=True, norm="mag")
    system = signal.StateSpace(*signal.tf2ss(numerator, denominator))
    # start the filter settled on the first symbol, so the record has no turn-on step
    state0 = -np.linalg.solve(system.A, system.B[:, 0] * symbols[0])
    _, shaped, _ = signal.lsim(system, symbols, time, X0=state0)
    return time, shaped


def bpsk(bits, vin, step_s, duration_s, carrier_hz=CARRIER_HZ, phase_rad=0.0,
         bit_rate=BIT_RATE, delay_s=0.0):
    """Differential open-circuit source voltage of a 50 ohm per side BPSK source.

    vin is the differential peak amplitude delivered into a matched 100 ohm
    load, so the open-circuit voltage is twice that.
    """
    if not vin > 0:
        raise ValueError("vin must be positive")
    time, shaped = shaped_symbols(bits, step_s, duration_s, bit_rate, delay_s)
    carrier = np.sin(2 * np.pi * carrier_hz * time + phase_rad)
    return time, 2.0 * vin * shaped * carrier


def write_pwl(path, time, value):
    """Two plain columns for the XSPICE filesource, no engineering suffixes."""
    with open(path, "w") as handle:
        for t, v in zip(time, value):
            handle.write(f"{t:.6e} {v:.6e}\n")
