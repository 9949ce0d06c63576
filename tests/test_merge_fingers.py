"""Finger merge tests"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "tools", "merge_fingers.py")


def devices(text):
    found = {}
    for line in text.splitlines():
        device = merge_fingers.parse_device(line)
        if device:
            found[device[0]] = device
    return found


def test_parallel_fingers_become_one_device():
    print("merge two fingers drawn the same way, and keep the one drawn the other way apart")
    text, fingers, count = merge_fingers.merge(open(os.path.join(CASES, "merge_fingers.spice")).read())
    merged = devices(text)
    assert (fingers, count) == (6, 5)
    name, drain, gate, source, body, model, parameters = merged["X0"]
    assert (drain, gate, source, body) == ("A", "G", "B", "W")
    assert parameters["m"] == 2 and parameters["mult"] == 2
    assert parameters["w"] == 20 and parameters["l"] == 0.15
    assert parameters["ad"] * 2 == pytest.approx(3 + 5)
    assert parameters["as"] * 2 == pytest.approx(1 + 1)
    assert parameters["pd"] * 2 == pytest.approx(20 + 30)
    assert parameters["ps"] * 2 == pytest.approx(10 + 10)

    # the reversed finger keeps its own orientation and junctions
    name, drain, gate, source, body, model, parameters = merged["X1"]
    assert (drain, source) == ("B", "A")
    assert parameters["m"] == 1
    assert (parameters["ad"], parameters["as"]) == (3, 1)


def test_other_gate_width_or_type_stays_apart():
    print("keep fingers with another gate, width or model")
    text, _, _ = merge_fingers.merge(open(os.path.join(CASES, "merge_fingers.spice")).read())
    merged = devices(text)
    assert set(merged) == {"X0", "X1", "X3", "X4", "X5"}
    assert merged["X3"][2] == "VDD" and merged["X3"][6]["m"] == 1
    assert merged["X4"][6]["w"] == 10 and merged["X4"][6]["m"] == 1
    assert merged["X5"][5] == "sky130_fd_pr__pfet_01v8"
    assert "X6 G W sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "C0 A B 2.5f" in text


def test_merged_netlist_is_stable():
    print("merge a merged netlist again")
    once, _, _ = merge_fingers.merge(open(os.path.join(CASES, "merge_fingers.spice")).read())
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(once)


def test_garbled_line_fails(tmp_path):
    print("refuse a transistor line without ps")
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "merge_fingers_garbled.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no ps" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_or_empty_netlist_fails(tmp_path):
    print("refuse a missing netlist and one with no transistor")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(".subckt empty A\nR1 A 0 1k\n.ends empty\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(".subckt open A\nX0 A A A A sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=1\n")
