# =============================================================================
# daylink/closed_loop.py    closed-loop lock to a steady carrier
# =============================================================================
import sys

from daylink import measure, oscillator, prbs, pump_null
from daylink.bench import (SOURCE_CM_V, BenchError, Context, arguments, macro, report,
                           tank_seed, transient)

OFFSET_HZ = 20e6
STOP_S = 40e-9
OBSERVE_S = 5e-9


def body(carrier_hz, coarse_code, trim_code, vin):
    saves = ["v(lc_p)", "v(lc_n)", "v(xdut.vc)", *[f"v({net})" for net in pump_null.D_NETS +
                                                   pump_null.CK_NETS]]
    return f"""{macro(coarse_code, trim_code)}
Vtest     test 0 dc 0
Vtune     vtune 0 dc {{vdd/2}}
Vlo_sel   lo_sel 0 dc 0
Rtclk_p   tclk_p vtclk 50
Rtclk_n   tclk_n vtclk 50
Vtclk     vtclk 0 dc {{vdd/2}}
Vin_p     src_p 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {vin:.6f} {carrier_hz:.6e} 0 0 0)
Vin_n     src_n 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {-vin:.6f} {carrier_hz:.6e} 0 0 0)
Rin_p     src_p in_p 50
Rin_n     src_n in_n 50
{tank_seed(" v(xdut.vc)={vdd/2}")}{transient(STOP_S, saves, "loop.dat")}""", ["time"] + saves


def main(argv=None):
    parser = arguments("closed loop locking to a carrier 20 MHz off")
    parser.add_argument("--coarse", type=int, default=None)
    args = parser.parse_args(argv)
    context = Context(args.corner, args.out, vin=args.vin, extracted=args.extracted)
    coarse_code = args.coarse
    if coarse_code is None:
        coarse_code, _ = oscillator.nearest_code(
            lambda code: oscillator.frequency(context, code, context.vdd / 2))
    _, trim_code = prbs.production_codes(context, coarse_code)
    free_hz = oscillator.frequency(context, coarse_code, context.vdd / 2)
    carrier_hz = free_hz + OFFSET_HZ
    text, names = body(carrier_hz, coarse_code, trim_code, context.vin)
    _, folder = context.run("loop", text)
    data = measure.read_columns(folder / "loop.dat", names)
    time = data["time"]
    stop = time[-1]
    tank = data["v(lc_p)"] - data["v(lc_n)"]
    locked_hz = measure.frequency(time, tank, stop - OBSERVE_S, stop)
    error_s = pump_null.pin_crossing_offset(data, stop - OBSERVE_S, stop)
    report("coarse_code", coarse_code, "{:d}")
    report("trim_code", trim_code, "{:d}")
    report("free_running_ghz", free_hz / 1e9)
    report("carrier_ghz", carrier_hz / 1e9)
    report("locked_ghz", locked_hz / 1e9)
    report("frequency_error_mhz", (locked_hz - carrier_hz) / 1e6)
    report("phase_error_ps", error_s * 1e12)
    report("vc_end_v", measure.mean(time, data["v(xdut.vc)"], stop - OBSERVE_S, stop))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"closed_loop: {error}", file=sys.stderr)
        sys.exit(1)
