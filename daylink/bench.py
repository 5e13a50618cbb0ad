# =============================================================================
# daylink/bench.py    run context for command benches
# =============================================================================
import argparse
import os
import pathlib
import resource

import numpy as np

from daylink import measure, spice

ROOT = spice.ROOT
TOP = ROOT / "cells" / "daylink.spice"
COIL = ROOT / "benches" / "coil.spice"

LO_HZ = 3.285e9
LO_PERIOD = 1.0 / LO_HZ
TARGET_HZ = 3.285e9


class BenchError(RuntimeError):
    pass


class Context:
    """Corner, models and cells of one command-bench sample.

    Under signoff the header, netlist and run folder come from the SIGNOFF_*
    variables. Outside it (design runs) the corner is named and the header is
    made from the locked corner table, and extracted takes the drawn core's
    reduced extraction in place of its schematic. includes lists the files
    that a bench adds to the signed-off cells: the top level and the outside
    coil by default.
    """

    def __init__(self, corner=None, folder=None, vin=None, includes=(TOP, COIL), extracted=False):
        self.signoff = "SIGNOFF_HEADER" in os.environ
        self.includes = [pathlib.Path(path) for path in includes]
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header_text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist_text = f".include {os.environ['SIGNOFF_NETLIST']}\n" + "".join(
                f".include {path}\n" for path in self.includes if path != COIL)
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.iref = float(os.environ["SIGNOFF_IREF"])
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.seed = os.environ.get("SIGNOFF_SEED", "")
            self.vin = float(os.environ["SIGNOFF_VIN"]) if "SIGNOFF_VIN" in os.environ else vin
        else:
            self.corner = corner or "tt_1v20_27C"
            entry = spice.corner(self.corner)
            self.header_text = spice.header(self.corner)
            self.netlist_text = spice.cell_includes(extracted)
            self.folder = pathlib.Path(folder or ROOT / "build" / "bench" / self.corner)
            self.vdd = float(entry["vdd"])
            self.temp = float(entry["temp"])
            self.iref = float(entry["params"]["iref"])
            self.process = entry["process"]
            self.seed = ""
            self.vin = vin
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, body, temp=None, title="DAYLINK bench"):
        lines = [f"* {title}", self.header_text.rstrip()]
        if temp is not None:
            lines.append(f".temp {temp:g}")
        lines.append(self.netlist_text.rstrip())
        if COIL in self.includes:
            lines.append(f".include {COIL}")
        lines += [body.rstrip(), ".end", ""]
        return "\n".join(lines)

    def run(self, name, body, temp=None):
        folder = self.folder / name
        try:
            return spice.run(self.deck(body, temp, title=name), folder, name), folder
        except spice.SimulationError as error:
            raise BenchError(str(error)) from error


TANK_SEED_V = 0.25
SOURCE_CM_V = 0.6


def code_sources(name, code, width):
    """Static CMOS levels on pins name0 .. name(width-1)."""
    return "\n".join(f"V{name}{bit:<6d} {name}{bit} 0 dc {'{vdd}' if (code >> bit) & 1 else '0'}"
                     for bit in range(width))


def pwl(points):
    """PWL pairs of (time in s, value) as source text."""
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def macro(coarse_code, trim_code):
    """Supply, reference, codes, the outside coil and the macro with its loads.

    With trim_code None the TRIM pins are left to the caller's sources.
    """
    trims = "" if trim_code is None else code_sources("trim", trim_code, 3)
    return f"""
Vdd       vdd 0 dc {{vdd}}
Iref      vdd iref dc {{iref}}
{code_sources("coarse", coarse_code, 4)}
{trims}
Xcoil     lc_p lc_n vdd coil
Xdut      vdd 0 in_p in_n out_p out_n lc_p lc_n iref coarse3 coarse2 coarse1 coarse0
+         trim2 trim1 trim0 test vtune lo_sel tclk_p tclk_n daylink
Cout_p    out_p 0 100f
Cout_n    out_n 0 100f
"""


def tank_seed(extra=""):
    """Initial tank imbalance, because a symmetric tank never starts in simulation."""
    return f".ic v(lc_p)={{vdd+{TANK_SEED_V}}} v(lc_n)={{vdd-{TANK_SEED_V}}}{extra}\n"


