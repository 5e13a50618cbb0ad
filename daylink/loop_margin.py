# =============================================================================
# daylink/loop_margin.py    CDR loop phase margin from transistor runs
# =============================================================================
import math
import re
import sys

import control
import numpy as np
from scipy.optimize import minimize_scalar

from daylink import measure, oscillator, pump_null
from daylink.bench import (LO_HZ, LO_PERIOD, NOMINAL_CODE, BenchError, Context, arguments,
                           cpu_seconds, macro, report, tank_seed, temp_tag, transient)

TRIM_TEMP = 27.0
# 27 C comes first, because its lock point is where the other temperatures start
TEMPS = (27.0, -40.0, 105.0)
SLOPE_RAD = 0.1
COMPLIANCE_V = 0.30

# transition density of 1.6 Gb/s data (DAYLINK Architecture, section 4.5)
DENSITY = 0.88
# detector latency of the loop plan, not a measured figure
LATENCY_S = 130e-12

# lock-point search
KVCO_GUESS_HZ_V = 800e6
HALF_SPAN_V = 0.035
SPAN_MARGIN_V = 0.010
NET_RUNS = 2

# filter AC run, near the crossover
FILTER_HZ = 30e6

# AC run of the fine-control net on the macro, over the crossover band. Above
# HIGH_BAND_HZ the pump's replica loop has no gain, so the net there is the
# capacitance that the current-step run measures on the oscillating tank.
AC_BAND_HZ = (1e6, 1e9)
AC_POINTS_PER_DECADE = 40
HIGH_BAND_HZ = (400e6, 1e9)
HIGH_BAND_POINTS = 8

# net capacitance run
NET_SETTLE_S = oscillator.SETTLE_S
NET_OBSERVE_S = oscillator.OBSERVE_S
STEP_START_S = NET_SETTLE_S + NET_OBSERVE_S
STEP_EDGE_S = 20e-12
STEP_A = 400e-6
STEP_OBSERVE_S = 2.0e-9
STEP_SETTLE_S = 0.4e-9
FIT_LEAD_S = 1.0e-9
NET_LIMITS_F = (0.2e-12, 30e-12)
FIT_TOLERANCE = 0.03


class LoopError(BenchError):
    pass


# -----------------------------------------------------------------------------
# Loop model
# -----------------------------------------------------------------------------

def check_gains(*values):
    """Refuses non-finite loop parameters and a K_PD * K_VCO that is not positive."""
    if not all(np.isfinite(value) for value in values):
        raise LoopError("NaN or infinite loop parameter")
    if values[0] * values[1] <= 0:
        raise LoopError("loop gain product K_PD * K_VCO is not positive")


def open_loop(k_pd, kvco_hz_v, r_ohm, c1_f, c2_f):
    """Rational part of the loop gain; the latency is applied as exact phase."""
    check_gains(k_pd, kvco_hz_v, r_ohm, c1_f, c2_f)
    if min(r_ohm, c1_f, c2_f) <= 0:
        raise LoopError("filter values must be positive")
    filter_tf = control.tf([r_ohm * c1_f, 1.0],
                           [r_ohm * c1_f * c2_f, c1_f + c2_f, 0.0])
    vco_tf = control.tf([2 * math.pi * kvco_hz_v], [1.0, 0.0])
    return k_pd * filter_tf * vco_tf


def margin(k_pd, kvco_hz_v, r_ohm, c1_f, c2_f, latency_s):
    """Phase margin in degrees and crossover in hertz, with the net as R, C1 and C2."""
    loop = open_loop(k_pd, kvco_hz_v, r_ohm, c1_f, c2_f)
    _, phase_margin, _, crossover = control.margin(loop)
    if not (np.isfinite(phase_margin) and np.isfinite(crossover) and crossover > 0):
        raise LoopError("the loop gain has no unity crossover")
    return phase_margin - math.degrees(crossover * latency_s), crossover / (2 * math.pi)


