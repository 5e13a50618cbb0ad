# =============================================================================
# daylink/pd_curve.py    detector characteristic on the tester pins
# =============================================================================
import sys

import numpy as np

from daylink import measure, pump_null
from daylink.bench import (LO_HZ, LO_PERIOD, SOURCE_CM_V, BenchError, Context, arguments,
                           macro, report, transient)

TRIM_TEMP_C = 27.0
QUARTER_S = LO_PERIOD / 8
SLOPE_STEP_S = 5e-12
SLIDE_PERIODS = 64
SLIDE_SETTLE_S = 1.5e-9
SLIDE_FIT_S = 12e-12
SLIDE_MARGIN_S = 20e-12
FLAT_LIMIT_PCT = 5.0
POINT_TOLERANCE_S = 0.1e-12
# the slid characteristic, kept in the run folder for the datasheet's figure
CHARACTERISTIC_FILE = "characteristic.csv"


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def _points(offsets, shares):
    offsets = np.asarray(offsets, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if offsets.ndim != 1 or offsets.shape != shares.shape:
        raise measure.MeasureError("phase offsets and net currents differ in shape")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shares))):
        raise measure.MeasureError("NaN or infinite phase offset or net current")
    return offsets, shares


def slope_pct_ps(offsets, shares):
    """Least-squares slope of net current (% of REF) against phase error, per ps."""
    offsets, shares = _points(offsets, shares)
    if len(offsets) < 2 or np.ptp(offsets) < 1e-12:
        raise measure.MeasureError("a slope needs points at least 1 ps apart")
    slope, _ = np.polyfit(offsets * 1e12, shares, 1)
    return float(slope)


def quarter_shares(offsets, shares, quarter=QUARTER_S, tolerance=POINT_TOLERANCE_S):
    """Net current at plus and minus a quarter of pi of phase error, in either order."""
    offsets, shares = _points(offsets, shares)

    def at(target):
        index = np.flatnonzero(np.abs(offsets - target) <= tolerance)
        if len(index) != 1:
            raise measure.MeasureError(f"{len(index)} points at {target * 1e12:+.2f} ps, "
                                       "expected one")
        return float(shares[index[0]])

    return at(+quarter), at(-quarter)


def slide_delay(time, clock_hz, start_delay, carrier_hz=LO_HZ):
    """Delay of a test clock at clock_hz against the carrier, as time runs."""
    return time - clock_hz * (time - start_delay) / carrier_hz


def wrap(offset, period=LO_PERIOD):
    """Phase offset folded into minus to plus half an LO period."""
    return (np.asarray(offset) + period / 2) % period - period / 2


def slide_characteristic(time, net, reference, start, periods, period=LO_PERIOD):
    """Net current in % of the mean REF current, one window per LO period.

    The windows cover periods LO periods from start. Returns the window
    centres, the share in each window, and the mean share over all of them,
    which is the mean over one LO period of phase when the slide spans one.
    """
    stop = start + periods * period
    edges = start + period * np.arange(periods + 1)
    centres = 0.5 * (edges[:-1] + edges[1:])
    nets = np.array([measure.mean(time, net, edges[k], edges[k + 1]) for k in range(periods)])
    references = np.array([measure.mean(time, reference, edges[k], edges[k + 1])
                           for k in range(periods)])
    if not np.all(references > 0):
        raise measure.MeasureError("REF current is not positive in every window")
    shares = 100 * nets / references
    mean_share = 100 * measure.mean(time, net, start, stop) / measure.mean(time, reference,
                                                                          start, stop)
    if np.ptp(shares) < FLAT_LIMIT_PCT:
        raise measure.MeasureError(f"flat characteristic, {np.ptp(shares):.2f} % of REF "
                                   "from end to end")
    rising = np.flatnonzero((shares[:-1] < 0) & (shares[1:] >= 0))
    if len(rising) == 0:
        raise measure.MeasureError("the characteristic never rises through zero")
    return centres, shares, float(mean_share)


def slide_figures(offsets, shares, fit_span=SLIDE_FIT_S, quarter=QUARTER_S):
    """Slope and quarter-pi values read off a slid characteristic by interpolation."""
    offsets, shares = _points(offsets, shares)
    near = np.abs(offsets) <= fit_span
    if near.sum() < 3:
        raise measure.MeasureError("fewer than three slide points near zero phase error")
    slope = slope_pct_ps(offsets[near], shares[near])
    order = np.argsort(offsets)
    offsets, shares = offsets[order], shares[order]
    if offsets[0] > -quarter or offsets[-1] < quarter:
        raise measure.MeasureError("the slide does not reach plus and minus a quarter of pi")
    return (slope, float(np.interp(+quarter, offsets, shares)),
            float(np.interp(-quarter, offsets, shares)))


def write_characteristic(path, offsets, shares):
    offsets, shares = _points(offsets, shares)
    order = np.argsort(offsets)
    lines = ["offset_ps,share_pct"] + [f"{offsets[index] * 1e12:.3f},{shares[index]:.4f}"
                                       for index in order]
    path.write_text("\n".join(lines) + "\n")


def read_characteristic(path):
    """Phase offsets (s) and shares (%) of a written characteristic."""
    rows = path.read_text().split()
    if not rows or rows[0] != "offset_ps,share_pct":
        raise measure.MeasureError(f"{path} is not a written characteristic")
    try:
        values = np.array([[float(field) for field in row.split(",")] for row in rows[1:]])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if values.ndim != 2 or values.shape[1] != 2 or len(values) < 2:
        raise measure.MeasureError(f"{path} holds no characteristic")
    return _points(values[:, 0] * 1e-12, values[:, 1])


