# =============================================================================
# daylink/null_drift.py    pump null drift after a 27 C trim
# =============================================================================
import math
import sys

from daylink import measure, pump_null
from daylink.bench import LO_PERIOD, BenchError, Context, arguments, report, temp_tag

TRIM_TEMP = 27.0
# 27 C is printed as the reference, and the budget holds at the ends
TEMPS = (-40.0, 27.0, 105.0)
ENDS = (-40.0, 105.0)
COMPLIANCE_V = 0.30
SLOPE_RAD = 0.1
BUDGET_PS = 15.0


def static_error(null, plus, minus, step_rad=SLOPE_RAD, period=LO_PERIOD):
    """Static phase error in seconds that a null implies, and the slope per radian.

    plus and minus are the net currents at zero phase error plus and minus
    step_rad. The loop settles where the net current is zero, so the error is
    minus the null over the slope.
    """
    slope = (plus - minus) / (2 * step_rad)
    if not slope > 0:
        raise BenchError(f"detector slope {slope:g} per rad is not positive")
    return -null / slope * period / (2 * math.pi), slope


def worst(errors):
    """Largest error by magnitude, with its sign."""
    if not errors:
        raise BenchError("no error was measured")
    return max(errors, key=abs)


def ratio(currents):
    net, reference, *_ = currents
    return net / reference


def main(argv=None):
    args = arguments("pump null at the temperature ends with the 27 C trim code").parse_args(argv)
    context = Context(args.corner, args.out, vin=args.vin, extracted=args.extracted)
    vdd = context.vdd
    shift = SLOPE_RAD / (2 * math.pi) * LO_PERIOD

    code = pump_null.trim(context, context.vin, temp=TRIM_TEMP)["code"]
    report("code_27c", code, "{:d}")

    errors = []
    for temp in TEMPS:
        tag = temp_tag(temp)
        zero = pump_null.zero_at(context, context.vin, code, temp)
        for place, vtune in (("low", COMPLIANCE_V), ("mid", vdd / 2),
                             ("high", vdd - COMPLIANCE_V)):
            tester = pump_null.Tester(context, context.vin, temp=temp, vtune=vtune,
                                      name=f"drift_{tag}_{place}")
            null, plus, minus = (ratio(tester.currents(delay, code))
                                 for delay in (zero, zero + shift, zero - shift))
            error, slope = static_error(null, plus, minus)
            name = f"{tag}_{place}"
            report(f"null_pct_{name}", 100 * null)
            report(f"slope_pct_ps_{name}", 100 * slope * 2 * math.pi / LO_PERIOD * 1e-12)
            report(f"error_ps_{name}", error * 1e12)
            if temp in ENDS:
                errors.append(error * 1e12)

    largest = worst(errors)
    report("worst_error_ps", largest)
    if abs(largest) > BUDGET_PS:
        raise BenchError(f"static phase error {largest:.1f} ps exceeds the {BUDGET_PS:g} ps budget")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"null_drift: {error}", file=sys.stderr)
        sys.exit(1)
