# =============================================================================
# daylink/pump_null.py    production pump-null trim on the tester pins
# =============================================================================
import sys

import numpy as np

from daylink import measure
from daylink.bench import (LO_HZ, LO_PERIOD, SOURCE_CM_V, BenchError, Context, arguments,
                           macro, report, transient)

NOMINAL_CODE = 4
COARSE_POINTS = 6
RESOLUTION_S = 0.5e-12
STATE_SETTLE_S = 1.5e-9
STATE_OBSERVE_S = 1.0e-9
CURRENT_SETTLE_S = 1.5e-9
CURRENT_CYCLES = 6
TCLK_AMPLITUDE_V = 0.30

# probes inside the macro for the REF sink and the core's ERR and data nets
REF_SINK = "@n.xdut.xcore.xcp.xmrefp.nsg13_lv_nmos[ids]"
ERR_NETS = ("xdut.xcore.err_p", "xdut.xcore.err_n")
D_NETS = ("xdut.d_p", "xdut.d_n")
CK_NETS = ("xdut.ck_p", "xdut.ck_n")


def tester_body(delay_s, trim_code, coarse_code, vin, stop_s, saves):
    """The macro on the tester: LO_SEL high, TEST high, VTUNE forced to VDD/2.

    A steady carrier drives IN and the same tone drives TCLK, delayed by delay_s,
    so a positive delay is a late clock. Both tones start at a zero crossing, so
    no AC-coupled node sees a step.
    """
    return f"""{macro(coarse_code, trim_code)}
Vtest     test 0 dc {{vdd}}
Vlo_sel   lo_sel 0 dc {{vdd}}
Vtune     vtune 0 dc {{vdd/2}}
Vin_p     src_p 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {vin:.6f} {LO_HZ:.6e} 0 0 0)
Vin_n     src_n 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {-vin:.6f} {LO_HZ:.6e} 0 0 0)
Rin_p     src_p in_p 50
Rin_n     src_n in_n 50
Vtclk_p   tsrc_p 0 dc {{vdd/2}} sin({{vdd/2}} {TCLK_AMPLITUDE_V} {LO_HZ:.6e} {delay_s:.6e} 0 0)
Vtclk_n   tsrc_n 0 dc {{vdd/2}} sin({{vdd/2}} {-TCLK_AMPLITUDE_V} {LO_HZ:.6e} {delay_s:.6e} 0 0)
Rtclk_p   tsrc_p tclk_p 50
Rtclk_n   tsrc_n tclk_n 50
{transient(stop_s, saves, "tester.dat")}"""


def classify(time, value, start):
    """Output polarity over the window: 'H', 'L', or 'T' when it changes."""
    keep = time >= start
    if keep.sum() < 10:
        raise BenchError("observation window holds too few points")
    low, high = value[keep].min(), value[keep].max()
    if low > 0:
        return "H"
    if high < 0:
        return "L"
    return "T"


def bisect(low, high, below, resolution):
    """Edge between low, where below() holds, and high, where it does not."""
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if below(middle):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def find_flip(state, period=LO_PERIOD, points=COARSE_POINTS, resolution=RESOLUTION_S):
    """Midpoint of the decision-flip window from steady high to steady low.

    state(delay) returns 'H', 'L' or 'T'. The window is where the two
    samplers disagree and OUT toggles; its two ends are found by bisection
    and the flip is their midpoint. Returns (flip, start, end).
    """
    cache = {}

    def at(delay):
        key = round(delay * 1e15)
        if key not in cache:
            cache[key] = state(delay)
            if cache[key] not in ("H", "L", "T"):
                raise BenchError(f"unknown output state {cache[key]!r}")
        return cache[key]

    step = period / points
    coarse = [at(index * step) for index in range(points)]
    bracket = None
    for index in range(points):
        if coarse[index] != "H" or coarse[(index + 1) % points] == "H":
            continue
        follow = index + 1
        while coarse[follow % points] == "T" and follow < index + points:
            follow += 1
        if coarse[follow % points] == "L":
            bracket = (index * step, follow * step)
            break
    if bracket is None:
        raise BenchError("no change from steady high to steady low over one LO period: "
                         + "".join(coarse))

    start = bisect(*bracket, lambda delay: at(delay) == "H", resolution)
    end = bisect(*bracket, lambda delay: at(delay) != "L", resolution)
    if end < start:
        raise BenchError(f"flip window ends before it starts ({start * 1e12:.2f} ps, "
                         f"{end * 1e12:.2f} ps)")
    return 0.5 * (start + end), start, end


def best_code(net_at, codes=8):
    """Trim code whose net current is nearest zero; net current rises with code.

    Bisection from the nominal code, then the nearer of the two codes that
    straddle zero. Returns (code, cache of code to net current).
    """
    cache = {}

    def at(code):
        if code not in cache:
            cache[code] = net_at(code)
        return cache[code]

    low, high = -1, codes
    while high - low > 1:
        middle = (low + high + 1) // 2
        if at(middle) < 0:
            low = middle
        else:
            high = middle
    candidates = [code for code in (low, high) if 0 <= code < codes]
    return min(candidates, key=lambda code: abs(at(code))), cache


def duty(time, value, start, stop):
    time, value = measure.window(time, value, start, stop)
    return np.trapezoid((value > 0).astype(float), time) / (time[-1] - time[0])