def net_margin(k_pd, kvco_hz_v, frequency, z_net, latency_s):
    """Phase margin in degrees and crossover in hertz, with the net's impedance as measured.

    z_net holds the impedance of the fine-control net at each frequency. The
    loop gain K_PD Z 2 pi K_VCO / s exp(-s T) is taken as frequency-response
    data, and where it crosses unity more than once the worst margin counts.
    """
    frequency = np.asarray(frequency, dtype=float)
    z_net = np.asarray(z_net, dtype=complex)
    check_gains(k_pd, kvco_hz_v)
    if len(frequency) < 10 or len(frequency) != len(z_net):
        raise measure.MeasureError("net impedance needs at least ten frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z_net))):
        raise measure.MeasureError("NaN or infinite net impedance")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise measure.MeasureError("net impedance frequencies do not rise")
    omega = 2 * math.pi * frequency
    gain = k_pd * z_net * 2 * math.pi * kvco_hz_v / (1j * omega) * np.exp(-1j * omega * latency_s)
    magnitude = np.abs(gain)
    if not magnitude[0] > 1 > magnitude[-1]:
        raise LoopError(f"the loop gain does not cross unity between {frequency[0] / 1e6:g} MHz "
                        f"and {frequency[-1] / 1e6:g} MHz")
    _, margins, _, _, crossovers, _ = control.stability_margins(control.frd(gain, omega),
                                                                 returnall=True)
    inside = [(pm, wc) for pm, wc in zip(np.atleast_1d(margins), np.atleast_1d(crossovers))
              if omega[0] <= wc <= omega[-1] and np.isfinite(pm)]
    if not inside:
        raise LoopError("the loop gain has no unity crossover")
    phase_margin, crossover = min(inside)
    return float(phase_margin), float(crossover / (2 * math.pi))


def worst(cases):
    """The case with the smallest phase margin; each case is a dict with pm_deg."""
    if not cases:
        raise BenchError("no loop case was measured")
    return min(cases, key=lambda case: case["pm_deg"])


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def detector_gain(plus_a, minus_a, density=DENSITY, step_rad=SLOPE_RAD):
    """K_PD in A per radian of LO phase from net currents at zero +- step_rad."""
    if not (np.isfinite(plus_a) and np.isfinite(minus_a)):
        raise measure.MeasureError("NaN or infinite detector current")
    if not 0 < density <= 1:
        raise BenchError(f"transition density {density:g} lies outside 0 to 1")
    return density * (plus_a - minus_a) / (2 * step_rad)


def start_voltage(predicted, vdd, half_span=HALF_SPAN_V, compliance=COMPLIANCE_V):
    """Net voltage before the step, so that the step carries it across the lock point."""
    return min(max(predicted - half_span, compliance), vdd - compliance - 2 * half_span)


def covers(v_lock, low, high, margin=SPAN_MARGIN_V):
    """Whether the lock point lies within the span of a run's two tuning points."""
    return min(low, high) - margin <= v_lock <= max(low, high) + margin


def lock_point(v_a, f_a, v_b, f_b, target=LO_HZ):
    """Lock voltage and K_VCO in Hz/V from two tuning points around it."""
    values = (v_a, f_a, v_b, f_b)
    if not all(np.isfinite(value) for value in values):
        raise measure.MeasureError("NaN or infinite tuning point")
    if abs(v_b - v_a) < 1e-3:
        raise BenchError("tuning points lie less than 1 mV apart")
    kvco = (f_b - f_a) / (v_b - v_a)
    if kvco == 0:
        raise LoopError("frequency does not move with the fine-control voltage")
    return v_a + (target - f_a) / kvco, kvco


def filter_values(frequency, v_mid, i_in):
    """R, C1 and the filter's own C2 from one AC point with 1 V on VC.

    v_mid is the voltage across C1 and i_in the current into VC, both complex.
    """
    if not (np.isfinite(v_mid) and np.isfinite(i_in)) or frequency <= 0:
        raise measure.MeasureError("NaN or infinite filter AC result")
    omega = 2 * math.pi * frequency
    if v_mid.imag >= 0:
        raise BenchError("filter midpoint does not lag VC")
    c1 = -i_in.real / (omega * v_mid.imag)
    r = (1 / v_mid).imag / omega / c1
    c2 = (i_in.imag - omega * c1 * v_mid.real) / omega
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"filter fit gives R {r:g} ohm, C1 {c1:g} F, C2 {c2:g} F")
    return r, c1, c2


