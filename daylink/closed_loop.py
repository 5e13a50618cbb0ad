# =============================================================================
# daylink/closed_loop.py    closed-loop lock to a steady carrier
# =============================================================================
import sys

from daylink import measure, oscillator, pump_null
from daylink.bench import LO_HZ, BenchError, Context, arguments, report

OFFSET_HZ = 20e6
STOP_S = 40e-9
OBSERVE_S = 5e-9
SOURCE_CM_V = 0.6
TANK_SEED_V = 0.25
TRIM_CODE = 4


def body(carrier_hz, coarse_code, vin):
    coarse = "\n".join(f"Vcoarse{bit} coarse{bit} 0 dc {'{vdd}' if (coarse_code >> bit) & 1 else '0'}"
                       for bit in range(4))
    trim = pump_null.trim_sources(TRIM_CODE)
    saves = ["v(lc_p)", "v(lc_n)", "v(xdut.vc)", *[f"v({net})" for net in pump_null.D_NETS +
                                                   pump_null.CK_NETS]]
    return f"""
Vdd       vdd 0 dc {{vdd}}
Iref      vdd iref dc {{iref}}
Vtest     test 0 dc 0
Vtune     vtune 0 dc {{vdd/2}}
Vlo_sel   lo_sel 0 dc 0
Rtclk_p   tclk_p vtclk 50
Rtclk_n   tclk_n vtclk 50
Vtclk     vtclk 0 dc {{vdd/2}}
{coarse}
{trim}
Vin_p     src_p 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {vin:.6f} {carrier_hz:.6e} 0 0 0)
Vin_n     src_n 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {-vin:.6f} {carrier_hz:.6e} 0 0 0)
Rin_p     src_p in_p 50
Rin_n     src_n in_n 50
Xcoil     lc_p lc_n vdd coil
Xdut      vdd 0 in_p in_n out_p out_n lc_p lc_n iref coarse3 coarse2 coarse1 coarse0
+         trim2 trim1 trim0 test vtune lo_sel tclk_p tclk_n daylink
Cout_p    out_p 0 100f
Cout_n    out_n 0 100f
.ic v(lc_p)={{vdd+{TANK_SEED_V}}} v(lc_n)={{vdd-{TANK_SEED_V}}} v(xdut.vc)={{vdd/2}}
.option method=gear reltol=1e-4
.control
save {' '.join(saves)}
tran 1p {STOP_S * 1e9:.3f}n 0 2p
set wr_singlescale
set wr_vecnames
wrdata loop.dat {' '.join(saves)}
.endc
""", ["time"] + saves


def main(argv=None):
    parser = arguments("closed loop locking to a carrier 20 MHz off")
    parser.add_argument("--coarse", type=int, default=None)
    args = parser.parse_args(argv)
    context = Context(args.corner, args.out, vin=args.vin)
    coarse_code = args.coarse
    if coarse_code is None:
        coarse_code, _ = oscillator.nearest_code(
            lambda code: oscillator.frequency(context, code, context.vdd / 2))
    free_hz = oscillator.frequency(context, coarse_code, context.vdd / 2)
    carrier_hz = free_hz + OFFSET_HZ
    text, names = body(carrier_hz, coarse_code, context.vin)
    _, folder = context.run("loop", text)
    data = measure.read_columns(folder / "loop.dat", names)
    time = data["time"]
    stop = time[-1]
    tank = data["v(lc_p)"] - data["v(lc_n)"]
    locked_hz = measure.frequency(time, tank, stop - OBSERVE_S, stop)
    error_s = pump_null.pin_crossing_offset(data, stop - OBSERVE_S, stop)
    report("coarse_code", coarse_code, "{:d}")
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
