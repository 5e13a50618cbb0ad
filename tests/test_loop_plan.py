# =============================================================================
# tests/test_loop_plan.py    loop margin known answers
# =============================================================================
import importlib.util
import math
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "design" / "loop_plan.py"
SPEC = importlib.util.spec_from_file_location("loop_plan", PATH)
loop_plan = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_plan)

# C1/C2 = 8 puts the filter's pole at nine times its zero. With the gain
# chosen so that the crossover falls at their geometric mean (3.75e8 rad/s),
# the margin is atan(3) - atan(1/3) = 53.13 degrees.
R_OHM = 1e3
C1_F  = 8e-12
C2_F  = 1e-12
KVCO  = 1e9
CROSSOVER = 3.75e8
K_PD  = CROSSOVER ** 2 / 3 * (C1_F + C2_F) / (2 * math.pi * KVCO)
PEAK  = math.degrees(math.atan(3) - math.atan(1 / 3))


def test_margin_by_hand():
    pm, crossover = loop_plan.margin(K_PD, KVCO, R_OHM, C1_F, C2_F, 0.0)
    assert pm == pytest.approx(PEAK, abs=0.01)
    assert crossover == pytest.approx(CROSSOVER / (2 * math.pi), rel=1e-4)


def test_latency_takes_its_phase_at_crossover():
    pm, _ = loop_plan.margin(K_PD, KVCO, R_OHM, C1_F, C2_F, 130e-12)
    assert pm == pytest.approx(PEAK - math.degrees(CROSSOVER * 130e-12), abs=0.01)


def test_ideal_gain_from_the_slope():
    # 1.31 %/ps is the ideal 2 I_R / pi of a steady carrier
    k_pd = loop_plan.detector_gain(1.31, 1e-3)
    assert k_pd == pytest.approx(2e-3 / math.pi, rel=0.01)


def test_wrong_sign_is_refused():
    with pytest.raises(loop_plan.LoopError):
        loop_plan.margin(-K_PD, KVCO, R_OHM, C1_F, C2_F, 0.0)
    assert loop_plan.main(["--slope", "-1.0"]) != 0
    assert loop_plan.main(["--kvco-mhz", "-800"]) != 0