def transient(stop_s, saves, data_file, max_step_s=2e-12):
    """Transient run that writes the saved vectors as plain columns."""
    names = " ".join(saves)
    return f""".option method=gear reltol=1e-4
.control
save {names}
tran 1p {stop_s * 1e9:.4f}n 0 {max_step_s * 1e12:g}p
set wr_singlescale
set wr_vecnames
wrdata {data_file} {names}
.endc
"""


def temp_tag(temp):
    """Run-name tag of a temperature: m40c, 27c, 105c."""
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c"


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=None, help="corner name, outside signoff")
    parser.add_argument("--out", default=None, help="run folder, outside signoff")
    parser.add_argument("--vin", type=float, default=0.040)
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the drawn core's reduced extraction, outside signoff")
    return parser


def report(name, value, unit_format="{:.4g}"):
    print(f"{name} = {unit_format.format(value)}", flush=True)


# =============================================================================
# Production searches
# =============================================================================
# The tester steps of the trim, shared by the benches that run them on the
# macro's pins and on the core's pins. Each bench gives a Tester its harness.

NOMINAL_CODE = 4
CODES = 8
RESOLUTION_S = 0.5e-12

# searches: ten coarse phases, then seven phases an end in each run, so two
# runs take a bracket of a tenth of a period below 0.5 ps
COARSE_POINTS = 10
PHASES_PER_RUN = 14

# windows of a run
START_S = 0.8e-9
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


def as_points(value):
    """A schedule of (time, value) points, or one value held from t = 0."""
    if isinstance(value, (int, float)):
        return [(0.0, value)]
    points = list(value)
    if not points or points[0][0] != 0:
        raise BenchError("a schedule must start at t = 0")
    return points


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


def trim_sources(trim_code):
    """PWL sources of the TRIM pins for a code or a schedule of codes."""
    codes = as_points(trim_code)
    return "\n".join(f"Vtrim{bit:<5d} trim{bit} 0 pwl({bit_levels(codes, bit)})"
                     for bit in range(3))


def delay_source(delay_s):
    """The delay node, which carries picoseconds as volts."""
    delays = [(time, delay * 1e12) for time, delay in as_points(delay_s)]
    return f"Vdelay    tdelay 0 pwl({pwl(delays)})"


def delta_from_err(data, start, stop, err_nets):
    """Delta as the core sees it: ERR's widening over a quarter LO period.

    Taken from ERR's duty cycle at zero phase error, so it holds the latch
    delay difference and any skew between the XOR's two input paths.
    """
    err = data[f"v({err_nets[0]})"] - data[f"v({err_nets[1]})"]
    return (duty(data["time"], err, start, stop) - 0.5) * LO_PERIOD / 2


def pin_crossing_offset(data, start, stop, d_nets, ck_nets):
    """Clock crossings at the core pins against the midpoints of the data crossings."""
    time = data["time"]
    data_diff = data[f"v({d_nets[0]})"] - data[f"v({d_nets[1]})"]
    clock_diff = data[f"v({ck_nets[0]})"] - data[f"v({ck_nets[1]})"]
    data_edges = np.sort(np.concatenate([measure.rising_crossings(time, data_diff),
                                         measure.rising_crossings(time, -data_diff)]))
    clock_edges = np.sort(np.concatenate([measure.rising_crossings(time, clock_diff),
                                          measure.rising_crossings(time, -clock_diff)]))
    data_edges = data_edges[(data_edges >= start) & (data_edges <= stop)]
    clock_edges = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    if len(data_edges) < 4:
        raise BenchError("too few data crossings at the core pins")
    midpoints = 0.5 * (data_edges[:-1] + data_edges[1:])
    # A clock crossing beyond the outer midpoints would be paired with a midpoint
    # a half period away, so only those within a quarter period of them count.
    quarter = LO_PERIOD / 4
    clock_edges = clock_edges[(clock_edges >= midpoints[0] - quarter)
                              & (clock_edges <= midpoints[-1] + quarter)]
    if len(clock_edges) < 3:
        raise BenchError("too few clock crossings at the core pins")
    offsets = [clock - midpoints[np.argmin(np.abs(midpoints - clock))] for clock in clock_edges]
    return float(np.mean(offsets))


