# =============================================================================
# daylink/pump_null.py    production pump-null trim on the tester pins
# =============================================================================
import sys

from daylink import bench, measure
# find_flip and PHASES_PER_RUN stay reachable here for the benches that run the
# macro's flip search
from daylink.bench import (LO_HZ, MAX_STEP_S, PHASES_PER_RUN, SOURCE_CM_V, BenchError,  # noqa: F401
                           Context, arguments, as_points, delay_source, find_flip,
                           macro, transient, trim_sources)

TCLK_AMPLITUDE_V = 0.30

# The pump current swings by tens of percent for the first 2.5 ns while the
# coupling networks charge, so a current window opens at 3 ns. Each code takes
# a run of its own: after a code step within a run the VTUNE reading lags by
# up to 2 % of REF at ss_1v14_m40C, because C1 takes part of the step through
# the test gate and gives it back over about 10 ns.
CURRENT_START_S = 3.0e-9

# The loop filter's C1 starts at the forced voltage. From the operating point,
# where the latches sit balanced, it would take some 5 % of the pump current
# for about 10 ns and bias the first current windows.
LOOP_FILTER_IC = ".ic v(xdut.xfilter.mid)={force}"

# probes inside the macro: the switched REF current through the ammeter on the
# core's VDDR pin, and the core's ERR and data nets
REF_SINK = "i(v.xdut.vrefsense)"
ERR_NETS = ("xdut.xcore.err_p", "xdut.xcore.err_n")
D_NETS = ("xdut.d_p", "xdut.d_n")
CK_NETS = ("xdut.ck_p", "xdut.ck_n")


def tester_body(delay_s, trim_code, coarse_code, vin, stop_s, saves, vtune=None,
                max_step_s=MAX_STEP_S):
    """The macro on the tester: LO_SEL high, TEST high, VTUNE forced (VDD/2 by default).

    A steady carrier drives IN and the same tone drives TCLK, delayed by delay_s,
    so a positive delay is a late clock. delay_s and trim_code are values or
    schedules of (time, value) points, so one netlist serves every run of a
    sample and keeps its mismatch draw. Both tones start at a zero crossing, so
    no AC-coupled node sees a step.
    """
    first_ps = as_points(delay_s)[0][1] * 1e12
    force = "{vdd/2}" if vtune is None else f"{vtune:.4f}"
    # The delay node carries picoseconds as volts; TCLK stays at its common mode
    # until the first delay, then starts at a zero crossing.
    phase = f"2*pi*{LO_HZ:.6e}*(time - 1e-12*v(tdelay))"
    begin = f"(time > {first_ps * 1e-12:.6e} ? 1 : 0)"
    return f"""{macro(coarse_code, None)}
{trim_sources(trim_code)}
Vtest     test 0 dc {{vdd}}
Vlo_sel   lo_sel 0 dc {{vdd}}
Vtune     vtune 0 dc {force}
Vin_p     src_p 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {vin:.6f} {LO_HZ:.6e} 0 0 0)
Vin_n     src_n 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {-vin:.6f} {LO_HZ:.6e} 0 0 0)
Rin_p     src_p in_p 50
Rin_n     src_n in_n 50
{delay_source(delay_s)}
Btclk_p   tsrc_p 0 v = vdd/2 + {TCLK_AMPLITUDE_V}*sin({phase})*{begin}
Btclk_n   tsrc_n 0 v = vdd/2 - {TCLK_AMPLITUDE_V}*sin({phase})*{begin}
Rtclk_p   tsrc_p tclk_p 50
Rtclk_n   tsrc_n tclk_n 50
{LOOP_FILTER_IC.format(force=force)}
{transient(stop_s, saves, "tester.dat", max_step_s)}"""


class Tester(bench.Tester):
    """One sample of the macro on the tester."""
    REF_CURRENT = REF_SINK
    PIN_NETS = ERR_NETS + D_NETS + CK_NETS
    CURRENT_START_S = CURRENT_START_S

    def __init__(self, context, vin, coarse_code=0, temp=None, vtune=None,
                 max_step_s=MAX_STEP_S, name="tester"):
        super().__init__(context, temp, max_step_s, name)
        self.vin = vin
        self.coarse_code = coarse_code
        self.vtune = vtune

    def body(self, delays, codes, stop_s, saves):
        return tester_body(delays, codes, self.coarse_code, self.vin, stop_s, saves,
                           self.vtune, self.max_step_s)


def delta_from_err(data, start, stop):
    return bench.delta_from_err(data, start, stop, ERR_NETS)


def pin_crossing_offset(data, start, stop):
    return bench.pin_crossing_offset(data, start, stop, D_NETS, CK_NETS)


def zero_at(context, vin, code, temp):
    """Zero phase error at temp with a fixed trim code: the flip, then a quarter LO period."""
    flipper = Tester(context, vin, temp=temp, name=f"flip_{bench.temp_tag(temp)}")
    flip, _, _ = find_flip(lambda delays: flipper.states(delays, code), batch=PHASES_PER_RUN)
    return flip + bench.LO_PERIOD / 4


def trim(context, vin, coarse_code=0, temp=None, vtune=None):
    """Production steps on the macro: flip, zero phase error, trim code. Returns a dict."""
    tester = Tester(context, vin, coarse_code, temp, vtune)
    outcome, (data, start, stop) = bench.production_trim(tester)
    outcome["delta_ps"] = delta_from_err(data, start, stop) * 1e12
    outcome["pin_offset_ps"] = pin_crossing_offset(data, start, stop) * 1e12
    return outcome


def main(argv=None):
    args = arguments("pump null after trim at zero phase error").parse_args(argv)
    context = Context(args.corner, args.out, vin=args.vin, extracted=args.extracted)
    outcome = trim(context, context.vin)
    bench.report_trim(outcome)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"pump_null: {error}", file=sys.stderr)
        sys.exit(1)
