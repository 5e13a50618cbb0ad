# =============================================================================
# tests/test_pd_null.py    core pump-null bench on known answers
# =============================================================================
import re
import tomllib

import numpy as np
import pytest

from daylink import bench, measure, pd_null
from daylink.bench import LO_HZ, LO_PERIOD, ROOT, BenchError


# -----------------------------------------------------------------------------
# Tone amplitude
# -----------------------------------------------------------------------------

def tone(amplitude, offset=0.85, phase=0.7, points=700, span=3 * LO_PERIOD):
    # uneven steps, as a transient run gives
    time = np.sort(np.random.default_rng(5).uniform(0, span, points))
    time = np.concatenate([[0.0], time, [span]])
    value = (offset + amplitude * np.sin(2 * np.pi * LO_HZ * time + phase)
             + 0.1 * amplitude * np.sin(3 * 2 * np.pi * LO_HZ * time))
    return time, value


@pytest.mark.parametrize("amplitude", [0.15, 0.30, 0.075])
def test_tone_amplitude_known_answer(amplitude):
    time, value = tone(amplitude)
    found = pd_null.tone_amplitude(time, value, 0, 3 * LO_PERIOD)
    assert found == pytest.approx(amplitude, rel=0.01)


def test_tone_amplitude_ignores_sign_and_offset():
    time, value = tone(0.2, offset=0.0)
    inverted = pd_null.tone_amplitude(time, 0.5 - value, 0, 3 * LO_PERIOD)
    assert inverted == pytest.approx(0.2, rel=0.01)


def test_tone_amplitude_refuses_bad_windows():
    time, value = tone(0.2)
    with pytest.raises(measure.MeasureError):
        pd_null.tone_amplitude(time, value, 0, 2.5 * LO_PERIOD)
    with pytest.raises(measure.MeasureError):
        pd_null.tone_amplitude(time, value, 0, 4 * LO_PERIOD)
    sparse = np.linspace(0, LO_PERIOD, 6)
    with pytest.raises(measure.MeasureError):
        pd_null.tone_amplitude(sparse, np.sin(2 * np.pi * LO_HZ * sparse), 0, LO_PERIOD)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        pd_null.tone_amplitude(time, value, 0, 3 * LO_PERIOD)


# -----------------------------------------------------------------------------
# Stimulus and pins
# -----------------------------------------------------------------------------

def test_source_levels_are_pin_levels_times_loss():
    d_cm, d_amp, ck_cm, ck_amp = pd_null.stimulus_levels("ss_1v14_m40C")
    pins = pd_null.PIN_LEVELS["ss_1v14_m40C"]
    loss = pd_null.SOURCE_LOSS["ss_1v14_m40C"]
    assert (d_cm, ck_cm) == (pins[0], pins[2])
    assert d_amp == pytest.approx(pins[1] * loss[0])
    assert ck_amp == pytest.approx(pins[3] * loss[1])
    assert all(1.0 < value < 1.3 for row in pd_null.SOURCE_LOSS.values() for value in row)


def test_every_locked_corner_has_levels():
    with open(ROOT / "signoff" / "pd_core.limits.toml", "rb") as handle:
        corners = {entry["name"] for entry in tomllib.load(handle)["corner"]}
    assert corners == set(pd_null.PIN_LEVELS) == set(pd_null.SOURCE_LOSS)


def test_unknown_corner_fails():
    with pytest.raises(BenchError):
        pd_null.stimulus_levels("ss_1v14_105C")


def ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    return match.group(1).replace("\n+", " ").split()


def test_core_pins_in_subcircuit_order():
    subckt = ports((ROOT / "cells" / "pd_core.spice").read_text(), "pd_core")
    body = pd_null.core_body(0.0, 4, "tt_1v20_27C", 3e-9, ["i(vtune)"])
    line = next(line for line in body.splitlines() if line.startswith("Xdut"))
    wired = dict(zip(subckt, line.split()[1:-1]))
    assert line.split()[-1] == "pd_core" and len(wired) == len(subckt)
    assert wired["D_P"] == "d_p" and wired["D_N"] == "d_n"
    assert wired["CK_P"] == "ck_p" and wired["CK_N"] == "ck_n"
    assert [wired[f"TRIM{bit}"] for bit in (2, 1, 0)] == ["trim2", "trim1", "trim0"]
    assert wired["VC"] == "vc" and wired["VDDR"] == "vddr" and wired["VSS"] == "0"
    toml = (ROOT / "signoff" / "pd_core.toml").read_text()
    assert re.search(r'^ports\s*=\s*"(.*)"', toml, re.M).group(1).split() == subckt


def test_stimulus_sides_are_opposite():
    body = pd_null.core_body(0.0, 4, "ff_1v26_105C", 3e-9, ["i(vtune)"])
    d_cm, d_amp, ck_cm, ck_amp = pd_null.stimulus_levels("ff_1v26_105C")
    assert f"Bd_p      dsrc_p 0 v = {d_cm:.4f} + {d_amp:.4f}*sin(" in body
    assert f"Bd_n      dsrc_n 0 v = {d_cm:.4f} - {d_amp:.4f}*sin(" in body
    assert f"Bck_p     cksrc_p 0 v = {ck_cm:.4f} + {ck_amp:.4f}*sin(" in body
    assert f"Bck_n     cksrc_n 0 v = {ck_cm:.4f} - {ck_amp:.4f}*sin(" in body
    assert "Vrefsense vdd vddr 0" in body and "Vtune     vc 0 dc {vdd/2}" in body


# -----------------------------------------------------------------------------
# Current readings from a run
# -----------------------------------------------------------------------------

