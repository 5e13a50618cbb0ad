# =============================================================================
# daylink/pump_null.py    production pump-null trim on the tester pins
# =============================================================================
import resource
import sys

import numpy as np

from daylink import measure
from daylink.bench import (LO_HZ, LO_PERIOD, SOURCE_CM_V, BenchError, Context, arguments,
                           macro, pwl, report, transient)

NOMINAL_CODE = 4
CODES = 8
RESOLUTION_S = 0.5e-12
TCLK_AMPLITUDE_V = 0.30

# searches: ten coarse phases, then seven phases an end in each run, so two
# runs take a bracket of a tenth of a period below 0.5 ps
COARSE_POINTS = 10
PHASES_PER_RUN = 14

# Windows of a run. The pump current swings by tens of percent for the first
# 2.5 ns while the coupling networks charge, so a current window opens at 3 ns.
# Each code takes a run of its own: after a code step within a run the VTUNE
# reading lags by up to 2 % of REF at ss_1v14_m40C, because C1 takes part of
# the step through the test gate and gives it back over about 10 ns.
START_S = 0.8e-9
CURRENT_START_S = 3.0e-9
MOVE_S = 0.15e-9
EDGE_S = 20e-12
STATE_SETTLE_S = 0.30e-9
STATE_OBSERVE_S = 0.45e-9
CURRENT_SETTLE_S = 1.2e-9
CURRENT_CYCLES = 3

# Tester runs step at most 5 ps. At ss_1v14_m40C this found the same flip as
# 2 ps steps and a null 0.2 % of REF away, in half the CPU time, while 10 ps
# steps moved the flip by 0.8 ps.
MAX_STEP_S = 5e-12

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


def as_points(value):
    """A schedule of (time, value) points, or one value held from t = 0."""
    if isinstance(value, (int, float)):
        return [(0.0, value)]
    points = list(value)
    if not points or points[0][0] != 0:
        raise BenchError("a schedule must start at t = 0")
    return points


def tester_body(delay_s, trim_code, coarse_code, vin, stop_s, saves, vtune=None,
                max_step_s=MAX_STEP_S):
    """The macro on the tester: LO_SEL high, TEST high, VTUNE forced (VDD/2 by default).

    A steady carrier drives IN and the same tone drives TCLK, delayed by delay_s,
    so a positive delay is a late clock. delay_s and trim_code are values or
    schedules of (time, value) points, so one netlist serves every run of a
    sample and keeps its mismatch draw. Both tones start at a zero crossing, so
    no AC-coupled node sees a step.
    """
    delays = [(time, delay * 1e12) for time, delay in as_points(delay_s)]
    codes = as_points(trim_code)
    trims = "\n".join(
        f"Vtrim{bit:<5d} trim{bit} 0 pwl({bit_levels(codes, bit)})" for bit in range(3))
    force = "{vdd/2}" if vtune is None else f"{vtune:.4f}"
    # The delay node carries picoseconds as volts; TCLK stays at its common mode
    # until the first delay, then starts at a zero crossing.
    phase = f"2*pi*{LO_HZ:.6e}*(time - 1e-12*v(tdelay))"
    begin = f"(time > {delays[0][1] * 1e-12:.6e} ? 1 : 0)"
    return f"""{macro(coarse_code, None)}
{trims}
Vtest     test 0 dc {{vdd}}
Vlo_sel   lo_sel 0 dc {{vdd}}
Vtune     vtune 0 dc {force}
Vin_p     src_p 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {vin:.6f} {LO_HZ:.6e} 0 0 0)
Vin_n     src_n 0 dc {SOURCE_CM_V} sin({SOURCE_CM_V} {-vin:.6f} {LO_HZ:.6e} 0 0 0)
Rin_p     src_p in_p 50
Rin_n     src_n in_n 50
Vdelay    tdelay 0 pwl({pwl(delays)})
Btclk_p   tsrc_p 0 v = vdd/2 + {TCLK_AMPLITUDE_V}*sin({phase})*{begin}
Btclk_n   tsrc_n 0 v = vdd/2 - {TCLK_AMPLITUDE_V}*sin({phase})*{begin}
Rtclk_p   tsrc_p tclk_p 50
Rtclk_n   tsrc_n tclk_n 50
{LOOP_FILTER_IC.format(force=force)}
{transient(stop_s, saves, "tester.dat", max_step_s)}"""


def bit_levels(codes, bit):
    """PWL text of one TRIM pin, with EDGE_S edges between held codes."""
    points = []
    for index, (time, code) in enumerate(codes):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        if index:
            points.append(f"{time + EDGE_S:.6e} {level}")
        else:
            points.append(f"{time:.6e} {level}")
        if index + 1 < len(codes):
            points.append(f"{codes[index + 1][0]:.6e} {level}")
    return " ".join(points)


