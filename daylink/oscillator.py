# =============================================================================
# daylink/oscillator.py    VCO frequency runs and coarse-code search
# =============================================================================
from daylink import measure
from daylink.bench import LO_HZ, BenchError, macro, tank_seed, transient

SETTLE_S = 2.0e-9
OBSERVE_S = 2.0e-9


# TCLK and IN terminated at VDD/2, as a tester leaves them while the tank runs
QUIET_INPUTS = """Rtclk_p   tclk_p vterm 50
Rtclk_n   tclk_n vterm 50
Rin_p     in_p vterm 50
Rin_n     in_n vterm 50
Vterm     vterm 0 dc {vdd/2}
"""


def tank_body(code, vc):
    """The macro on the tester: TEST high with VTUNE forcing the fine net, IN quiet."""
    return f"""{macro(code, 4)}
Vtest     test 0 dc {{vdd}}
Vtune     vtune 0 dc {vc:.4f}
Vlo_sel   lo_sel 0 dc 0
{QUIET_INPUTS}{tank_seed()}{transient(SETTLE_S + OBSERVE_S, ["v(lc_p)", "v(lc_n)"], "tank.dat")}"""


def frequency(context, code, vc, temp=None):
    """Tank frequency in Hz at one coarse code and fine-control voltage."""
    name = f"tank_c{code}_v{vc:.3f}_t{'corner' if temp is None else f'{temp:g}'}"
    _, folder = context.run(name, tank_body(code, vc), temp)
    columns = measure.read_columns(folder / "tank.dat", ["time", "v(lc_p)", "v(lc_n)"])
    differential = columns["v(lc_p)"] - columns["v(lc_n)"]
    stop = columns["time"][-1]
    amplitude = measure.peak_amplitude(columns["time"], differential, stop - OBSERVE_S, stop)
    if amplitude < 0.05:
        raise BenchError(f"{name}: tank amplitude {amplitude * 1e3:.1f} mV, not oscillating")
    return measure.frequency(columns["time"], differential, stop - OBSERVE_S, stop)


def nearest_code(evaluate, target=LO_HZ, codes=16):
    """Coarse code whose frequency is nearest target, frequency falling with code.

    Bisection for the last code at or above target, then its upper neighbour.
    evaluate(code) returns Hz; results are cached, so at most six runs are made.
    """
    cache = {}

    def at(code):
        if code not in cache:
            cache[code] = evaluate(code)
        return cache[code]

    low, high = 0, codes
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) >= target:
            low = middle
        else:
            high = middle
    candidates = [code for code in (low, high) if code < codes]
    best = min(candidates, key=lambda code: abs(at(code) - target))
    return best, cache
