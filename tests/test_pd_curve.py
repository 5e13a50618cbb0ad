# =============================================================================
# tests/test_pd_curve.py    detector characteristic known answers
# =============================================================================
import numpy as np
import pytest

from daylink import measure, pd_curve
from daylink.bench import LO_HZ, LO_PERIOD

QUARTER = pd_curve.QUARTER_S


def sawtooth(offset, slope=1.3, mean=0.0):
    """A linear detector of slope %/ps, repeating every half LO period."""
    half = LO_PERIOD / 2
    folded = (np.asarray(offset) + half / 2) % half - half / 2
    return slope * folded * 1e12 + mean


# -----------------------------------------------------------------------------
# Fixed-phase points
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [1.3, 0.66, -1.3])
def test_slope_of_a_known_line(slope):
    offsets = [-5e-12, 5e-12]
    shares = [slope * -5 + 0.7, slope * 5 + 0.7]
    assert pd_curve.slope_pct_ps(offsets, shares) == pytest.approx(slope, rel=1e-9)


def test_slope_needs_two_separate_points():
    with pytest.raises(measure.MeasureError):
        pd_curve.slope_pct_ps([5e-12], [6.5])
    with pytest.raises(measure.MeasureError):
        pd_curve.slope_pct_ps([5e-12, 5e-12], [6.5, 6.5])
    with pytest.raises(measure.MeasureError):
        pd_curve.slope_pct_ps([-5e-12, 5e-12], [np.nan, 6.5])


def test_quarters_in_either_order():
    forward = pd_curve.quarter_shares([-QUARTER, -5e-12, 5e-12, QUARTER], [-35, -3, 4, 15])
    backward = pd_curve.quarter_shares([QUARTER, 5e-12, -5e-12, -QUARTER], [15, 4, -3, -35])
    assert forward == (15, -35)
    assert backward == (15, -35)


def test_quarters_must_be_present_once():
    with pytest.raises(measure.MeasureError):
        pd_curve.quarter_shares([-QUARTER, 5e-12], [-35, 4])
    with pytest.raises(measure.MeasureError):
        pd_curve.quarter_shares([QUARTER, QUARTER, -QUARTER], [15, 16, -35])


# -----------------------------------------------------------------------------
# Slide
# -----------------------------------------------------------------------------

def slide_record(characteristic, periods=64, zero=200e-12, step=0.5e-12):
    """Net and REF current of an ideal pump as a slow test clock slides."""
    clock_hz = LO_HZ * (1 - 1 / periods)
    start_delay = (zero - LO_PERIOD / 2) % LO_PERIOD
    stop = pd_curve.SLIDE_SETTLE_S + periods * LO_PERIOD
    time = np.arange(0, stop + step / 2, step)
    offset = pd_curve.slide_delay(time, clock_hz, start_delay) - zero
    reference = np.full_like(time, 600e-6)
    return time, characteristic(offset) / 100 * reference, reference, clock_hz, start_delay


def test_slide_delay_grows_one_period_over_the_slide():
    clock_hz = LO_HZ * (1 - 1 / 64)
    begin = pd_curve.slide_delay(0.0, clock_hz, 0.0)
    end = pd_curve.slide_delay(64 * LO_PERIOD, clock_hz, 0.0)
    assert end - begin == pytest.approx(LO_PERIOD, rel=1e-9)


@pytest.mark.parametrize("mean", [0.0, -6.0, 15.0])
def test_slide_gives_slope_quarters_and_mean(mean):
    time, net, reference, clock_hz, start_delay = slide_record(
        lambda offset: sawtooth(offset, 1.3, mean))
    centres, shares, mean_share = pd_curve.slide_characteristic(
        time, net, reference, pd_curve.SLIDE_SETTLE_S, 64)
    offsets = pd_curve.wrap(pd_curve.slide_delay(centres, clock_hz, start_delay) - 200e-12)
    slope, plus, minus = pd_curve.slide_figures(offsets, shares)
    assert mean_share == pytest.approx(mean, abs=0.3)
    assert slope == pytest.approx(1.3, rel=0.02)
    assert plus == pytest.approx(1.3 * QUARTER * 1e12 + mean, abs=1.0)
    assert minus == pytest.approx(-1.3 * QUARTER * 1e12 + mean, abs=1.0)


def test_slide_rejects_a_flat_record():
    time, net, reference, *_ = slide_record(lambda offset: np.full_like(offset, 2.0))
    with pytest.raises(measure.MeasureError):
        pd_curve.slide_characteristic(time, net, reference, pd_curve.SLIDE_SETTLE_S, 64)


def test_slide_rejects_a_record_that_never_crosses_zero():
    time, net, reference, *_ = slide_record(lambda offset: sawtooth(offset, 0.5, 60.0))
    with pytest.raises(measure.MeasureError):
        pd_curve.slide_characteristic(time, net, reference, pd_curve.SLIDE_SETTLE_S, 64)


def test_slide_rejects_garbled_records():
    time, net, reference, *_ = slide_record(sawtooth)
    broken = net.copy()
    broken[500] = np.nan
    with pytest.raises(measure.MeasureError):
        pd_curve.slide_characteristic(time, broken, reference, pd_curve.SLIDE_SETTLE_S, 64)
    with pytest.raises(measure.MeasureError):
        pd_curve.slide_characteristic(time[:2000], net[:2000], reference[:2000],
                                      pd_curve.SLIDE_SETTLE_S, 64)
    with pytest.raises(measure.MeasureError):
        pd_curve.slide_characteristic(time, net, -reference, pd_curve.SLIDE_SETTLE_S, 64)


def test_slide_figures_need_the_quarters():
    offsets = np.linspace(-20e-12, 20e-12, 9)
    with pytest.raises(measure.MeasureError):
        pd_curve.slide_figures(offsets, 1.3 * offsets * 1e12)


def test_written_characteristic_reads_back_sorted(tmp_path):
    path = tmp_path / "characteristic.csv"
    pd_curve.write_characteristic(path, [20e-12, -40e-12, 0.0], [15.0, -30.0, 1.5])
    offsets, shares = pd_curve.read_characteristic(path)
    assert offsets * 1e12 == pytest.approx([-40.0, 0.0, 20.0])
    assert shares == pytest.approx([-30.0, 1.5, 15.0])


def test_garbled_characteristic_fails(tmp_path):
    path = tmp_path / "characteristic.csv"
    path.write_text("offset_ps,share_pct\n1.0,abc\n2.0,3.0\n")
    with pytest.raises(measure.MeasureError):
        pd_curve.read_characteristic(path)
    path.write_text("time,value\n1.0,2.0\n2.0,3.0\n")
    with pytest.raises(measure.MeasureError):
        pd_curve.read_characteristic(path)
    path.write_text("offset_ps,share_pct\n")
    with pytest.raises(measure.MeasureError):
        pd_curve.read_characteristic(path)
