# =============================================================================
# doc/figures.py    datasheet plots from a sign-off run
# =============================================================================
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daylink import measure, pd_curve, tuning  # noqa: E402

SPEC = ROOT / "build" / "signoff" / "daylink" / "spec"
FIGURES = ROOT / "doc" / "figures"
CORNERS = ("tt_1v20_27C", "ss_1v14_m40C", "ff_1v26_105C")
LO_GHZ = 3.285


class FigureError(RuntimeError):
    pass


def source(bench, corner, name):
    path = SPEC / bench / corner / name
    if not path.is_file():
        raise FigureError(f"no {name} from {bench} at {corner}; run signoff first")
    return path


def finish(figure, axes, out, title, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def detector(out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        offsets, shares = pd_curve.read_characteristic(source("pd_curve", corner,
                                                              pd_curve.CHARACTERISTIC_FILE))
        axes.plot(offsets * 1e12, shares, marker=".", label=corner)
    quarter_ps = pd_curve.QUARTER_S * 1e12
    for sign in (-1, 1):
        axes.axvline(sign * quarter_ps, color="grey", linewidth=0.8, linestyle=":")
    axes.axhline(0, color="grey", linewidth=0.8)
    finish(figure, axes, out, "Detector characteristic, 27 C trim code, extracted core",
           "phase error (ps), clock late positive", "net pump current (% of REF)")


def coarse(out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = np.loadtxt(source("tuning", corner, tuning.COARSE_FILE), delimiter=",",
                          skiprows=1, ndmin=2)
        if data.shape != (16, 2):
            raise FigureError(f"coarse curve at {corner} has shape {data.shape}")
        axes.plot(data[:, 0], data[:, 1], marker="o", markersize=3, label=corner)
    axes.axhline(LO_GHZ, color="grey", linewidth=0.8)
    finish(figure, axes, out, "Coarse bands at 27 C, fine control at VDD/2", "COARSE code",
           "frequency (GHz)")


def main():
    FIGURES.mkdir(parents=True, exist_ok=True)
    detector(FIGURES / "detector_characteristic.png")
    coarse(FIGURES / "coarse_bands.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FigureError, measure.MeasureError, OSError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        sys.exit(1)