class FileContext:
    """Stands for a run context: writes a fixed data file in place of ngspice."""

    corner = "tt_1v20_27C"

    def __init__(self, folder, columns):
        self.folder = folder
        self.columns = columns

    def run(self, name, body, temp=None):
        folder = self.folder / name
        folder.mkdir(parents=True)
        names = [name for name in self.columns if name != "time"]
        stop = float(re.search(r"tran 1p ([0-9.]+)n", body).group(1)) * 1e-9
        time = np.linspace(0, stop, 400)
        rows = [time] + [np.full_like(time, self.columns[name]) for name in names]
        header = " ".join(["time"] + names)
        np.savetxt(folder / "tester.dat", np.column_stack(rows), header=header, comments="")
        return "", folder


def core_columns(net, reference):
    columns = {"i(vtune)": net, "i(vrefsense)": reference}
    for name in pd_null.ERR_NETS + pd_null.D_NETS + pd_null.CK_NETS:
        columns[f"v({name})"] = 0.8
    return columns


@pytest.mark.parametrize("net,reference,expected", [(-12e-6, 600e-6, -0.02),
                                                    (30e-6, 300e-6, 0.10)])
def test_currents_give_net_over_ref(tmp_path, net, reference, expected):
    tester = pd_null.Tester(FileContext(tmp_path, core_columns(net, reference)))
    found_net, found_reference, *_ = tester.currents(100e-12, 4)
    assert found_net / found_reference == pytest.approx(expected)


def test_currents_refuse_a_missing_or_reversed_ref(tmp_path):
    columns = core_columns(-12e-6, 600e-6)
    del columns["i(vrefsense)"]
    with pytest.raises(measure.MeasureError):
        pd_null.Tester(FileContext(tmp_path / "missing", columns)).currents(0.0, 4)
    with pytest.raises(BenchError):
        pd_null.Tester(FileContext(tmp_path / "reversed", core_columns(-12e-6, -600e-6))
                       ).currents(0.0, 4)


# -----------------------------------------------------------------------------
# Production steps
# -----------------------------------------------------------------------------

def window_state(start, end):
    """Steady high, then the flip window, then steady low, over each half period."""
    def state(delay):
        phase = (delay - start) % (LO_PERIOD / 2)
        if phase < end - start:
            return "T"
        low = (delay - start) % LO_PERIOD < LO_PERIOD / 2
        return "L" if low else "H"
    return state


class FakeTester:
    """A core whose net current rises with code and with the clock's lateness."""

    def __init__(self, start, end, zero_code, step=0.04, slope=0.013e12):
        self.state = window_state(start, end)
        self.zero = 0.5 * (start + end) + LO_PERIOD / 4
        self.zero_code = zero_code
        self.step = step
        self.slope = slope
        self.runs = 0
        self.codes = []

    def states(self, delays, trim_code=4):
        self.runs += 1
        return [self.state(delay) for delay in delays]

    def currents(self, delay, trim_code):
        self.runs += 1
        self.codes.append(trim_code)
        share = self.step * (trim_code - self.zero_code) + self.slope * (delay - self.zero)
        reference = 500e-6
        return share * reference, reference, {"time": None}, 0.0, 1.0


@pytest.mark.parametrize("zero_code,code,trimmed", [(4.3, 4, -1.2), (1.6, 2, 1.6),
                                                     (5.55, 6, 1.8)])
def test_production_trim_known_answer(zero_code, code, trimmed):
    tester = FakeTester(100e-12, 110e-12, zero_code)
    outcome, _ = bench.production_trim(tester)
    assert outcome["code"] == code
    assert outcome["trimmed_pct"] == pytest.approx(trimmed, abs=0.1)
    assert outcome["untrimmed_pct"] == pytest.approx(4 * (4 - zero_code), abs=0.1)
    assert outcome["flip_window_ps"] == pytest.approx(10, abs=0.5)
    assert outcome["runs"] == tester.runs and 4 in tester.codes


def test_production_trim_fails_without_a_flip():
    tester = FakeTester(100e-12, 110e-12, 4.0)
    tester.state = lambda delay: "H"
    with pytest.raises(BenchError):
        bench.production_trim(tester)


# -----------------------------------------------------------------------------
# Pin crossings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [20e-12, -20e-12])
@pytest.mark.parametrize("eighths", range(8))
def test_pin_offset_sign(lag, eighths):
    # every placement of the window against the crossings, so that a clock
    # crossing beyond the outer data crossings is met at either end
    time = np.linspace(0, 6 * LO_PERIOD, 3000)
    data = {"time": time,
            "v(d_p)": np.sin(2 * np.pi * LO_HZ * time), "v(d_n)": 0 * time,
            # the clock crosses a quarter period after the data, at the midpoints
            "v(ck_p)": np.sin(2 * np.pi * LO_HZ * (time - LO_PERIOD / 4 - lag)),
            "v(ck_n)": 0 * time}
    start = LO_PERIOD * (1 + eighths / 8)
    offset = bench.pin_crossing_offset(data, start, start + 3 * LO_PERIOD,
                                       pd_null.D_NETS, pd_null.CK_NETS)
    assert offset == pytest.approx(lag, abs=0.5e-12)


def test_pin_offset_needs_crossings():
    time = np.linspace(0, 6 * LO_PERIOD, 3000)
    flat = {"time": time, "v(d_p)": 0.1 + 0 * time, "v(d_n)": 0 * time,
            "v(ck_p)": np.sin(2 * np.pi * LO_HZ * time), "v(ck_n)": 0 * time}
    with pytest.raises(BenchError):
        bench.pin_crossing_offset(flat, LO_PERIOD, 4 * LO_PERIOD, pd_null.D_NETS, pd_null.CK_NETS)