# -----------------------------------------------------------------------------
# Tester runs
# -----------------------------------------------------------------------------

def slide_body(start_delay, clock_hz, trim_code, coarse_code, vin, stop_s, saves):
    """The tester set-up of the pump-null trim with the test clock off frequency."""
    amplitude = pump_null.TCLK_AMPLITUDE_V
    return f"""{macro(coarse_code, trim_code)}
Vtest     test 0 dc {{vdd}}
Vlo_sel   lo_sel 0 dc {{vdd}}
Vtune     vtune 0 dc {{vdd/2}}
Vin_p     src_p 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {vin:.6f} {LO_HZ:.6e} 0 0 0)
Vin_n     src_n 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {-vin:.6f} {LO_HZ:.6e} 0 0 0)
Rin_p     src_p in_p 50
Rin_n     src_n in_n 50
Vtclk_p   tsrc_p 0 dc {{vdd/2}} sin({{vdd/2}} {amplitude} {clock_hz:.9e} {start_delay:.6e} 0 0)
Vtclk_n   tsrc_n 0 dc {{vdd/2}} sin({{vdd/2}} {-amplitude} {clock_hz:.9e} {start_delay:.6e} 0 0)
Rtclk_p   tsrc_p tclk_p 50
Rtclk_n   tsrc_n tclk_n 50
{transient(stop_s, saves, "slide.dat")}"""


def slide(context, vin, zero, trim_code, coarse_code=0, temp=None, periods=SLIDE_PERIODS):
    """Characteristic over one LO period of phase from one run with a slow test clock.

    The test clock runs one LO period in periods slow, so its delay grows by
    one LO period over the windows. The slide starts half an LO period before
    zero phase error. Returns phase offsets, shares and the mean share.
    """
    clock_hz = LO_HZ * (1 - 1 / periods)
    start_delay = (zero - LO_PERIOD / 2) % LO_PERIOD
    # the deck rounds its stop time, so the run goes on a little past the last window
    stop = SLIDE_SETTLE_S + periods * LO_PERIOD + SLIDE_MARGIN_S
    saves = ["i(vtune)", pump_null.REF_SINK]
    body = slide_body(start_delay, clock_hz, trim_code, coarse_code, vin, stop, saves)
    _, folder = context.run("slide", body, temp)
    data = measure.read_columns(folder / "slide.dat", ["time"] + saves)
    centres, shares, mean_share = slide_characteristic(
        data["time"], data["i(vtune)"], data[pump_null.REF_SINK], SLIDE_SETTLE_S, periods)
    offsets = wrap(slide_delay(centres, clock_hz, start_delay) - zero)
    return offsets, shares, mean_share


def curve(context, vin, coarse_code=0):
    """Trim at 27 C, then the characteristic at the corner's own temperature."""
    outcome = pump_null.trim(context, vin, coarse_code, temp=TRIM_TEMP_C)
    for key in ("code", "zero_s", "flip_s"):
        if key not in outcome:
            raise BenchError(f"the production trim gave no {key!r}")
    code = outcome["code"]
    temp = context.temp

    tester = pump_null.Tester(context, vin, coarse_code, temp=temp, name="corner")
    if abs(temp - TRIM_TEMP_C) < 0.5:
        flip = outcome["flip_s"]
    else:
        flip, _, _ = pump_null.find_flip(tester.states, batch=pump_null.PHASES_PER_RUN)
    zero = flip + LO_PERIOD / 4

    offsets, shares = [], []
    for offset in (-QUARTER_S, -SLOPE_STEP_S, SLOPE_STEP_S, QUARTER_S):
        net, reference, *_ = tester.currents(zero + offset, code)
        offsets.append(offset)
        shares.append(100 * net / reference)

    slide_offsets, slide_shares, mean_share = slide(context, vin, zero, code, coarse_code, temp)
    write_characteristic(context.folder / CHARACTERISTIC_FILE, slide_offsets, slide_shares)
    slide_slope, slide_plus, slide_minus = slide_figures(slide_offsets, slide_shares)
    plus, minus = quarter_shares(offsets, shares)
    near = np.abs(np.asarray(offsets)) < QUARTER_S / 2
    return {
        "slope_pct_ps": slope_pct_ps(np.asarray(offsets)[near], np.asarray(shares)[near]),
        "plus_quarter_pct": plus,
        "minus_quarter_pct": minus,
        "mean_pct": mean_share,
        "slide_slope_pct_ps": slide_slope,
        "slide_plus_quarter_pct": slide_plus,
        "slide_minus_quarter_pct": slide_minus,
        "code": code,
        "flip_shift_ps": (flip - outcome["flip_s"]) * 1e12,
    }


def main(argv=None):
    args = arguments("detector characteristic with the 27 C trim").parse_args(argv)
    context = Context(args.corner, args.out, vin=args.vin, extracted=args.extracted)
    outcome = curve(context, context.vin)
    report("slope_pct_ps", outcome["slope_pct_ps"])
    report("plus_quarter_pct", outcome["plus_quarter_pct"])
    report("minus_quarter_pct", outcome["minus_quarter_pct"])
    report("mean_pct", outcome["mean_pct"])
    report("slide_slope_pct_ps", outcome["slide_slope_pct_ps"])
    report("slide_plus_quarter_pct", outcome["slide_plus_quarter_pct"])
    report("slide_minus_quarter_pct", outcome["slide_minus_quarter_pct"])
    report("code", outcome["code"], "{:d}")
    report("flip_shift_ps", outcome["flip_shift_ps"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"pd_curve: {error}", file=sys.stderr)
        sys.exit(1)
