# =============================================================================
# design/loop_plan.py    CDR loop phase margin from detector slope
# =============================================================================
import argparse
import itertools
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from daylink.bench import LO_PERIOD  # noqa: E402
from daylink.loop_margin import LoopError, margin  # noqa: E402

RESULTS = ROOT / "design" / "results"

# ranges used where no measured figure is given
SLOPES_PCT_PS = [1.0, 1.31]
DENSITIES     = [1.0, 0.88]
KVCO_MHZ_V    = [600.0, 1000.0]
C2_PF         = [3.0, 3.5]
IREF_MA       = 0.8
R_OHM         = 280.0
C1_PF         = 56.0
LATENCY_PS    = 130.0
MIN_PM_DEG    = 50.0


# -----------------------------------------------------------------------------
# Loop model
# -----------------------------------------------------------------------------
# The loop_margin bench holds the model, so that the plan and the bench agree.

def detector_gain(slope_pct_ps, iref_a, density=1.0):
    """K_PD in A per radian of LO phase from a steady-carrier slope."""
    slope_per_s = slope_pct_ps / 100.0 * 1e12
    return density * slope_per_s * iref_a * LO_PERIOD / (2 * math.pi)


# -----------------------------------------------------------------------------
# Recorded figures
# -----------------------------------------------------------------------------

def recorded(target, corner, temp, name):
    """A figure from a design run's record, at a corner and temperature end."""
    path = RESULTS / f"{target}.txt"
    if not path.exists():
        return None
    label = corner if temp is None else f"{corner} at {temp:g} C"
    section = None
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            section = line[3:].split(":")[0].split(" (")[0]
            continue
        match = re.match(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", line)
        if match and section == label:
            return float(match.group(1))
    return None


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the CDR loop")
    parser.add_argument("--corner", help="take K_VCO and I_R measured at this corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--slope", type=float, nargs="+", default=SLOPES_PCT_PS,
                        help="steady-carrier detector slope, %% of I_R per ps")
    parser.add_argument("--density", type=float, nargs="+", default=DENSITIES)
    parser.add_argument("--iref-ma", type=float, nargs="+")
    parser.add_argument("--kvco-mhz", type=float, nargs="+")
    parser.add_argument("--r-ohm", type=float, default=R_OHM)
    parser.add_argument("--c1-pf", type=float, default=C1_PF)
    parser.add_argument("--c2-pf", type=float, nargs="+", default=C2_PF,
                        help="whole capacitance of the fine-control net")
    parser.add_argument("--latency-ps", type=float, default=LATENCY_PS)
    parser.add_argument("--min-pm", type=float, default=MIN_PM_DEG)
    args = parser.parse_args(argv)

    iref_ma = args.iref_ma
    kvco_mhz = args.kvco_mhz
    if args.corner:
        if iref_ma is None:
            value = recorded("pump-dc", args.corner, args.temp, "ref_ua_mid")
            iref_ma = None if value is None else [value / 1e3]
        if kvco_mhz is None:
            value = recorded("vco-tune", args.corner, args.temp, "kvco_mhz_per_v")
            kvco_mhz = None if value is None else [value]
    iref_ma = iref_ma or [IREF_MA]
    kvco_mhz = kvco_mhz or KVCO_MHZ_V

    # every case, worst margin first
    cases = []
    try:
        for slope, density, iref, kvco, c2 in itertools.product(
                args.slope, args.density, iref_ma, kvco_mhz, args.c2_pf):
            k_pd = detector_gain(slope, iref * 1e-3, density)
            pm, crossover = margin(k_pd, kvco * 1e6, args.r_ohm, args.c1_pf * 1e-12,
                                   c2 * 1e-12, args.latency_ps * 1e-12)
            cases.append((pm, crossover, slope, density, iref, kvco, c2))
    except LoopError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    cases.sort()

    worst = cases[0]
    print(f"r_ohm = {args.r_ohm:g}")
    print(f"c1_pf = {args.c1_pf:g}")
    print(f"latency_ps = {args.latency_ps:g}")
    print(f"iref_ma_min = {min(iref_ma):g}")
    print(f"iref_ma_max = {max(iref_ma):g}")
    print(f"kvco_mhz_min = {min(kvco_mhz):g}")
    print(f"kvco_mhz_max = {max(kvco_mhz):g}")
    print(f"cases = {len(cases)}")
    print(f"pm_deg_worst = {worst[0]:.2f}")
    print(f"crossover_mhz_worst = {worst[1] / 1e6:.2f}")
    print(f"slope_pct_ps_worst = {worst[2]:g}")
    print(f"density_worst = {worst[3]:g}")
    print(f"kvco_mhz_worst = {worst[5]:g}")
    print(f"c2_pf_worst = {worst[6]:g}")
    print(f"pm_deg_best = {cases[-1][0]:.2f}")
    print(f"crossover_mhz_min = {min(case[1] for case in cases) / 1e6:.2f}")
    print(f"crossover_mhz_max = {max(case[1] for case in cases) / 1e6:.2f}")
    if worst[0] < args.min_pm:
        print(f"ERROR: phase margin {worst[0]:.1f} degrees is below {args.min_pm:g}",
              file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