def schedule(settings, settle, observe, first=START_S):
    """Delay and code points and observation windows for settings held in turn.

    settings is a list of (delay, code). The first window opens after `first`
    or after the settle time, whichever is later; every later setting is
    reached by a ramp of the delay over MOVE_S and a code step at its start.
    Returns (delay points, code points, windows, stop).
    """
    if not settings:
        raise BenchError("no settings to schedule")
    delay, code = settings[0]
    delays, codes = [(0.0, delay)], [(0.0, code)]
    opens = max(first, MOVE_S + settle)
    windows = [(opens, opens + observe)]
    for delay, code in settings[1:]:
        time = windows[-1][1]
        delays += [(time, delays[-1][1]), (time + MOVE_S, delay)]
        codes.append((time, code))
        opens = time + MOVE_S + settle
        windows.append((opens, opens + observe))
    return delays, codes, windows, windows[-1][1]


def classify(time, value, start, stop=None):
    """Output polarity over the window: 'H', 'L', or 'T' when it changes."""
    keep = (time >= start) & (time <= (time[-1] if stop is None else stop))
    if keep.sum() < 10:
        raise BenchError("observation window holds too few points")
    low, high = value[keep].min(), value[keep].max()
    if low > 0:
        return "H"
    if high < 0:
        return "L"
    return "T"


def narrow(low, high, points, below):
    """Bracket (low, high) narrowed by rising inner points.

    below holds, for each point, whether it still lies below the edge. The new
    bracket ends at the first point that does not.
    """
    for point, flag in zip(points, below):
        if not flag:
            return low, point
        low = point
    return low, high


