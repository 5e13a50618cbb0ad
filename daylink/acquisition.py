# =============================================================================
# daylink/acquisition.py    lock acquisition from a preset 85 MHz off
# =============================================================================
import sys

import numpy as np

from daylink import checker, measure, oscillator, prbs
from daylink.bench import LO_HZ, BenchError, Context, arguments, report

OFFSET_HZ = 85e6
BUDGET_S = 16e-9
REQUIRED_BITS = 64
TUNING_POINTS = 5
COMPLIANCE_V = 0.30

# The run ends where prbs ends, so that 64 bits fit after the budget only
# with 40 ns to spare, as in the data run.
STOP_S = prbs.STOP_S


def preset(voltages, frequencies, target):
    """Fine-control voltage at which the tuning curve gives target."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(voltages) < 2 or voltages.shape != frequencies.shape:
        raise BenchError("the tuning curve needs at least two points")
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("frequency does not rise with every fine-control step")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside the fine range "
                         f"{frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, frequencies, voltages))


def acquired_ns(outcome):
    """Start of the closing error-free run after release, or None below 64 bits."""
    if outcome["error_free_bits"] < REQUIRED_BITS:
        return None
    return outcome["lock_ns"] - prbs.RELEASE_S * 1e9


def main(argv=None):
    args = arguments("acquisition from 85 MHz above and below the carrier").parse_args(argv)
    context = Context(args.corner, args.out, vin=args.vin, extracted=args.extracted)
    vdd = context.vdd
    coarse_code, trim_code = prbs.production_codes(context)
    report("coarse_code", coarse_code, "{:d}")
    report("trim_code", trim_code, "{:d}")

    # tuning curve at the corner's temperature
    voltages = np.linspace(COMPLIANCE_V, vdd - COMPLIANCE_V, TUNING_POINTS)
    frequencies = [oscillator.frequency(context, coarse_code, vc) for vc in voltages]

    late = []
    for side, sign in (("above", 1), ("below", -1)):
        vtune = preset(voltages, frequencies, LO_HZ + sign * OFFSET_HZ)
        outcome = prbs.recover(context, coarse_code, trim_code, vtune, STOP_S, f"macro_{side}")
        report(f"preset_{side}_v", vtune)
        report(f"error_free_bits_{side}", outcome["error_free_bits"], "{:d}")
        report(f"lock_{side}_ns", outcome["lock_ns"])
        after = acquired_ns(outcome)
        if after is not None:
            report(f"acquire_{side}_ns", after)
        if after is None or after > BUDGET_S * 1e9:
            late.append(side)
    if late:
        raise BenchError(f"no 64 error-free bits within {BUDGET_S * 1e9:g} ns of release "
                         f"from {' and '.join(late)} the carrier")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, checker.CheckError) as error:
        print(f"acquisition: {error}", file=sys.stderr)
        sys.exit(1)
