# =============================================================================
# daylink/pd_null.py    production pump-null trim on the core's pins
# =============================================================================
import sys

import numpy as np

from daylink import bench, measure
from daylink.bench import (LO_HZ, MAX_STEP_S, ROOT, BenchError, Context, arguments,
                           delay_source, transient, trim_sources)

OUTBUF = ROOT / "cells" / "outbuf.spice"

# -----------------------------------------------------------------------------
# Stimulus levels
# -----------------------------------------------------------------------------
# Common mode and single-ended amplitude (V) at the core's D and CK pins in the
# macro on the tester, at code 4 and zero delay without mismatch, on the
# extracted core: the mean and the 3.285 GHz fundamental of each side over
# three LO cycles, averaged over the two sides. Both pins carry near sines, so
# the sources are sines. Each drives its pin through the load rsil of the
# stage that drives it in the macro, with that stage's wire load. The tables
# are copied from `make pin-levels` (daylink/pin_levels.py), which must be run
# again after a change to the limiter, ckbuf or the core's input pairs.
PIN_LEVELS = {
    #                  D cm    D amp   CK cm   CK amp
    "tt_1v20_27C":    (0.842,  0.189,  0.686,  0.217),
    "ss_1v14_m40C":   (0.881,  0.150,  0.765,  0.169),
    "ff_1v26_105C":   (0.801,  0.129,  0.671,  0.232),
}

# The load rsil and the core's input capacitance take 7 % to 15 % off each
# fundamental, so each source amplitude is its pin amplitude times this ratio,
# measured on this bench at each corner.
SOURCE_LOSS = {
    #                  D       CK
    "tt_1v20_27C":    (1.095,  1.151),
    "ss_1v14_m40C":   (1.076,  1.126),
    "ff_1v26_105C":   (1.114,  1.172),
}

# output resistances: the limiter's third-stage load and ckbuf's driver load
D_LOAD = "rsil w=1u l=48u b=0"
CK_LOAD = "rsil w=2u l=65.7u b=0"

# With no coupling network on the pins, the net current settles within 0.1 %
# of REF by 1.8 ns at ff_1v26_105C and by 1.2 ns at tt and ss.
CURRENT_START_S = 2.0e-9

# probes on the core's pins and nets, which keep their names after extraction
REF_SENSE = "i(vrefsense)"
ERR_NETS = ("xdut.err_p", "xdut.err_n")
D_NETS = ("d_p", "d_n")
CK_NETS = ("ck_p", "ck_n")


def stimulus_levels(corner):
    """Source common modes and amplitudes (D cm, D amp, CK cm, CK amp) at a corner."""
    if corner not in PIN_LEVELS:
        raise BenchError(f"no stimulus levels for corner {corner!r}; known: "
                         + ", ".join(PIN_LEVELS))
    d_cm, d_amp, ck_cm, ck_amp = PIN_LEVELS[corner]
    d_loss, ck_loss = SOURCE_LOSS[corner]
    return d_cm, d_amp * d_loss, ck_cm, ck_amp * ck_loss


def tone_amplitude(time, value, start, stop, frequency=LO_HZ):
    """Amplitude of one tone over a window of whole cycles, by a least-squares fit."""
    time, value = measure.window(time, value, start, stop)
    cycles = (stop - start) * frequency
    if cycles < 1 or abs(cycles - round(cycles)) > 0.01:
        raise measure.MeasureError(f"window holds {cycles:.3f} cycles, not a whole number")
    if len(time) < 8 * round(cycles):
        raise measure.MeasureError("too few points for the tone")
    # even samples on the window, so that uneven time steps weigh nothing
    grid = np.linspace(start, stop, 64 * round(cycles), endpoint=False)
    samples = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(sine, cosine))


