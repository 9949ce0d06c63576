"""Boost bench measurement tests"""
import math
import os
import subprocess
import sys

import numpy as np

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


def synthetic(folder, excursion):
    time = np.concatenate([np.linspace(0, 13.85e-6, 14001), np.linspace(13.85e-6 + 1e-12, 13.91e-6, 8001)])
    en = np.where(time > 0.2e-6, 1.8, 0.0)
    vneg = np.clip(-0.8 * (time - 0.2e-6) / 4.8e-6, -1.0, 0.0)
    vneg[(time > 10.5e-6) & (time < 10.6e-6)] = excursion
    isup = np.full_like(time, -30e-6)
    antsrc = np.where(time > 13.85e-6, 0.2 * np.sin(2 * math.pi * 2.42e9 * time), 0.0)
    rxout = 0.09 / 0.2 * antsrc
    write_table(folder / "boost.txt", {"time": time, "en": en, "vneg": vneg, "isup": isup,
                                       "antsrc": antsrc, "rxout": rxout})


def test_known_run(tmp_path):
    synthetic(tmp_path, -0.75)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["settle_us"] - 4.8) < 0.01
    assert abs(figures["vneg_high_v"] + 0.75) < 1e-6
    assert abs(figures["vneg_low_v"] + 1.0) < 1e-6
    assert abs(figures["idd_ua"] - 30.0) < 0.01
    assert abs(figures["rx_loss_db"] - 0.9151) < 0.005


def test_low_excursion_is_the_low_figure(tmp_path):
    synthetic(tmp_path, -1.25)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["vneg_high_v"] + 1.0) < 1e-6
    assert abs(figures["vneg_low_v"] + 1.25) < 1e-6


def test_missing_table_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures
