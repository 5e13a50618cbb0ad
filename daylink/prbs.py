# =============================================================================
# daylink/prbs.py    whole-macro PRBS7 recovery bench
# =============================================================================
import sys

import numpy as np

from daylink import checker, measure, oscillator, pump_null, stimulus
from daylink.bench import (SOURCE_CM_V, BenchError, Context, arguments, macro, report,
                           tank_seed, transient)

STOP_S = 60e-9
RELEASE_S = 3e-9
RELEASE_EDGE_S = 50e-12
STEP_S = 4e-12
POWER_FROM_S = 20e-9
STEP_WINDOW_S = 0.3e-9
TRIM_TEMP = 27.0
TESTER_VIN = 0.040
PRBS_STATE = 0x5A


SAVES = ["v(out_p)", "v(out_n)", "v(xdut.vc)", "v(lc_p)", "v(lc_n)", "i(vdd)"]


def macro_body(coarse_code, trim_code, pwl_file, vtune=None, stop_s=STOP_S):
    force = "{vdd/2}" if vtune is None else f"{vtune:.4f}"
    return f"""{macro(coarse_code, trim_code)}
Vtest     test 0 pwl(0 {{vdd}} {RELEASE_S:.4e} {{vdd}} {RELEASE_S + RELEASE_EDGE_S:.4e} 0)
Vtune     vtune 0 dc {force}
Vlo_sel   lo_sel 0 dc 0
Rtclk_p   tclk_p vtclk 50
Rtclk_n   tclk_n vtclk 50
Vtclk     vtclk 0 dc {{vdd/2}}

* band-limited BPSK, 50 ohm per side
Vcm       cm 0 dc {SOURCE_CM_V}
Asrc_p    %vd([src_p cm]) half_p
Asrc_n    %vd([src_n cm]) half_n
.model half_p filesource (file="{pwl_file}" amploffset=[0] amplscale=[0.5] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model half_n filesource (file="{pwl_file}" amploffset=[0] amplscale=[-0.5] timeoffset=0 timescale=1 timerelative=false amplstep=false)
Rin_p     src_p in_p 50
Rin_n     src_n in_n 50
{tank_seed()}{transient(stop_s, SAVES, "macro.dat")}"""


def evaluate(data, sent, vdd):
    time = data["time"]
    out = data["v(out_p)"] - data["v(out_n)"]
    bits, details = checker.error_free_bits(time, out, sent, 1 / stimulus.BIT_RATE,
                                            start=RELEASE_S)
    tank = data["v(lc_p)"] - data["v(lc_n)"]
    # the error-free run ends at the last whole bit, so it starts bits periods before that
    last = RELEASE_S + details["offset"] + (details["window_bits"] - 1) / stimulus.BIT_RATE
    lock_s = last - (bits - 1) / stimulus.BIT_RATE
    supply = measure.mean(time, -data["i(vdd)"], POWER_FROM_S, time[-1])
    # The release step is the largest excursion of the fine-control net in the
    # first 0.3 ns after TEST falls, from its mean before. It holds the pump
    # ripple of about 10 mV, and C1 takes the charge back within about 1 ns.
    vc = data["v(xdut.vc)"]
    deviation = (measure.window(time, vc, RELEASE_S, RELEASE_S + STEP_WINDOW_S)[1]
                 - measure.mean(time, vc, RELEASE_S - STEP_WINDOW_S, RELEASE_S))
    vc_step = deviation[np.argmax(np.abs(deviation))]
    swings = [np.ptp(measure.window(time, data[name], POWER_FROM_S, time[-1])[1])
              for name in ("v(out_p)", "v(out_n)")]
    return {
        "error_free_bits": bits,
        "lock_ns": lock_s * 1e9,
        "tank_release_mv": 1e3 * measure.peak_amplitude(time, tank, RELEASE_S - 0.5e-9,
                                                        RELEASE_S),
        "vc_release_v": float(np.interp(RELEASE_S, time, data["v(xdut.vc)"])),
        "vc_end_v": measure.mean(time, data["v(xdut.vc)"], time[-1] - 2e-9, time[-1]),
        "power_mw": 1e3 * vdd * supply,
        "vc_step_mv": 1e3 * vc_step,
        "out_swing_mv": 1e3 * min(swings),
        "latency_bits": details["latency"],
        "inverted": int(details["inverted"]),
    }


def production_codes(context, coarse_code=None, trim_code=None):
    """Coarse and trim codes as the tester sets them, on blocks at 27 C."""
    if coarse_code is None:
        coarse_code, _ = oscillator.nearest_code(
            lambda code: oscillator.frequency(context, code, context.vdd / 2, TRIM_TEMP))
    if trim_code is None:
        trim_code = pump_null.trim(context, TESTER_VIN, coarse_code, TRIM_TEMP)["code"]
    return coarse_code, trim_code


def recover(context, coarse_code, trim_code, vtune=None, stop_s=STOP_S, name="macro"):
    """One whole-macro run on the PRBS7 stimulus and its evaluation."""
    sent = stimulus.prbs7(int(stop_s * stimulus.BIT_RATE) + 8, PRBS_STATE)
    time, value = stimulus.bpsk(sent, context.vin, STEP_S, stop_s)
    pwl = context.folder.resolve() / f"{name}.pwl"
    stimulus.write_pwl(pwl, time, value)

    _, folder = context.run(name, macro_body(coarse_code, trim_code, pwl, vtune, stop_s))
    data = measure.read_columns(folder / "macro.dat", ["time"] + SAVES)
    if data["time"][-1] < stop_s * 0.999:
        raise BenchError(f"run ended at {data['time'][-1] * 1e9:.2f} ns")
    return evaluate(data, sent, context.vdd)


def main(argv=None):
    parser = arguments("PRBS7 recovery by the whole macro")
    parser.add_argument("--coarse", type=int, default=None, help="skip the coarse search")
    parser.add_argument("--trim", type=int, default=None, help="skip the trim search")
    parser.add_argument("--trim-corner", default=None,
                        help="take the codes at this corner's process and supply, outside signoff")
    args = parser.parse_args(argv)
    context = Context(args.corner, args.out, vin=args.vin, extracted=args.extracted)

    trim_context = context
    if args.trim_corner:
        trim_context = Context(args.trim_corner, context.folder / "trim", vin=args.vin,
                                extracted=args.extracted)
    coarse_code, trim_code = production_codes(trim_context, args.coarse, args.trim)
    report("coarse_code", coarse_code, "{:d}")
    report("trim_code", trim_code, "{:d}")

    outcome = recover(context, coarse_code, trim_code)
    for name in ("error_free_bits", "latency_bits", "inverted"):
        report(name, outcome[name], "{:d}")
    for name in ("lock_ns", "tank_release_mv", "vc_release_v", "vc_end_v", "vc_step_mv",
                 "out_swing_mv", "power_mw"):
        report(name, outcome[name])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, checker.CheckError) as error:
        print(f"prbs: {error}", file=sys.stderr)
        sys.exit(1)
