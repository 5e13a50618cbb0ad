# =============================================================================
# tests/test_loop_margin.py    loop margin bench known answers
# =============================================================================
import math

import numpy as np
import pytest

from daylink import loop_margin, measure
from daylink.bench import LO_HZ, BenchError

# C1/C2 = 8 puts the filter's pole at nine times its zero, and this gain puts
# the crossover at their geometric mean, where the margin is 53.13 degrees.
R_OHM     = 1e3
C1_F      = 8e-12
C2_F      = 1e-12
KVCO      = 1e9
CROSSOVER = 3.75e8
K_PD      = CROSSOVER ** 2 / 3 * (C1_F + C2_F) / (2 * math.pi * KVCO)
PEAK      = math.degrees(math.atan(3) - math.atan(1 / 3))


# -----------------------------------------------------------------------------
# Loop model
# -----------------------------------------------------------------------------

def test_margin_by_hand():
    pm, crossover = loop_margin.margin(K_PD, KVCO, R_OHM, C1_F, C2_F, 0.0)
    assert pm == pytest.approx(PEAK, abs=0.01)
    assert crossover == pytest.approx(CROSSOVER / (2 * math.pi), rel=1e-4)


def test_latency_and_double_gain():
    pm, _ = loop_margin.margin(K_PD, KVCO, R_OHM, C1_F, C2_F, 130e-12)
    assert pm == pytest.approx(PEAK - math.degrees(CROSSOVER * 130e-12), abs=0.01)
    doubled, crossover = loop_margin.margin(2 * K_PD, KVCO, R_OHM, C1_F, C2_F, 0.0)
    assert doubled < PEAK - 3
    assert crossover > 1.3 * CROSSOVER / (2 * math.pi)


# -----------------------------------------------------------------------------
# Loop with the measured net
# -----------------------------------------------------------------------------

BAND = np.logspace(6, 10, 161)


def lumped_net(frequency, conductance=0.0, r=R_OHM, c1=C1_F, c2=C2_F):
    s = 2j * math.pi * np.asarray(frequency)
    return 1 / (s * c2 + conductance + 1 / (r + 1 / (s * c1)))


def test_net_margin_matches_the_lumped_model():
    for latency in (0.0, 130e-12):
        expected, crossover = loop_margin.margin(K_PD, KVCO, R_OHM, C1_F, C2_F, latency)
        pm, found = loop_margin.net_margin(K_PD, KVCO, BAND, lumped_net(BAND), latency)
        assert pm == pytest.approx(expected, abs=0.02)
        assert found == pytest.approx(crossover, rel=1e-3)


def test_negative_conductance_costs_margin():
    # -0.5 mS beside 1 kohm and 1 pF lifts the net's impedance at the crossover
    pm, crossover = loop_margin.net_margin(K_PD, KVCO, BAND, lumped_net(BAND, -0.5e-3), 0.0)
    assert pm < PEAK - 8
    assert crossover > CROSSOVER / (2 * math.pi)
    lossy, _ = loop_margin.net_margin(K_PD, KVCO, BAND, lumped_net(BAND, 0.5e-3), 0.0)
    assert lossy > pm


def test_net_margin_takes_the_worst_crossover():
    # a notch of the net's impedance near the crossover adds two more crossings
    z = lumped_net(BAND) * (1 - 0.8 * np.exp(-np.log(BAND / 4e7) ** 2 / 0.02))
    pm, _ = loop_margin.net_margin(K_PD, KVCO, BAND, z, 0.0)
    gain = np.abs(K_PD * z * KVCO / (1j * BAND))
    assert np.sum(np.diff(np.sign(gain - 1)) != 0) == 3
    assert pm < PEAK


@pytest.mark.parametrize("k_pd,kvco", [(-K_PD, KVCO), (K_PD, -KVCO), (0.0, KVCO)])
def test_net_margin_refuses_the_wrong_sign(k_pd, kvco):
    with pytest.raises(loop_margin.LoopError):
        loop_margin.net_margin(k_pd, kvco, BAND, lumped_net(BAND), 0.0)