def step_response(time, c_net, r, c1):
    """Voltage on the fine-control net per ampere of a current step at t = 0."""
    time = np.asarray(time, dtype=float)
    total = c1 + c_net
    tau = r * c1 * c_net / total
    after = np.clip(time, 0.0, None)
    response = after / total + r * c1 ** 2 / total ** 2 * (1 - np.exp(-after / tau))
    return np.where(time > 0, response, 0.0)


def cycle_means(time, value, edges):
    """Means of value over one tank period from every tank crossing in edges."""
    return np.array([measure.mean(time, value, edges[k], edges[k + 2])
                     for k in range(len(edges) - 2)])


def _fit(time, vc, edges, c_net, r, c1, start, step_time, step_a):
    """Least-squares fit for one net capacitance; returns (rms residual, offset current)."""
    tau = r * c1 * c_net / (c1 + c_net)
    columns = [np.ones_like(time), np.exp(-(time - start) / tau),
               step_response(time - start, c_net, r, c1)]
    basis = np.column_stack([cycle_means(time, column, edges) for column in columns])
    known = cycle_means(time, step_a * step_response(time - step_time, c_net, r, c1), edges)
    target = cycle_means(time, vc, edges) - known
    coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
    residual = target - basis @ coefficients
    return float(np.sqrt(np.mean(residual ** 2))), float(coefficients[2])


def net_capacitance(time, vc, edges, start, step_time, step_a, r, c1, limits=NET_LIMITS_F):
    """Whole capacitance of the fine-control net from its response to a current step.

    The net is modelled as C_net in parallel with the filter's R and C1, which
    come from the filter's own run. The tank's ripple on the net is removed by
    comparing means over one tank period, taken from every tank crossing
    (edges) after start, for the record and the model alike. From start on,
    the model holds a constant, the decay of any charge left between C_net and
    C1, a constant offset current and the known step at step_time, and C_net is
    chosen for the smallest residual. Returns (C_net in F, offset current in A,
    rms residual in V).
    """
    time, vc = measure.clean(time, vc, "fine-control net")
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= time[-1])]
    if np.sum(edges > step_time) < 8 or np.sum(edges < step_time) < 2:
        raise measure.MeasureError("too few tank crossings around the current step")
    keep = time >= start
    time, vc = time[keep], vc[keep]

    def cost(log_c):
        return _fit(time, vc, edges, math.exp(log_c), r, c1, start, step_time, step_a)[0]

    bounds = (math.log(limits[0]), math.log(limits[1]))
    grid = np.linspace(*bounds, 61)
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise BenchError("net capacitance fit ends at its search limit")
    found = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                            options={"xatol": 1e-5, "maxiter": 200})
    c_net = math.exp(found.x)
    rms, offset = _fit(time, vc, edges, c_net, r, c1, start, step_time, step_a)
    swing = step_a * float(step_response(time[-1] - step_time, c_net, r, c1))
    if rms > FIT_TOLERANCE * swing:
        raise BenchError(f"net capacitance fit leaves {rms * 1e3:.2f} mV rms against a "
                         f"{swing * 1e3:.1f} mV step")
    return c_net, offset, rms


