"""Logic bench output tests"""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import logic_bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_failures_read_from_bench_output():
    text = (CASES / "logic_bench_output.txt").read_text()
    assert logic_bench.read_figure(text, "failures") == 3


def test_bench_stopped_before_its_end_fails():
    text = (CASES / "logic_bench_stopped.txt").read_text()
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure(text, "failures")


def test_garbled_count_fails():
    text = (CASES / "logic_reset_garbled.txt").read_text()
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure(text, "unknown_outputs")


def test_two_counts_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("unknown_outputs = 0\nunknown_outputs = 4\n", "unknown_outputs")


def test_other_figure_is_not_taken():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("unknown_outputs = 0\n", "failures")


def test_failing_tool_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "tool.log", tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["logic_bench.py"])
    assert logic_bench.main() == 2
    assert not os.path.exists(tmp_path / "ctrl_tb.vvp")