def test_net_margin_refuses_garbage():
    z = lumped_net(BAND)
    z[40] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_margin.net_margin(K_PD, KVCO, BAND, z, 0.0)
    with pytest.raises(measure.MeasureError):
        loop_margin.net_margin(K_PD, KVCO, BAND[::-1], lumped_net(BAND[::-1]), 0.0)
    with pytest.raises(measure.MeasureError):
        loop_margin.net_margin(K_PD, KVCO, BAND[:5], lumped_net(BAND[:5]), 0.0)
    # a band that ends below the crossover
    low = BAND[BAND < 3e7]
    with pytest.raises(loop_margin.LoopError):
        loop_margin.net_margin(K_PD, KVCO, low, lumped_net(low), 0.0)


def test_net_impedance_takes_off_the_resting_tank():
    frequency = np.logspace(6, 9, 121)
    at_rest = lumped_net(frequency, c2=C2_F + 0.67e-12)
    z, excess = loop_margin.net_impedance(frequency, at_rest, R_OHM, C1_F, C2_F)
    assert excess == pytest.approx(0.67e-12, rel=1e-6)
    assert np.allclose(z, lumped_net(frequency), rtol=1e-9)
    # a tank that adds capacitance in operation comes out as a negative excess
    z, excess = loop_margin.net_impedance(frequency, lumped_net(frequency), R_OHM, C1_F,
                                          C2_F + 0.2e-12)
    assert excess == pytest.approx(-0.2e-12, rel=1e-6)


def test_net_impedance_refuses_garbage():
    frequency = np.logspace(6, 9, 121)
    at_rest = lumped_net(frequency)
    with pytest.raises(BenchError):
        loop_margin.net_impedance(frequency[:80], at_rest[:80], R_OHM, C1_F, C2_F)
    # a net that reads as no capacitance at all above the band's start
    with pytest.raises(BenchError):
        loop_margin.net_impedance(frequency, lumped_net(frequency, c2=-0.5e-12), R_OHM, C1_F,
                                  C2_F)
    at_rest[3] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_margin.net_impedance(frequency, at_rest, R_OHM, C1_F, C2_F)


@pytest.mark.parametrize("k_pd,kvco", [(-K_PD, KVCO), (K_PD, -KVCO), (0.0, KVCO)])
def test_wrong_sign_is_refused(k_pd, kvco):
    with pytest.raises(loop_margin.LoopError):
        loop_margin.margin(k_pd, kvco, R_OHM, C1_F, C2_F, 0.0)


