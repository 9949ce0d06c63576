"""Waveform measurement tests"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools", "measure"))
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# table reading
def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, {"time": [0.0, 1.0, 2.0], "vneg": [0.0, -0.5, -1.0]})
    data = waveform.load(str(path), ["vneg"])
    assert data["vneg"][2] == pytest.approx(-1.0)


def test_load_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        waveform.load(str(tmp_path / "absent.txt"), ["vneg"])


def test_load_fails_on_missing_column(tmp_path):
    path = tmp_path / "run.txt"
    write_table(path, {"time": [0.0, 1.0], "vneg": [0.0, -1.0]})
    with pytest.raises(MeasureError):
        waveform.load(str(path), ["isup"])


def test_load_fails_on_garbled_line(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time vneg\n0 0\n1e-6 nonsense\n2e-6 -1\n")
    with pytest.raises(MeasureError):
        waveform.load(str(path), ["vneg"])


def test_load_fails_on_short_line(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time vneg\n0 0\n1e-6\n2e-6 -1\n")
    with pytest.raises(MeasureError):
        waveform.load(str(path), ["vneg"])


# crossings
def test_crossing_tells_rise_from_fall():
    time = np.linspace(0, 4, 401)
    value = np.where(time < 1, 0.0, np.where(time < 3, time - 1, 2 - 2 * (time - 3)))
    assert waveform.crossing(time, value, 0.5, "rise") == pytest.approx(1.5, abs=1e-6)
    assert waveform.crossing(time, value, 0.5, "fall") == pytest.approx(3.75, abs=1e-6)


def test_crossing_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        waveform.crossing(np.arange(3.0), np.arange(3.0), 1.0, "up")


# window extremes, in both orders
@pytest.mark.parametrize("first, second", [(-0.7, -1.3), (-1.3, -0.7)])
def test_extremes_find_both_ends(first, second):
    time = np.linspace(0, 10, 1001)
    value = np.full_like(time, -1.0)
    value[(time > 4) & (time < 4.5)] = first
    value[(time > 7) & (time < 7.5)] = second
    high, low = waveform.extremes(time, value, 2.0, 10.0)
    assert high == pytest.approx(-0.7)
    assert low == pytest.approx(-1.3)


def test_extremes_ignore_values_before_window():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 1, 0.5, -1.0)
    assert waveform.extremes(time, value, 2.0, 10.0) == (pytest.approx(-1.0), pytest.approx(-1.0))


def test_window_outside_run_fails():
    with pytest.raises(MeasureError):
        waveform.extremes(np.linspace(0, 1, 11), np.zeros(11), 0.5, 2.0)


# averages
def test_mean_of_square_wave():
    time = np.linspace(0, 1e-6, 100001)
    value = np.where((time * 1e7) % 1 < 0.25, -40e-6, 0.0)
    assert waveform.mean(time, value, 0.0, 1e-6) == pytest.approx(-10e-6, rel=1e-2)


# settling into a window
def test_settle_from_above():
    time = np.linspace(0, 10e-6, 10001)
    value = -0.2e6 * time
    assert waveform.settle(time, value, 1e-6, -1.2, -0.8) == pytest.approx(3e-6, rel=1e-3)


def test_settle_from_below():
    time = np.linspace(0, 10e-6, 10001)
    value = -2.0 + 0.2e6 * time
    assert waveform.settle(time, value, 0.0, -1.2, -0.8) == pytest.approx(4e-6, rel=1e-3)


def test_settle_never():
    time = np.linspace(0, 10e-6, 101)
    assert waveform.settle(time, np.zeros_like(time), 0.0, -1.2, -0.8) is None


# tone amplitude and loss
def test_tone_amplitude_ignores_offset_and_other_tone():
    time = np.linspace(0, 100e-9, 20001)
    value = 0.3 + 0.25 * np.sin(2 * math.pi * 2.42e9 * time + 0.7) + 0.1 * np.sin(2 * math.pi * 4.84e9 * time)
    assert waveform.tone(time, value, 2.42e9, 20e-9, 100e-9) == pytest.approx(0.25, rel=1e-3)


def test_tone_needs_cycles():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        waveform.tone(time, np.zeros_like(time), 2.42e9, 0.0, 1e-9)


def test_loss_of_matched_ports():
    assert waveform.loss_db(0.2, 0.1) == pytest.approx(0.0, abs=1e-9)
    assert waveform.loss_db(0.2, 0.05) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        waveform.loss_db(0.2, 0.0)


def test_report_refuses_nan(capsys):
    with pytest.raises(MeasureError):
        waveform.report("x", float("nan"))


def pin_table():
    """EN rising at 1.0 us and TXEN falling at 3.0 us, with a 1.8 V supply, over 5 us."""
    time = np.linspace(0, 5e-6, 5001)
    return {"time": time, "supply": np.full_like(time, 1.8),
            "en": np.where(time > 1.0e-6, 1.8, 0.0), "txen": np.where(time > 3.0e-6, 0.0, 1.8)}


def test_settled_after_pins_masks_the_grace_after_each_edge_of_either_sign():
    table = pin_table()
    settled = waveform.settled_after_pins(table, ("en", "txen"), 0.5e-6)
    at = lambda when: bool(settled[np.searchsorted(table["time"], when)])  # noqa: E731
    assert at(0.9e-6) and at(1.6e-6) and at(2.9e-6) and at(3.6e-6)
    assert not at(1.2e-6) and not at(1.4e-6) and not at(3.2e-6) and not at(3.4e-6)
    # the grace is counted from each edge: twice the grace keeps 1.6 us masked
    assert not waveform.settled_after_pins(table, ("en",), 1.0e-6)[np.searchsorted(table["time"], 1.6e-6)]


def test_settled_after_pins_fails_on_a_missing_pin():
    with pytest.raises(KeyError):
        waveform.settled_after_pins(pin_table(), ("en", "boost"), 0.5e-6)


@pytest.mark.parametrize("tx_first", [True, False])
def test_never_joined_names_the_first_overlap_in_either_order(tx_first):
    time = np.linspace(0, 4e-6, 4001)
    early = np.where((time > 1.0e-6) & (time < 3.0e-6), 1.8, 0.0)
    late = np.where(time > 2.0e-6, 1.8, 0.0)
    table = {"time": time, "txgs": early if tx_first else late, "rxgs": late if tx_first else early}
    passed, detail = waveform.never_joined(table, 0.4)
    assert not passed and "2.001 us" in detail
    table["rxgs" if tx_first else "txgs"] = np.zeros_like(time)
    assert waveform.never_joined(table, 0.4) == (True, "")
