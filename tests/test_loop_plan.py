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

# The loop model itself is the loop_margin bench's and is tested with it.

def test_ideal_gain_from_the_slope():
    # 1.31 %/ps is the ideal 2 I_R / pi of a steady carrier
    k_pd = loop_plan.detector_gain(1.31, 1e-3)
    assert k_pd == pytest.approx(2e-3 / math.pi, rel=0.01)


def test_wrong_sign_is_refused():
    assert loop_plan.main(["--slope", "-1.0"]) != 0
    assert loop_plan.main(["--kvco-mhz", "-800"]) != 0
