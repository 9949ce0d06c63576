"""Startup bench check tests"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from test_boost import errors_of, run_script  # noqa: E402


def good_run():
    time = np.linspace(0, 31e-6, 31001)
    supply = np.clip(1.8 * time / 20e-6, 0, 1.8)
    vneg = np.where(time > 15e-6, -1.0, 0.0)
    txgs = np.where(time > 12e-6, -1.0, 0.0)
    rxgs = np.where(time > 12e-6, supply, 0.0)
    ready = np.where(time > 16e-6, supply, 0.0)
    return {"time": time, "supply": supply, "vneg": vneg, "txgs": txgs, "rxgs": rxgs, "readyout": ready}


def test_good_run_has_no_error(tmp_path):
    assert errors_of(tmp_path, "startup", good_run()) == 0


def test_joined_arms_count_once(tmp_path):
    table = good_run()
    table["txgs"] = np.where((table["time"] > 13e-6) & (table["time"] < 14e-6), 1.5, table["txgs"])
    assert errors_of(tmp_path, "startup", table) == 1


def test_early_ready_is_caught(tmp_path):
    table = good_run()
    table["readyout"] = np.where(table["time"] > 14e-6, table["supply"], 0.0)
    assert errors_of(tmp_path, "startup", table) == 1


def test_rail_out_of_window_late(tmp_path):
    table = good_run()
    table["vneg"] = np.where(table["time"] > 29e-6, -0.7, table["vneg"])
    assert errors_of(tmp_path, "startup", table) == 2


def test_missing_table_fails(tmp_path):
    code, figures = run_script("startup.py", tmp_path)
    assert code != 0 and not figures