def net_impedance(frequency, z_ac, r, c1, c_net, band=HIGH_BAND_HZ, points=HIGH_BAND_POINTS):
    """The net's impedance in operation from an AC run of the macro at rest.

    At rest the tank does not oscillate, and its varactors put more
    capacitance on the net than they do in operation. The capacitance
    parallel to the filter's R and C1 is read from the AC run over band,
    above the pump's replica loop, and the excess over c_net, which the
    current-step run measures on the oscillating tank, is taken off at every
    frequency. Returns (impedance, excess capacitance in F).
    """
    frequency = np.asarray(frequency, dtype=float)
    z_ac = np.asarray(z_ac, dtype=complex)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z_ac))) or len(z_ac) == 0:
        raise measure.MeasureError("NaN or infinite net AC result")
    if np.any(z_ac == 0):
        raise measure.MeasureError("net AC result holds a zero impedance")
    omega = 2 * math.pi * frequency
    admittance = 1 / z_ac
    parallel = (admittance - 1 / (r + 1 / (1j * omega * c1))).imag / omega
    pick = (frequency >= band[0]) & (frequency <= band[1])
    if np.sum(pick) < points:
        raise BenchError(f"net AC run has {np.sum(pick)} points between {band[0] / 1e6:g} MHz "
                         f"and {band[1] / 1e6:g} MHz")
    excess = float(np.mean(parallel[pick])) - c_net
    if not c_net + excess > 0:
        raise BenchError(f"net AC run reads {(c_net + excess) * 1e12:.3f} pF above "
                         f"{band[0] / 1e6:g} MHz")
    return 1 / (admittance - 1j * omega * excess), excess


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def at_rest(coarse_code):
    """The macro with TEST and LO_SEL low and IN and TCLK quiet."""
    return f"""{macro(coarse_code, NOMINAL_CODE)}
Vtest     test 0 dc 0
Vtune     vtune 0 dc {{vdd/2}}
Vlo_sel   lo_sel 0 dc 0
{oscillator.QUIET_INPUTS}"""


def net_body(coarse_code, vc, stop_s, saves):
    """The macro with TEST low and IN quiet, a current step injected into the net.

    The probe current enters the fine-control net directly, because the test
    gate would add its channel capacitance while it conducts.
    """
    step = (f"0 0 {STEP_START_S:.6e} 0 {STEP_START_S + STEP_EDGE_S:.6e} {STEP_A:.6e}")
    return f"""{at_rest(coarse_code)}Iprobe    0 xdut.vc pwl({step})
{tank_seed(f" v(xdut.vc)={vc:.4f} v(xdut.xfilter.mid)={vc:.4f}")}{transient(stop_s, saves, "net.dat")}"""


def net_run(context, coarse_code, vc, r, c1, temp, tag):
    """Two tuning points, before the step and after it, and the net capacitance.

    Both tuning points come from this set-up with TEST low. With TEST high the
    tank ran 11 MHz faster at the same net voltage (tt, 27 C), because the
    conducting gate damps the tank's ripple on the net, so the two set-ups are
    never mixed in one slope.
    """
    saves = ["v(lc_p)", "v(lc_n)", "v(xdut.vc)"]
    stop = STEP_START_S + STEP_OBSERVE_S
    _, folder = context.run(f"net_{tag}", net_body(coarse_code, vc, stop, saves), temp)
    data = measure.read_columns(folder / "net.dat", ["time"] + saves)
    time, net = data["time"], data["v(xdut.vc)"]
    if time[-1] < stop * 0.999:
        raise BenchError(f"net run ended at {time[-1] * 1e9:.3f} ns")
    tank = data["v(lc_p)"] - data["v(lc_n)"]
    if measure.peak_amplitude(time, tank, NET_SETTLE_S, STEP_START_S) < 0.05:
        raise BenchError(f"tank not oscillating in the net run at {temp:g} C")
    windows = [(NET_SETTLE_S, STEP_START_S), (STEP_START_S + STEP_SETTLE_S, time[-1])]
    points = [(measure.mean(time, net, *window), measure.frequency(time, tank, *window))
              for window in windows]
    edges = np.sort(np.concatenate([measure.rising_crossings(time, tank),
                                    measure.rising_crossings(time, -tank)]))
    c_net, offset, rms = net_capacitance(time, net, edges, STEP_START_S - FIT_LEAD_S,
                                         STEP_START_S + STEP_EDGE_S / 2, STEP_A, r, c1)
    return {"points": points, "c_net": c_net, "offset_a": offset, "fit_rms_v": rms}


