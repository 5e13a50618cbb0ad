# =============================================================================
# daylink/tuning.py    tuning bench: coarse choice and fine-range margin
# =============================================================================
import sys

from daylink import oscillator
from daylink.bench import LO_HZ, BenchError, Context, arguments, report, temp_tag

COMPLIANCE_V = 0.30
BAND_HZ = 200e6
CHOICE_TEMP = 27.0
EXTREME_TEMPS = (-40.0, 105.0)
# the coarse curve at 27 C, kept in the run folder for the datasheet's figure
COARSE_FILE = "coarse.csv"


def largest_step_in_band(frequencies, target=LO_HZ, band=BAND_HZ):
    """Largest step between adjacent codes with either end inside target +- band."""
    steps = []
    for code in range(len(frequencies) - 1):
        upper, lower = frequencies[code], frequencies[code + 1]
        if abs(upper - target) <= band or abs(lower - target) <= band:
            steps.append(abs(upper - lower))
    if not steps:
        raise BenchError("no coarse code lies inside the band")
    return max(steps)


def fine_margin(low_hz, high_hz, target=LO_HZ):
    """Smaller distance of target to either end of the fine range; negative outside."""
    if high_hz <= low_hz:
        raise BenchError("fine range is inverted: frequency must rise with the fine voltage")
    return min(high_hz - target, target - low_hz)


def main(argv=None):
    args = arguments("tuning margin at the temperature ends").parse_args(argv)
    context = Context(args.corner, args.out, extracted=args.extracted)
    vdd = context.vdd

    frequencies = [oscillator.frequency(context, code, vdd / 2, CHOICE_TEMP)
                   for code in range(16)]
    if any(frequencies[code + 1] >= frequencies[code] for code in range(15)):
        raise BenchError("coarse frequency does not fall with every code: "
                         + ", ".join(f"{f / 1e9:.4f}" for f in frequencies))
    lines = ["code,frequency_ghz"] + [f"{index},{hertz / 1e9:.6f}"
                                      for index, hertz in enumerate(frequencies)]
    (context.folder / COARSE_FILE).write_text("\n".join(lines) + "\n")
    code = min(range(16), key=lambda index: abs(frequencies[index] - LO_HZ))
    report("code", code, "{:d}")
    report("span_low_ghz", frequencies[15] / 1e9)
    report("span_high_ghz", frequencies[0] / 1e9)
    report("step_max_mhz", largest_step_in_band(frequencies) / 1e6)

    margins = []
    for temp in EXTREME_TEMPS:
        low = oscillator.frequency(context, code, COMPLIANCE_V, temp)
        middle = oscillator.frequency(context, code, vdd / 2, temp)
        high = oscillator.frequency(context, code, vdd - COMPLIANCE_V, temp)
        label = temp_tag(temp)
        report(f"half_low_mhz_{label}", (middle - low) / 1e6)
        report(f"half_high_mhz_{label}", (high - middle) / 1e6)
        margins.append(fine_margin(low, high))
    report("margin_mhz", min(margins) / 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
