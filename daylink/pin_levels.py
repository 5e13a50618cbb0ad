# =============================================================================
# daylink/pin_levels.py    D and CK levels at the core pins
# =============================================================================
import sys

import numpy as np

from daylink import measure, pd_null, pump_null
from daylink.bench import BenchError, Context, arguments, NOMINAL_CODE

VIN = 0.040

# a trial source of the core bench, for the loss of its load
TRIAL = (0.85, 0.15, 0.90, 0.15)


def levels(data, start, stop, nets):
    """Common mode and tone amplitude of a pin pair, averaged over its two sides."""
    means = [measure.mean(data["time"], data[f"v({net})"], start, stop) for net in nets]
    amplitudes = [pd_null.tone_amplitude(data["time"], data[f"v({net})"], start, stop)
                  for net in nets]
    if abs(means[0] - means[1]) > 0.02:
        raise BenchError(f"{nets[0]} and {nets[1]} sit {abs(means[0] - means[1]):.3f} V apart")
    return float(np.mean(means)), float(np.mean(amplitudes))


def macro_pins(context):
    """D and CK levels in the macro on the tester, code 4, zero delay."""
    tester = pump_null.Tester(context, VIN, name="macro")
    _, _, data, start, stop = tester.currents(0.0, NOMINAL_CODE)
    return (*levels(data, start, stop, pump_null.D_NETS),
            *levels(data, start, stop, pump_null.CK_NETS))


def core_loss(context):
    """Source over pin amplitude of the core bench, for D and CK."""
    saved = pd_null.PIN_LEVELS.get(context.corner), pd_null.SOURCE_LOSS.get(context.corner)
    pd_null.PIN_LEVELS[context.corner] = TRIAL
    pd_null.SOURCE_LOSS[context.corner] = (1.0, 1.0)
    try:
        tester = pd_null.Tester(context, name="core")
        _, _, data, start, stop = tester.currents(0.0, NOMINAL_CODE)
    finally:
        pd_null.PIN_LEVELS[context.corner], pd_null.SOURCE_LOSS[context.corner] = saved
    _, d_amp = levels(data, start, stop, pd_null.D_NETS)
    _, ck_amp = levels(data, start, stop, pd_null.CK_NETS)
    return TRIAL[1] / d_amp, TRIAL[3] / ck_amp


def main(argv=None):
    args = arguments("D and CK levels at the core pins, for the core's own bench").parse_args(argv)
    macro = Context(args.corner, args.out and f"{args.out}/macro", extracted=args.extracted)
    core = Context(args.corner, args.out and f"{args.out}/core", includes=(pd_null.OUTBUF,),
                   extracted=args.extracted)
    d_cm, d_amp, ck_cm, ck_amp = macro_pins(macro)
    d_loss, ck_loss = core_loss(core)
    for name, value in (("d_cm_v", d_cm), ("d_amp_v", d_amp), ("ck_cm_v", ck_cm),
                        ("ck_amp_v", ck_amp), ("d_loss", d_loss), ("ck_loss", ck_loss)):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"pin_levels: {error}", file=sys.stderr)
        sys.exit(1)