class Tester:
    def __init__(self, context, vin, coarse_code=0, temp=None):
        self.context = context
        self.vin = vin
        self.coarse_code = coarse_code
        self.temp = temp
        self.runs = 0

    def _run(self, tag, delay, trim_code, stop, saves):
        body = tester_body(delay, trim_code, self.coarse_code, self.vin, stop, saves)
        self.runs += 1
        _, folder = self.context.run(f"tester_{self.runs:02d}_{tag}", body, self.temp)
        return measure.read_columns(folder / "tester.dat", ["time"] + saves)

    def state(self, delay, trim_code=NOMINAL_CODE):
        saves = ["v(out_p)", "v(out_n)"]
        stop = STATE_SETTLE_S + STATE_OBSERVE_S
        data = self._run("state", delay, trim_code, stop, saves)
        return classify(data["time"], data["v(out_p)"] - data["v(out_n)"], STATE_SETTLE_S)

    def currents(self, delay, trim_code):
        """Net current out of VTUNE into the tester and the mean REF current."""
        saves = ["i(vtune)", REF_SINK, *[f"v({net})" for net in ERR_NETS + D_NETS + CK_NETS]]
        stop = CURRENT_SETTLE_S + CURRENT_CYCLES * LO_PERIOD
        data = self._run(f"trim{trim_code}", delay, trim_code, stop, saves)
        start = stop - CURRENT_CYCLES * LO_PERIOD
        # the pump's net current into VC leaves through the test gate into Vtune
        net = measure.mean(data["time"], data["i(vtune)"], start, stop)
        reference = measure.mean(data["time"], data[REF_SINK], start, stop)
        if not reference > 0:
            raise BenchError(f"REF current {reference:g} A is not positive")
        return net, reference, data, start, stop


def delta_from_err(data, start, stop):
    """Delta as the macro sees it: ERR's widening over a quarter LO period.

    Taken from ERR's duty cycle at zero phase error, so it holds the latch
    delay difference and any skew between the XOR's two input paths.
    """
    err = data[f"v({ERR_NETS[0]})"] - data[f"v({ERR_NETS[1]})"]
    return (duty(data["time"], err, start, stop) - 0.5) * LO_PERIOD / 2


def pin_crossing_offset(data, start, stop):
    """Clock crossings at the core pins against the midpoints of the data crossings."""
    time = data["time"]
    data_diff = data[f"v({D_NETS[0]})"] - data[f"v({D_NETS[1]})"]
    clock_diff = data[f"v({CK_NETS[0]})"] - data[f"v({CK_NETS[1]})"]
    data_edges = np.sort(np.concatenate([measure.rising_crossings(time, data_diff),
                                         measure.rising_crossings(time, -data_diff)]))
    clock_edges = np.sort(np.concatenate([measure.rising_crossings(time, clock_diff),
                                          measure.rising_crossings(time, -clock_diff)]))
    data_edges = data_edges[(data_edges >= start) & (data_edges <= stop)]
    clock_edges = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    if len(data_edges) < 4 or len(clock_edges) < 4:
        raise BenchError("too few data or clock crossings at the core pins")
    midpoints = 0.5 * (data_edges[:-1] + data_edges[1:])
    offsets = [clock - midpoints[np.argmin(np.abs(midpoints - clock))] for clock in clock_edges]
    return float(np.mean(offsets))


def trim(context, vin, coarse_code=0, temp=None):
    """Production steps: flip, zero phase error, trim code. Returns a dict."""
    tester = Tester(context, vin, coarse_code, temp)
    flip, start, end = find_flip(tester.state)
    zero = flip + LO_PERIOD / 4
    results = {}

    def net_at(code):
        net, reference, data, window_start, window_stop = tester.currents(zero, code)
        results[code] = (net, reference, data, window_start, window_stop)
        return net / reference

    code, _ = best_code(net_at)
    if NOMINAL_CODE not in results:
        net_at(NOMINAL_CODE)
    _, _, data, window_start, window_stop = results[NOMINAL_CODE]
    outcome = {
        "trimmed_pct": 100 * results[code][0] / results[code][1],
        "untrimmed_pct": 100 * results[NOMINAL_CODE][0] / results[NOMINAL_CODE][1],
        "code": code,
        "flip_window_ps": (end - start) * 1e12,
        "delta_ps": delta_from_err(data, window_start, window_stop) * 1e12,
        "pin_offset_ps": pin_crossing_offset(data, window_start, window_stop) * 1e12,
        "runs": tester.runs,
    }
    return outcome


def main(argv=None):
    args = arguments("pump null after trim at zero phase error").parse_args(argv)
    context = Context(args.corner, args.out, vin=args.vin)
    outcome = trim(context, context.vin)
    report("trimmed_pct", outcome["trimmed_pct"])
    report("untrimmed_pct", outcome["untrimmed_pct"])
    report("code", outcome["code"], "{:d}")
    report("delta_ps", outcome["delta_ps"])
    report("pin_offset_ps", outcome["pin_offset_ps"])
    report("flip_window_ps", outcome["flip_window_ps"])
    report("runs", outcome["runs"], "{:d}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"pump_null: {error}", file=sys.stderr)
        sys.exit(1)