def core_body(delay_s, trim_code, corner, stop_s, saves, max_step_s=MAX_STEP_S):
    """pd_core alone on the tester: D and CK from sources, VC forced to VDD/2.

    The clock lags the data by delay_s, a value or a schedule of (time, value)
    points, as the test clock does in the macro.
    """
    d_cm, d_amp, ck_cm, ck_amp = stimulus_levels(corner)
    data = f"2*pi*{LO_HZ:.6e}*time"
    clock = f"2*pi*{LO_HZ:.6e}*(time - 1e-12*v(tdelay))"
    return f"""
Vdd       vdd 0 dc {{vdd}}
* stands for the metal from VDD to VDDR, as in the top level
Vrefsense vdd vddr 0
* bias block outputs, 50 uA at 100 uA on IREF
Ib        vdd ib dc {{iref/2}}
Ib_cp     vdd ib_cp dc {{iref/2}}
Ib_out    vdd ib_out dc {{iref/2}}
{trim_sources(trim_code)}
* the tester's force, on VC itself in place of the test gate and VTUNE
Vtune     vc 0 dc {{vdd/2}}

* data from the limiter's last stage
Bd_p      dsrc_p 0 v = {d_cm:.4f} + {d_amp:.4f}*sin({data})
Bd_n      dsrc_n 0 v = {d_cm:.4f} - {d_amp:.4f}*sin({data})
XRd_p     dsrc_p d_p 0 {D_LOAD}
XRd_n     dsrc_n d_n 0 {D_LOAD}
Cwire_d_p d_p 0 10f
Cwire_d_n d_n 0 10f

* clock from ckbuf
{delay_source(delay_s)}
Bck_p     cksrc_p 0 v = {ck_cm:.4f} + {ck_amp:.4f}*sin({clock})
Bck_n     cksrc_n 0 v = {ck_cm:.4f} - {ck_amp:.4f}*sin({clock})
XRck_p    cksrc_p ck_p 0 {CK_LOAD}
XRck_n    cksrc_n ck_n 0 {CK_LOAD}
Cwire_ck_p ck_p 0 8f
Cwire_ck_n ck_n 0 8f

Xdut      d_p d_n ck_p ck_n trim2 trim1 trim0 vc q_p q_n ib ib_cp vddr vdd 0 pd_core

* output driver and its pad load
Cwire_q_p q_p 0 8f
Cwire_q_n q_n 0 8f
Xout      q_p q_n out_p out_n ib_out vdd 0 outbuf
Cout_p    out_p 0 100f
Cout_n    out_n 0 100f
{transient(stop_s, saves, "tester.dat", max_step_s)}"""


class Tester(bench.Tester):
    """One sample of pd_core on the tester."""
    REF_CURRENT = REF_SENSE
    PIN_NETS = ERR_NETS + D_NETS + CK_NETS
    CURRENT_START_S = CURRENT_START_S

    def body(self, delays, codes, stop_s, saves):
        return core_body(delays, codes, self.context.corner, stop_s, saves, self.max_step_s)


def trim(context):
    """Production steps on the core: flip, zero phase error, trim code. Returns a dict."""
    # fail before any run at a corner without levels
    stimulus_levels(context.corner)
    tester = Tester(context, name="core")
    outcome, (data, start, stop) = bench.production_trim(tester)
    outcome["delta_ps"] = bench.delta_from_err(data, start, stop, ERR_NETS) * 1e12
    outcome["pin_offset_ps"] = bench.pin_crossing_offset(data, start, stop,
                                                         D_NETS, CK_NETS) * 1e12
    for name, nets in (("d", D_NETS), ("ck", CK_NETS)):
        outcome[f"{name}_pin_mv"] = 1e3 * np.mean(
            [tone_amplitude(data["time"], data[f"v({net})"], start, stop) for net in nets])
    return outcome


def main(argv=None):
    args = arguments("pump null of pd_core alone after trim at zero phase error").parse_args(argv)
    context = Context(args.corner, args.out, includes=(OUTBUF,), extracted=args.extracted)
    outcome = trim(context)
    bench.report_trim(outcome, extra=("d_pin_mv", "ck_pin_mv"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"pd_null: {error}", file=sys.stderr)
        sys.exit(1)