def test_garbled_loop_values_are_refused():
    with pytest.raises(loop_margin.LoopError):
        loop_margin.margin(float("nan"), KVCO, R_OHM, C1_F, C2_F, 0.0)
    with pytest.raises(loop_margin.LoopError):
        loop_margin.margin(K_PD, KVCO, R_OHM, 0.0, C2_F, 0.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_takes_the_smallest_margin(order):
    cases = [{"pm_deg": 61.0, "temp": 27.0}, {"pm_deg": 48.5, "temp": -40.0},
             {"pm_deg": 55.0, "temp": 105.0}]
    assert loop_margin.worst([cases[index] for index in order])["temp"] == -40.0


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        loop_margin.worst([])


# -----------------------------------------------------------------------------
# Detector and oscillator gains
# -----------------------------------------------------------------------------

def test_detector_gain_from_currents():
    # 0.88 * (100 uA - -60 uA) / 0.2 rad
    assert loop_margin.detector_gain(100e-6, -60e-6) == pytest.approx(704e-6, rel=1e-9)
    assert loop_margin.detector_gain(-60e-6, 100e-6) == pytest.approx(-704e-6, rel=1e-9)


def test_detector_gain_refuses_garbage():
    with pytest.raises(measure.MeasureError):
        loop_margin.detector_gain(float("nan"), 0.0)
    with pytest.raises(BenchError):
        loop_margin.detector_gain(1e-4, 0.0, density=1.5)


def test_lock_point_in_both_orders():
    low, high = (0.55, LO_HZ - 40e6), (0.65, LO_HZ + 40e6)
    for first, second in ((low, high), (high, low)):
        voltage, kvco = loop_margin.lock_point(*first, *second)
        assert voltage == pytest.approx(0.60, abs=1e-9)
        assert kvco == pytest.approx(800e6, rel=1e-9)


def test_falling_tuning_curve_gives_negative_kvco():
    _, kvco = loop_margin.lock_point(0.55, LO_HZ + 40e6, 0.65, LO_HZ - 40e6)
    assert kvco == pytest.approx(-800e6, rel=1e-9)


def test_lock_point_refuses_garbage():
    with pytest.raises(BenchError):
        loop_margin.lock_point(0.6, LO_HZ, 0.6, LO_HZ + 1e6)
    with pytest.raises(measure.MeasureError):
        loop_margin.lock_point(0.6, float("nan"), 0.7, LO_HZ)


def test_start_voltage_straddles_the_prediction():
    assert loop_margin.start_voltage(0.60, 1.2) == pytest.approx(0.565)
    # held inside the fine range
    assert loop_margin.start_voltage(0.20, 1.2) == pytest.approx(0.30)
    assert loop_margin.start_voltage(1.00, 1.2) == pytest.approx(0.83)


@pytest.mark.parametrize("low,high", [(0.56, 0.64), (0.64, 0.56)])
def test_covers_in_both_orders(low, high):
    assert loop_margin.covers(0.60, low, high)
    assert loop_margin.covers(0.645, low, high)
    assert not loop_margin.covers(0.66, low, high)
    assert not loop_margin.covers(0.54, low, high)


# -----------------------------------------------------------------------------
# Filter and net capacitance
# -----------------------------------------------------------------------------

def filter_point(frequency, r, c1, c2):
    omega = 2j * math.pi * frequency
    v_mid = 1 / (1 + omega * r * c1)
    return v_mid, omega * c2 + omega * c1 * v_mid


def test_filter_values_known_answer():
    v_mid, i_in = filter_point(30e6, 200.0, 56e-12, 0.17e-12)
    r, c1, c2 = loop_margin.filter_values(30e6, v_mid, i_in)
    assert r == pytest.approx(200.0, rel=1e-6)
    assert c1 == pytest.approx(56e-12, rel=1e-6)
    assert c2 == pytest.approx(0.17e-12, rel=1e-6)


def test_filter_values_refuse_garbage():
    v_mid, i_in = filter_point(30e6, 200.0, 56e-12, 0.17e-12)
    with pytest.raises(BenchError):
        loop_margin.filter_values(30e6, v_mid.conjugate(), i_in)
    with pytest.raises(measure.MeasureError):
        loop_margin.filter_values(30e6, complex(float("nan"), 0), i_in)


def net_record(c_net, step_a=200e-6, ripple=20e-3, offset_a=20e-6):
    """The net's voltage under a step at 4 ns, with a tank ripple at twice 3.3 GHz."""
    time = np.arange(0, 5.5e-9, 1e-12)
    period = 1 / 3.3e9
    voltage = (0.6 + step_a * loop_margin.step_response(time - 4e-9, c_net, 200.0, 56e-12)
               + offset_a * loop_margin.step_response(time - 1e-9, c_net, 200.0, 56e-12)
               + ripple * np.sin(4 * math.pi * time / period + 0.3))
    edges = np.arange(0.25, 36) * period / 2
    return time, voltage, edges


@pytest.mark.parametrize("c_net", [1.7e-12, 3.3e-12, 6.6e-12])
def test_net_capacitance_known_answer(c_net):
    time, voltage, edges = net_record(c_net)
    found, offset, _ = loop_margin.net_capacitance(time, voltage, edges, 3e-9, 4e-9, 200e-6,
                                                   200.0, 56e-12)
    assert found == pytest.approx(c_net, rel=0.02)
    assert offset == pytest.approx(20e-6, rel=0.05)


def test_net_capacitance_sees_the_step_sign():
    time, voltage, edges = net_record(3.3e-12, step_a=-200e-6)
    with pytest.raises(BenchError):
        loop_margin.net_capacitance(time, voltage, edges, 3e-9, 4e-9, 200e-6, 200.0, 56e-12)


def test_net_capacitance_refuses_garbage():
    time, voltage, edges = net_record(3.3e-12)
    with pytest.raises(measure.MeasureError):
        loop_margin.net_capacitance(time, voltage, edges[:4], 3e-9, 4e-9, 200e-6, 200.0, 56e-12)
    voltage[100] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_margin.net_capacitance(time, voltage, edges, 3e-9, 4e-9, 200e-6, 200.0, 56e-12)
