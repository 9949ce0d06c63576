"""Boost bench measurement tests"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_waveform import write_table  # noqa: E402

MEASURE = os.path.join(os.path.dirname(__file__), "..", "tools", "measure")


def run_script(script, folder):
    done = subprocess.run([sys.executable, os.path.join(MEASURE, script)],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return done.returncode, figures


def errors_of(folder, bench, table):
    """Write a bench table, run its check script and return the error count."""
    write_table(folder / f"{bench}.txt", table)
    code, figures = run_script(f"{bench}.py", folder)
    assert code == 0
    return figures["errors"]


def run(folder):
    return run_script("boost.py", folder)


def per_cycle(time, values):
    """A logic waveform that holds values[k] over the cycle before the rising edge at 50 ns + k * 100 ns."""
    index = np.clip(np.ceil((time - 50e-9) / 100e-9).astype(int), 0, len(values) - 1)
    return 1.8 * np.asarray(values, dtype=float)[index]


def columns(vneg_of, request=None, ready=None):
    """Columns of a good run whose rail is given as a function of time.

    By default READY is high from cycle 60 to the end except for 5 cycles after each TXEN edge,
    and the loop asks for charge on every fifth cycle."""
    time = np.concatenate([np.linspace(0, 11.85e-6, 12001), np.linspace(11.85e-6 + 1e-12, 11.91e-6, 8001)])
    cycles = 121
    if request is None:
        request = [1 if cycle < 40 or cycle % 5 == 0 else 0 for cycle in range(cycles)]
    if ready is None:
        ready = [1 if cycle >= 60 and not 102 <= cycle < 107 and not 110 <= cycle < 115 else 0
                 for cycle in range(cycles)]
    en = np.where(time > 0.2e-6, 1.8, 0.0)
    isup = np.full_like(time, -30e-6)
    antsrc = np.where(time > 11.85e-6, 0.2 * np.sin(2 * math.pi * 2.42e9 * time), 0.0)
    rxout = 0.09 / 0.2 * antsrc
    return {"time": time, "en": en, "vneg": vneg_of(time), "isup": isup, "antsrc": antsrc, "rxout": rxout,
            "readyout": per_cycle(time, ready), "decision": per_cycle(time, request)}


def synthetic(folder, excursion):
    def rail(time):
        vneg = np.clip(-0.8 * (time - 0.2e-6) / 4.8e-6, -1.0, 0.0)
        vneg[(time > 10.5e-6) & (time < 10.6e-6)] = excursion
        return vneg
    write_table(folder / "boost.txt", columns(rail))


def arm_changes(folder, first, second):
    """Write a rail that rises in three dumps one cycle apart after each TXEN edge, then recovers.

    The dumps follow the parked sequence: both arms off and parked, the new arm on with its shunt
    stack off, and the old arm released to VNEG."""
    def rail(time):
        vneg = np.clip(-0.8 * (time - 0.2e-6) / 4.8e-6, -1.0, 0.0)
        for edge, total in ((10.2e-6, first), (11.0e-6, second)):
            for delay, share in ((0.25e-6, 0.2), (0.35e-6, 0.45), (0.45e-6, 0.35)):
                vneg += np.where(time >= edge + delay, share * total, 0.0)
            vneg -= total * np.clip((time - edge - 0.5e-6) / 0.15e-6, 0.0, 1.0)
        return vneg
    write_table(folder / "boost.txt", columns(rail))


def test_known_run(tmp_path):
    synthetic(tmp_path, -0.75)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["settle_us"] - 4.8) < 0.01
    assert abs(figures["vneg_high_v"] + 0.75) < 1e-6
    assert abs(figures["vneg_low_v"] + 1.0) < 1e-6
    assert abs(figures["idd_ua"] - 30.0) < 0.01
    assert abs(figures["rx_loss_db"] - 0.9151) < 0.005
    assert abs(figures["rail_step_rx_tx_mv"] - 250.0) < 0.1
    assert abs(figures["rail_step_tx_rx_mv"]) < 0.1


def test_low_excursion_is_the_low_figure(tmp_path):
    synthetic(tmp_path, -1.25)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["vneg_high_v"] + 1.0) < 1e-6
    assert abs(figures["vneg_low_v"] + 1.25) < 1e-6


@pytest.mark.parametrize("first, second", [(0.1, 0.06), (0.04, 0.12)])
def test_arm_change_steps_keep_their_edges(tmp_path, first, second):
    # unequal steps in both orders, so a swapped edge or a factor of 2 shows
    arm_changes(tmp_path, first, second)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["rail_step_rx_tx_mv"] - 1e3 * first) < 0.5
    assert abs(figures["rail_step_tx_rx_mv"] - 1e3 * second) < 0.5
    assert abs(figures["vneg_high_v"] + 1.0 - max(first, second)) < 1e-3


def test_recovery_stays_out_of_the_supply_current(tmp_path):
    # one pump transfer of the recovery at 10.25 us, outside the window, and one at 9.5 us in it
    table = columns(lambda time: np.clip(-0.8 * (time - 0.2e-6) / 4.8e-6, -1.0, 0.0))
    for start in (10.25e-6, 9.5e-6):
        table["isup"] = np.where((table["time"] >= start) & (table["time"] < start + 100e-9), -330e-6, table["isup"])
    write_table(tmp_path / "boost.txt", table)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["idd_ua"] - (30.0 + 300.0 * 0.1 / 2.0)) < 0.1


def test_truncated_run_fails(tmp_path):
    arm_changes(tmp_path, 0.1, 0.06)
    lines = (tmp_path / "boost.txt").read_text().splitlines()
    (tmp_path / "boost.txt").write_text("\n".join(lines[:11400]) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert "rail_step_tx_rx_mv" not in figures


def test_garbled_rail_fails(tmp_path):
    arm_changes(tmp_path, 0.1, 0.06)
    lines = (tmp_path / "boost.txt").read_text().splitlines()
    words = lines[10600].split()
    words[2] = "-0.9x7"
    lines[10600] = " ".join(words)
    (tmp_path / "boost.txt").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_missing_table_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def rail_settled(time):
    return np.clip(-0.8 * (time - 0.2e-6) / 4.8e-6, -1.0, 0.0)


def test_settled_runs_count_from_ready(tmp_path):
    # READY rises at cycle 60; the runs before it, the longest of all, do not count
    request = [1] * 40 + [0] * 20 + [1, 1, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0] * 3 + [0] * 19
    write_table(tmp_path / "boost.txt", columns(rail_settled, request=request))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["settled_request_run"] == 3
    assert figures["settled_target_run"] == 7


def test_change_runs_apart_from_settled_runs(tmp_path):
    # a request run of 4 after the 10.2 us edge, where READY is low, and of 2 while it is high
    request = [1] * 40 + [0, 0, 1, 1, 0, 0, 0] * 8 + [0] * 6 + [1, 1, 1, 1] + [0] * 15
    write_table(tmp_path / "boost.txt", columns(rail_settled, request=request))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["change_request_run"] == 4
    assert figures["settled_request_run"] == 2
    assert figures["settled_target_run"] == 9


def test_runs_in_the_other_order(tmp_path):
    # the longer request run now lies in settled regulation and the shorter after the change
    request = [1] * 40 + [0, 0, 1, 1, 1, 1, 1, 0] * 7 + [0] * 8 + [1, 1] + [0] * 15
    write_table(tmp_path / "boost.txt", columns(rail_settled, request=request))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["change_request_run"] == 2
    assert figures["settled_request_run"] == 5


def test_missing_decision_column_fails(tmp_path):
    table = columns(rail_settled)
    del table["decision"]
    write_table(tmp_path / "boost.txt", table)
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_change_window_waits_for_ready_to_fall(tmp_path):
    # READY stays high for two cycles after each TXEN edge, as through the synchroniser
    ready = [1 if cycle >= 60 and not 104 <= cycle < 107 and not 112 <= cycle < 115 else 0 for cycle in range(121)]
    request = [1] * 40 + [0, 0, 1, 1, 0, 0, 0] * 8 + [0] * 6 + [0, 0, 1, 1, 1] + [0] * 14
    write_table(tmp_path / "boost.txt", columns(rail_settled, request=request, ready=ready))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["change_request_run"] == 3


def test_ready_that_never_falls_after_a_change_fails(tmp_path):
    ready = [1 if cycle >= 60 else 0 for cycle in range(121)]
    write_table(tmp_path / "boost.txt", columns(rail_settled, ready=ready))
    code, figures = run(tmp_path)
    assert code != 0
