# =============================================================================
# test_reduce.py    Reduction of the extracted core
# =============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

HEADER = ".subckt core A B G VSS\n"
FINGER = "X{n} {d} G {s} VSS sg13_lv_nmos ad={ad}p pd=5u as={as_}p ps=3u w=2u l=0.13u pre_layout=0\n"


def device_lines(lines):
    return [line for line in lines if line.startswith("X")]


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_in_either_orientation_merge():
    lines = [HEADER,
             FINGER.format(n=0, d="A", s="B", ad=1, as_=2),
             FINGER.format(n=1, d="B", s="A", ad=4, as_=8),
             ".ends\n"]
    merged, fingers, devices = reduce.merge(lines)
    (line,) = device_lines(merged)
    found = params(line)
    assert (fingers, devices) == (2, 1)
    assert line.split()[1:4] == ["A", "G", "B"]
    assert found["w"] == "4u" and found["ng"] == "2"
    # the second finger's source is the first one's drain
    assert found["ad"] == "9p" and found["as"] == "6p"
    assert found["pd"] == "8u" and found["ps"] == "8u"


def test_other_gate_or_length_stays_apart():
    other_length = FINGER.format(n=1, d="A", s="B", ad=1, as_=1).replace("l=0.13u", "l=0.5u")
    lines = [HEADER, FINGER.format(n=0, d="A", s="B", ad=1, as_=1), other_length,
             FINGER.format(n=2, d="A", s="B", ad=1, as_=1).replace(" G ", " VSS "), ".ends\n"]
    merged, _, devices = reduce.merge(lines)
    assert devices == 3
    assert len(device_lines(merged)) == 3


def test_shorted_dummy_is_dropped():
    dummy = "X5 VSS VSS VSS VSS sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u\n"
    merged, fingers, devices = reduce.merge([HEADER, dummy, ".ends\n"])
    assert (fingers, devices) == (1, 0)
    assert device_lines(merged) == []


def test_small_capacitors_are_dropped_and_others_kept():
    lines = [HEADER, "Cw0 A B 9.9e-17\n", "Cw1 A VSS 1.01e-16\n", "Cw2 B VSS 2f\n",
             "X3 A B VSS rsil l=10u w=1u\n", ".ends\n"]
    merged, _, _ = reduce.merge(lines)
    assert "Cw0 A B 9.9e-17\n" not in merged
    assert "Cw1 A VSS 1.01e-16\n" in merged
    assert "Cw2 B VSS 2f\n" in merged
    assert "X3 A B VSS rsil l=10u w=1u\n" in merged


def test_garbled_numbers_fail():
    bad = FINGER.format(n=0, d="A", s="B", ad="x", as_=1)
    with pytest.raises(reduce.MergeError):
        reduce.merge([HEADER, bad, bad, ".ends\n"])
    with pytest.raises(reduce.MergeError):
        reduce.merge([HEADER, "Cw0 A B lots\n"])
    with pytest.raises(reduce.MergeError):
        reduce.merge([HEADER, "X0 A G B VSS sg13_lv_nmos l=0.13u\n"])


def test_a_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("* nothing\n")
    assert reduce.main(["reduce.py", str(source), str(tmp_path / "out.spice")]) == 1
    assert reduce.main(["reduce.py", str(tmp_path / "missing.spice"), str(tmp_path / "o")]) == 1
