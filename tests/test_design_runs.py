# =============================================================================
# tests/test_design_runs.py    null drift, acquisition and corner known answers
# =============================================================================
import math

import pytest

from daylink import acquisition, null_drift, record, spice
from daylink.bench import LO_PERIOD, BenchError

PS_PER_RAD = LO_PERIOD / (2 * math.pi) * 1e12


@pytest.mark.parametrize("null,expected_ps", [(0.02, -0.02 / 1.0 * PS_PER_RAD),
                                              (-0.05, 0.05 * PS_PER_RAD)])
def test_static_error_is_null_over_slope(null, expected_ps):
    # a slope of 1 per rad, measured over plus and minus 0.1 rad
    error, slope = null_drift.static_error(null, null + 0.1, null - 0.1)
    assert slope == pytest.approx(1.0)
    assert error * 1e12 == pytest.approx(expected_ps)


def test_static_error_needs_a_rising_slope():
    with pytest.raises(BenchError):
        null_drift.static_error(0.01, -0.05, 0.05)
    with pytest.raises(BenchError):
        null_drift.static_error(0.01, 0.02, 0.02)


def test_worst_keeps_sign_in_both_orders():
    assert null_drift.worst([3.0, -9.0, 5.0]) == -9.0
    assert null_drift.worst([5.0, -9.0, 3.0][::-1]) == -9.0
    assert null_drift.worst([-2.0, 7.5]) == 7.5
    assert null_drift.worst([7.5, -2.0]) == 7.5
    with pytest.raises(BenchError):
        null_drift.worst([])


def test_preset_interpolates_the_tuning_curve():
    volts = [0.3, 0.6, 0.9]
    hertz = [3.10e9, 3.30e9, 3.40e9]
    assert acquisition.preset(volts, hertz, 3.20e9) == pytest.approx(0.45)
    assert acquisition.preset(volts, hertz, 3.37e9) == pytest.approx(0.81)


def test_preset_refuses_a_bad_curve():
    with pytest.raises(BenchError):
        acquisition.preset([0.3, 0.9], [3.1e9, 3.3e9], 3.4e9)
    with pytest.raises(BenchError):
        acquisition.preset([0.3, 0.6, 0.9], [3.3e9, 3.2e9, 3.4e9], 3.25e9)
    with pytest.raises(BenchError):
        acquisition.preset([0.3], [3.3e9], 3.3e9)


def test_acquired_counts_from_release():
    assert acquisition.acquired_ns({"error_free_bits": 70, "lock_ns": 15.5}) == pytest.approx(12.5)
    assert acquisition.acquired_ns({"error_free_bits": 63, "lock_ns": 5.0}) is None


def test_extra_corners_leave_the_locked_ones():
    assert list(spice.corners()) == ["tt_1v20_27C", "ss_1v14_m40C", "ff_1v26_105C"]
    hot = spice.corner("ss_1v14_105C")
    assert (hot["process"], hot["vdd"], hot["temp"], hot["res"]) == ("ss", 1.14, 105, "wcs")
    assert hot["params"]["iref"] == pytest.approx(100e-6)
    assert spice.corner("ss_1v14_m40C")["params"]["iref"] == pytest.approx(90e-6)
    assert "bcs" in record.describe(spice.corner("tt_1v20_27C_rc_bcs"))
    with pytest.raises(spice.SimulationError):
        spice.corner("ss_1v20_200C")


def test_extracted_deck_takes_the_drawn_core(tmp_path, monkeypatch):
    reduced = tmp_path / "pd_core.reduced.spice"
    reduced.write_text(".subckt pd_core\n.ends pd_core\n")
    monkeypatch.setattr(spice, "EXTRACTED_CORE", reduced)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(spice, "header", lambda *args, **kwargs: "* corner\n")
    body = "XCORE a b pd_core\n.include design/core_wires.sp\n"

    drawn = spice.design_deck(body, "tt_1v20_27C", extracted=True)
    assert f".include {reduced}" in drawn
    assert "cml_latch.spice" not in drawn and "pd_core.spice\n" not in drawn
    assert "core_wires" not in drawn
    assert "outbuf.spice" in drawn

    schematic = spice.design_deck(body, "tt_1v20_27C")
    assert "core_wires.sp" in schematic and "cml_latch.spice" in schematic
    assert str(reduced) not in schematic


def test_extracted_deck_needs_the_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED_CORE", tmp_path / "missing.spice")
    with pytest.raises(spice.SimulationError):
        spice.cell_includes(extracted=True)


def test_temperature_tags_name_runs_apart():
    from daylink.bench import temp_tag
    assert [temp_tag(t) for t in (-40.0, 27.0, 105.0)] == ["m40c", "27c", "105c"]