def net_ac_body(coarse_code, vc):
    """The macro at rest with TEST low and IN quiet, 1 A of AC current into the net.

    A choke holds the net at vc for the operating point and lets it go above
    a few tens of kilohertz, where it resonates with C1.
    """
    start, stop = AC_BAND_HZ
    return f"""{at_rest(coarse_code)}Vhold     hold 0 dc {vc:.4f}
Lhold     hold xdut.vc 1
Iprobe    0 xdut.vc dc 0 ac 1
.control
ac dec {AC_POINTS_PER_DECADE} {start:.6e} {stop:.6e}
let z_re = real(v(xdut.vc))
let z_im = imag(v(xdut.vc))
set wr_singlescale
set wr_vecnames
wrdata net_ac.dat z_re z_im
.endc
"""


def net_ac_run(context, coarse_code, vc, temp):
    """Frequencies and impedance of the fine-control net from the macro's AC run."""
    _, folder = context.run(f"net_ac_{temp_tag(temp)}", net_ac_body(coarse_code, vc), temp)
    data = measure.read_columns(folder / "net_ac.dat", ["frequency", "z_re", "z_im"])
    start, stop = AC_BAND_HZ
    frequency = data["frequency"]
    if frequency[0] > start * 1.001 or frequency[-1] < stop * 0.999:
        raise BenchError(f"net AC run covers {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return frequency, data["z_re"] + 1j * data["z_im"]


def filter_run(context, vc, temp):
    """R, C1 and the filter's own C2 from an AC run of the filter alone."""
    body = f"""Vac       vc 0 dc {vc:.4f} ac 1
Xfilter   vc 0 loop_filter
.control
ac lin 1 {FILTER_HZ:.6e} {FILTER_HZ:.6e}
let mid_re = real(v(xfilter.mid))
let mid_im = imag(v(xfilter.mid))
let in_re = real(-i(vac))
let in_im = imag(-i(vac))
print mid_re mid_im in_re in_im
.endc
"""
    log, _ = context.run(f"filter_{temp_tag(temp)}", body, temp)
    values = {}
    for name in ("mid_re", "mid_im", "in_re", "in_im"):
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise BenchError(f"filter run at {temp:g} C printed no {name}")
        values[name] = float(match.group(1))
    return filter_values(FILTER_HZ, complex(values["mid_re"], values["mid_im"]),
                         complex(values["in_re"], values["in_im"]))


def oscillator_side(context):
    """Coarse code at 27 C, then the lock point, K_VCO, filter and net at each temperature.

    The net's impedance comes from an AC run of the macro at the lock point,
    with the excess capacitance of the tank at rest taken off.

    The first net run at 27 C starts from the lock point that the coarse
    search predicts, and the other temperatures start from the 27 C lock
    point. A second run is made where the lock point lies outside the first
    run's two tuning points.
    """
    vdd = context.vdd
    coarse_code, frequencies = oscillator.nearest_code(
        lambda code: oscillator.frequency(context, code, vdd / 2, TRIM_TEMP))
    predicted = vdd / 2 + (LO_HZ - frequencies[coarse_code]) / KVCO_GUESS_HZ_V
    results = {}
    for temp in TEMPS:
        if temp != TRIM_TEMP:
            predicted = results[TRIM_TEMP]["v_lock"]
        r, c1, c2_filter = filter_run(context, predicted, temp)
        for attempt in range(NET_RUNS):
            start = start_voltage(predicted, vdd)
            net = net_run(context, coarse_code, start, r, c1, temp,
                          f"{temp_tag(temp)}_{attempt + 1}")
            (v_a, f_a), (v_b, f_b) = net["points"]
            v_lock, kvco = lock_point(v_a, f_a, v_b, f_b)
            if kvco <= 0 or covers(v_lock, v_a, v_b):
                break
            predicted = v_lock
        if kvco <= 0:
            raise LoopError(f"K_VCO {kvco / 1e6:.1f} MHz/V at {temp:g} C is not positive")
        if not COMPLIANCE_V <= v_lock <= vdd - COMPLIANCE_V:
            raise BenchError(f"lock point {v_lock:.3f} V at {temp:g} C lies outside the "
                             "fine range")
        frequency, z_ac = net_ac_run(context, coarse_code, v_lock, temp)
        z_net, excess = net_impedance(frequency, z_ac, r, c1, net["c_net"])
        results[temp] = dict(net, v_lock=v_lock, kvco=kvco, r=r, c1=c1, c2_filter=c2_filter,
                             span=(v_a, v_b), runs=attempt + 1, frequency=frequency,
                             z_net=z_net, excess=excess)
    return coarse_code, results


def detector_side(context, vin, locks):
    """K_PD at each temperature with the 27 C trim code and VTUNE at the lock point."""
    shift = SLOPE_RAD / (2 * math.pi) * LO_PERIOD
    outcome = pump_null.trim(context, vin, temp=TRIM_TEMP)
    code = outcome["code"]
    gains = {}
    for temp in TEMPS:
        tag = temp_tag(temp)
        # the trim's own flip serves at 27 C, as in the pd_curve bench
        if temp == TRIM_TEMP:
            zero = outcome["zero_s"]
        else:
            zero = pump_null.zero_at(context, vin, code, temp)
        tester = pump_null.Tester(context, vin, temp=temp, vtune=locks[temp],
                                  name=f"gain_{tag}")
        plus, plus_ref, *_ = tester.currents(zero + shift, code)
        minus, minus_ref, *_ = tester.currents(zero - shift, code)
        gains[temp] = {"k_pd": detector_gain(plus, minus), "plus_a": plus, "minus_a": minus,
                       "ref_a": 0.5 * (plus_ref + minus_ref)}
    return code, gains


def main(argv=None):
    args = arguments("CDR loop phase margin at the temperature ends").parse_args(argv)
    context = Context(args.corner, args.out, vin=args.vin, extracted=args.extracted)

    coarse_code, oscillators = oscillator_side(context)
    trim_code, gains = detector_side(context, context.vin,
                                     {temp: oscillators[temp]["v_lock"] for temp in TEMPS})
    report("coarse_code", coarse_code, "{:d}")
    report("trim_code", trim_code, "{:d}")
    report("density", DENSITY)
    report("latency_ps", LATENCY_S * 1e12)

    cases = []
    for temp in TEMPS:
        vco, gain = oscillators[temp], gains[temp]
        pm, crossover = net_margin(gain["k_pd"], vco["kvco"], vco["frequency"], vco["z_net"],
                                   LATENCY_S)
        lumped, _ = margin(gain["k_pd"], vco["kvco"], vco["r"], vco["c1"], vco["c_net"],
                           LATENCY_S)
        at_crossover = np.interp(math.log(crossover), np.log(vco["frequency"]), vco["z_net"])
        tag = temp_tag(temp)
        report(f"kpd_ua_rad_{tag}", gain["k_pd"] * 1e6)
        report(f"ref_ua_{tag}", gain["ref_a"] * 1e6)
        report(f"vlock_v_{tag}", vco["v_lock"])
        report(f"span_low_v_{tag}", min(vco["span"]))
        report(f"span_high_v_{tag}", max(vco["span"]))
        report(f"kvco_mhz_v_{tag}", vco["kvco"] / 1e6)
        report(f"r_ohm_{tag}", vco["r"])
        report(f"c1_pf_{tag}", vco["c1"] * 1e12)
        report(f"filter_c2_pf_{tag}", vco["c2_filter"] * 1e12)
        report(f"cnet_pf_{tag}", vco["c_net"] * 1e12)
        report(f"cnet_fit_mv_{tag}", vco["fit_rms_v"] * 1e3)
        report(f"rest_excess_pf_{tag}", vco["excess"] * 1e12)
        report(f"znet_ohm_{tag}", abs(at_crossover))
        report(f"znet_deg_{tag}", math.degrees(np.angle(at_crossover)))
        report(f"pm_lumped_deg_{tag}", lumped)
        report(f"pm_deg_{tag}", pm)
        report(f"crossover_mhz_{tag}", crossover / 1e6)
        cases.append({"pm_deg": pm, "crossover_hz": crossover, "temp": temp})

    least = worst(cases)
    report("pm_deg", least["pm_deg"])
    report("crossover_mhz", least["crossover_hz"] / 1e6)
    report("worst_temp_c", least["temp"])
    report("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        sys.exit(1)
