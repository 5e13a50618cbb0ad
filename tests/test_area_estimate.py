# =============================================================================
# tests/test_area_estimate.py    area estimate known answers
# =============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("area_estimate", ROOT / "design" / "area_estimate.py")
area_estimate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area_estimate)

CELLS = """
.subckt core A B VSS n=2
XC1 A B cap_cmim w=10u l=10u
XM1 A B VSS VSS sg13_lv_nmos w={n*2u} l=0.5u ng=2
.ends core
.subckt other A VSS
XR1 A VSS VSS rsil w=1u l=8u b=0
.ends other
.subckt top A B VSS
Xcore A B VSS core
Xother A VSS other
.ends top
"""


def write(tmp_path, text=CELLS):
    (tmp_path / "cells.spice").write_text(text)
    return area_estimate.read_cells(tmp_path)


def test_device_areas_add_up(tmp_path):
    cells = write(tmp_path)
    capacitors, others = area_estimate.cell_area_um2(cells, "core")
    assert capacitors == pytest.approx(11.2 * 11.2)
    # 4 um wide, two fingers: three diffusions of 0.5 um around 0.5 um gates
    assert others == pytest.approx(4 * 1.5 * 3 / 2)


def test_parameters_reach_the_instance(tmp_path):
    cells = write(tmp_path)
    _, others = area_estimate.cell_area_um2(cells, "core", {"n": 4})
    assert others == pytest.approx(8 * 1.5 * 3 / 2)


def test_blocks_take_the_core_density(tmp_path):
    cells = write(tmp_path)
    drawn = 11.2 * 11.2 / area_estimate.CMIM_FILL + 90.0
    density, rows = area_estimate.estimate(cells, drawn, top="top", drawn="core")
    assert density == pytest.approx(9.0 / 90.0)
    areas = {block: area for block, _, area in rows}
    assert areas["core"] == pytest.approx(drawn)
    assert areas["other"] == pytest.approx(1.8 * 10.0 / density)


def test_unknown_device_and_garbled_value_fail(tmp_path):
    cells = write(tmp_path, CELLS.replace("rsil", "rppd"))
    with pytest.raises(area_estimate.AreaError):
        area_estimate.cell_area_um2(cells, "other")
    cells = write(tmp_path, CELLS.replace("w={n*2u}", "w={n*two}"))
    with pytest.raises(area_estimate.AreaError):
        area_estimate.cell_area_um2(cells, "core")
    with pytest.raises(area_estimate.AreaError):
        area_estimate.estimate(write(tmp_path), 50.0, top="top", drawn="core")