class Tester:
    """One sample on a tester harness. Every run uses the same netlist, so one mismatch draw.

    A harness gives body(delays, codes, stop_s, saves), the netlist that holds
    the delay and code schedules and writes the saved vectors to DATA_FILE,
    and names its probes below. The net current flows out of the fine-control
    net into the tester's source, and REF_CURRENT reads the switched REF current.
    """
    DATA_FILE = "tester.dat"
    OUT_NETS = ("out_p", "out_n")
    NET_CURRENT = "i(vtune)"
    REF_CURRENT = None
    PIN_NETS = ()
    CURRENT_START_S = START_S

    def __init__(self, context, temp=None, max_step_s=MAX_STEP_S, name="tester"):
        self.context = context
        self.temp = temp
        self.max_step_s = max_step_s
        self.name = name
        self.runs = 0

    def body(self, delays, codes, stop_s, saves):
        raise NotImplementedError

    def _run(self, tag, settings, settle, observe, saves, first=START_S):
        delays, codes, windows, stop = schedule(settings, settle, observe, first)
        # a little past the last window, because the stop time is printed rounded
        stop += 20e-12
        body = self.body(delays, codes, stop, saves)
        self.runs += 1
        _, folder = self.context.run(f"{self.name}_{self.runs:02d}_{tag}", body, self.temp)
        data = measure.read_columns(folder / self.DATA_FILE, ["time"] + saves)
        if data["time"][-1] < stop * 0.999:
            raise BenchError(f"tester run ended at {data['time'][-1] * 1e9:.3f} ns")
        return data, windows

    def states(self, delays, trim_code=NOMINAL_CODE):
        """OUT state at each delay, all in one run."""
        saves = [f"v({net})" for net in self.OUT_NETS]
        data, windows = self._run("states", [(delay, trim_code) for delay in delays],
                                  STATE_SETTLE_S, STATE_OBSERVE_S, saves)
        out = data[saves[0]] - data[saves[1]]
        return [classify(data["time"], out, start, stop) for start, stop in windows]

    def state(self, delay, trim_code=NOMINAL_CODE):
        return self.states([delay], trim_code)[0]

    def currents(self, delay, trim_code, cycles=CURRENT_CYCLES):
        """Net current out of the fine-control net into the tester and the mean REF current."""
        saves = [self.NET_CURRENT, self.REF_CURRENT, *[f"v({net})" for net in self.PIN_NETS]]
        data, windows = self._run(f"trim{trim_code}", [(delay, trim_code)], CURRENT_SETTLE_S,
                                  cycles * LO_PERIOD, saves, self.CURRENT_START_S)
        start, stop = windows[0]
        net = measure.mean(data["time"], data[self.NET_CURRENT], start, stop)
        reference = measure.mean(data["time"], data[self.REF_CURRENT], start, stop)
        if not reference > 0:
            raise BenchError(f"REF current {reference:g} A is not positive")
        return net, reference, data, start, stop


def production_trim(tester):
    """Production steps: flip, zero phase error, trim code.

    Returns the figures and the nominal code's current run as (data, start, stop).
    """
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
    net, reference, data, window_start, window_stop = results[NOMINAL_CODE]
    outcome = {
        "trimmed_pct": 100 * ratios[code],
        "untrimmed_pct": 100 * net / reference,
        "code": code,
        "zero_s": zero,
        "flip_s": flip,
        "flip_window_ps": (end - start) * 1e12,
        "runs": tester.runs,
    }
    return outcome, (data, window_start, window_stop)


def cpu_seconds():
    """User and system time of this process and its finished children."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total



def report_trim(outcome, extra=()):
    """Prints the production trim's figures, then the named extra ones."""
    report("trimmed_pct", outcome["trimmed_pct"])
    report("untrimmed_pct", outcome["untrimmed_pct"])
    report("code", outcome["code"], "{:d}")
    for name in ("delta_ps", "pin_offset_ps", "flip_window_ps", *extra):
        report(name, outcome[name])
    report("runs", outcome["runs"], "{:d}")
    report("cpu_s", cpu_seconds())