def find_flip(state, period=LO_PERIOD, points=COARSE_POINTS, resolution=RESOLUTION_S,
              batch=None):
    """Midpoint of the decision-flip window from steady high to steady low.

    state(delay) returns 'H', 'L' or 'T'; with batch set, state takes a list of
    up to batch delays and returns their states, so each call is one run. The
    window is where the two samplers disagree and OUT toggles. Both of its ends
    are closed in from a coarse bracket until each is narrower than resolution,
    and the flip is their midpoint. Returns (flip, start, end).
    """
    cache = {}

    def ask(delays):
        keys = [round(delay * 1e15) for delay in delays]
        new = sorted(set(keys) - cache.keys())
        size = batch or 1
        for first in range(0, len(new), size):
            chunk = new[first:first + size]
            if batch:
                answers = list(state([key * 1e-15 for key in chunk]))
            else:
                answers = [state(chunk[0] * 1e-15)]
            if len(answers) != len(chunk):
                raise BenchError(f"{len(answers)} states for {len(chunk)} delays")
            for key, answer in zip(chunk, answers):
                if answer not in ("H", "L", "T"):
                    raise BenchError(f"unknown output state {answer!r}")
                cache[key] = answer
        return [cache[key] for key in keys]

    step = period / points
    coarse = ask([index * step for index in range(points)])
    ends = None
    for index in range(points):
        if coarse[index] != "H" or coarse[(index + 1) % points] == "H":
            continue
        follow = index + 1
        while coarse[follow % points] == "T" and follow < index + points:
            follow += 1
        if coarse[follow % points] == "L":
            ends = {"start": (index * step, (index + 1) * step),
                    "end": ((follow - 1) * step, follow * step)}
            break
    if ends is None:
        raise BenchError("no change from steady high to steady low over one LO period: "
                         + "".join(coarse))

    # Both ends close in together, so each run serves both; while they share a
    # bracket its points serve both as well.
    tests = {"start": lambda found: found == "H", "end": lambda found: found != "L"}
    while True:
        brackets = sorted({bracket for bracket in ends.values()
                           if bracket[1] - bracket[0] > resolution})
        if not brackets:
            break
        count = max(1, (batch or 1) // len(brackets))
        inner = {bracket: [bracket[0] + (bracket[1] - bracket[0]) * index / (count + 1)
                           for index in range(1, count + 1)] for bracket in brackets}
        ask([delay for bracket in brackets for delay in inner[bracket]])
        for name in ends:
            if ends[name] in inner:
                points = inner[ends[name]]
                below = [tests[name](found) for found in ask(points)]
                ends[name] = narrow(*ends[name], points, below)
    start = 0.5 * sum(ends["start"])
    end = 0.5 * sum(ends["end"])
    if end < start:
        raise BenchError(f"flip window ends before it starts ({start * 1e12:.2f} ps, "
                         f"{end * 1e12:.2f} ps)")
    return 0.5 * (start + end), start, end


def best_code(net_at, codes=CODES):
    """Trim code whose net current is nearest zero; net current rises with code.

    Bisection from the nominal code, then the nearer of the two codes that
    straddle zero. Returns (code, cache of code to net current).
    """
    cache = {}

    def at(code):
        if code not in cache:
            cache[code] = net_at(code)
            if not np.isfinite(cache[code]):
                raise BenchError(f"net current at code {code} is not finite")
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
    """Share of the window in which value is positive, from interpolated crossings."""
    time, value = measure.window(time, value, start, stop)
    edges = sorted([(instant, True) for instant in measure.rising_crossings(time, value)]
                   + [(instant, False) for instant in measure.rising_crossings(time, -value)])
    high, positive, last = 0.0, value[0] > 0, time[0]
    for instant, rising in edges:
        if positive:
            high += instant - last
        positive, last = rising, instant
    if positive:
        high += time[-1] - last
    return high / (time[-1] - time[0])


class Tester:
    """One sample on the tester. Every run uses the same netlist, so one mismatch draw."""

    def __init__(self, context, vin, coarse_code=0, temp=None, vtune=None,
                 max_step_s=MAX_STEP_S, name="tester"):
        self.context = context
        self.name = name
        self.vin = vin
        self.coarse_code = coarse_code
        self.temp = temp
        self.vtune = vtune
        self.max_step_s = max_step_s
        self.runs = 0

    def _run(self, tag, settings, settle, observe, saves, first=START_S):
        delays, codes, windows, stop = schedule(settings, settle, observe, first)
        # a little past the last window, because the stop time is printed rounded
        stop += 20e-12
        body = tester_body(delays, codes, self.coarse_code, self.vin, stop, saves,
                           self.vtune, self.max_step_s)
        self.runs += 1
        _, folder = self.context.run(f"{self.name}_{self.runs:02d}_{tag}", body, self.temp)
        data = measure.read_columns(folder / "tester.dat", ["time"] + saves)
        if data["time"][-1] < stop * 0.999:
            raise BenchError(f"tester run ended at {data['time'][-1] * 1e9:.3f} ns")
        return data, windows

    def states(self, delays, trim_code=NOMINAL_CODE):
        """OUT state at each delay, all in one run."""
        saves = ["v(out_p)", "v(out_n)"]
        data, windows = self._run("states", [(delay, trim_code) for delay in delays],
                                  STATE_SETTLE_S, STATE_OBSERVE_S, saves)
        out = data["v(out_p)"] - data["v(out_n)"]
        return [classify(data["time"], out, start, stop) for start, stop in windows]

    def state(self, delay, trim_code=NOMINAL_CODE):
        return self.states([delay], trim_code)[0]

    def currents(self, delay, trim_code, cycles=CURRENT_CYCLES):
        """Net current out of VTUNE into the tester and the mean REF current."""
        saves = ["i(vtune)", REF_SINK, *[f"v({net})" for net in ERR_NETS + D_NETS + CK_NETS]]
        data, windows = self._run(f"trim{trim_code}", [(delay, trim_code)], CURRENT_SETTLE_S,
                                  cycles * LO_PERIOD, saves, CURRENT_START_S)
        start, stop = windows[0]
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


def trim(context, vin, coarse_code=0, temp=None, vtune=None):
    """Production steps: flip, zero phase error, trim code. Returns a dict."""
    tester = Tester(context, vin, coarse_code, temp, vtune)
    flip, start, end = find_flip(tester.states, batch=PHASES_PER_RUN)
    zero = flip + LO_PERIOD / 4
    results = {}

    def net_at(code):
        net, reference, data, window_start, window_stop = tester.currents(zero, code)
        results[code] = (net, reference, data, window_start, window_stop)
        return net / reference

    code, ratios = best_code(net_at)
    if NOMINAL_CODE not in results:
        net_at(NOMINAL_CODE)
    _, _, data, window_start, window_stop = results[NOMINAL_CODE]
    return {
        "trimmed_pct": 100 * ratios[code],
        "untrimmed_pct": 100 * results[NOMINAL_CODE][0] / results[NOMINAL_CODE][1],
        "code": code,
        "zero_s": zero,
        "flip_s": flip,
        "flip_window_ps": (end - start) * 1e12,
        "delta_ps": delta_from_err(data, window_start, window_stop) * 1e12,
        "pin_offset_ps": pin_crossing_offset(data, window_start, window_stop) * 1e12,
        "runs": tester.runs,
    }


def cpu_seconds():
    """User and system time of this process and its finished children."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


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
    report("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"pump_null: {error}", file=sys.stderr)
        sys.exit(1)
