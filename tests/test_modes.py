"""Modes bench check tests"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_boost import MEASURE, errors_of, run_script  # noqa: E402
from test_waveform import write_table  # noqa: E402

sys.path.insert(0, MEASURE)
import modes  # noqa: E402
import waveform  # noqa: E402

US = 1e-6


def spans(time, pairs):
    return np.any([(time >= a * US) & (time <= b * US) for a, b in pairs], axis=0)


def good_run():
    """A run that follows bench/modes.sp, with READY falling 1.6 us after VREF is lost and 0.5 us after it steps high."""
    time = np.arange(0, 32.2 * US + 1e-12, 10e-9)
    supply = np.full_like(time, 1.8)
    en = np.where(spans(time, [(0.2, 27.7), (28.7, 80)]), 1.8, 0.0)
    toggles = [(9.1 + 0.4 * k, 9.3 + 0.4 * k) for k in range(6)]
    txen = np.where(spans(time, [(0, 7.5), *toggles, (18.9, 80)]), 1.8, 0.0)
    boost = np.where(spans(time, [(0, 16.4), (19.8, 80)]), 1.8, 0.0)
    vref = np.where(spans(time, [(12.9, 14.8)]), 0.0, np.where(spans(time, [(26.9, 80)]), 1.8, 1.0))
    vneg = np.where(spans(time, [(5.0, 16.5), (24.0, 27.75), (29.2, 30.9)]), -1.0, 0.0)
    vneg = np.where(spans(time, [(12.9, 14.8)]), -1.0 + 0.12e6 * (time - 12.9 * US), vneg)
    vneg = np.where(spans(time, [(26.9, 27.75)]), -1.0 - 0.2e6 * (time - 26.9 * US), vneg)
    disabled = spans(time, [(27.75, 28.75), (30.9, 80)])
    transmit = txen > 0.9
    txgs = np.where(disabled, 0.0, np.where(transmit, 1.8, vneg))
    rxgs = np.where(disabled, 0.0, np.where(transmit, vneg, 1.8))
    ready = np.where(spans(time, [(6.5, 7.5), (8.5, 9.1), (12.2, 14.5), (15.8, 16.4), (18.5, 18.9),
                                  (19.5, 19.8), (26.0, 27.4)]), 1.8, 0.0)
    return {"time": time, "supply": supply, "en": en, "txen": txen, "boost": boost, "vrefpin": vref,
            "vneg": vneg, "txgs": txgs, "rxgs": rxgs, "txbs": txgs.copy(), "rxbs": rxgs.copy(), "readyout": ready}


def test_good_run_has_no_error(tmp_path):
    assert errors_of(tmp_path, "modes", good_run()) == 0


def test_ready_falls_are_reported(tmp_path):
    write_table(tmp_path / "modes.txt", good_run())
    code, figures = run_script("modes.py", tmp_path)
    assert code == 0
    assert abs(figures["vref_lost_ready_fall_ns"] - 1600) < 15
    assert abs(figures["vref_high_ready_fall_ns"] - 500) < 15
    assert abs(figures["vref_lost_rail_v"] + 1.0 - 0.12 * 1.6) < 0.003
    assert abs(figures["vref_high_rail_v"] + 1.1) < 0.003


def test_rail_out_of_its_window_in_the_toggle_is_one_error(tmp_path):
    table = good_run()
    table["vneg"] = np.where(spans(table["time"], [(10.0, 10.1)]), -0.75, table["vneg"])
    assert errors_of(tmp_path, "modes", table) == 1


def test_ready_kept_after_vref_is_lost_is_caught(tmp_path):
    # READY stays high after the rail passes -0.8 V: the check at 14.7 us and READY's truth both fail
    table = good_run()
    table["readyout"] = np.where(spans(table["time"], [(12.2, 16.4)]), 1.8, table["readyout"])
    assert errors_of(tmp_path, "modes", table) == 2


def test_unparked_arm_while_disabled_is_one_error(tmp_path):
    table = good_run()
    table["txbs"] = np.where(spans(table["time"], [(28.0, 28.7)]), -0.9, table["txbs"])
    assert errors_of(tmp_path, "modes", table) == 1


def test_released_arm_left_parked_is_caught(tmp_path):
    # the off arm's body at VSS in boosted receive reads as parked: that step and READY's truth fail
    table = good_run()
    table["txbs"] = np.where(spans(table["time"], [(8.6, 9.1)]), 0.0, table["txbs"])
    assert errors_of(tmp_path, "modes", table) == 2


def test_check_time_after_the_run_fails():
    table = good_run()
    assert modes.at(table, "readyout", modes.BOOST_AGAIN) > 0.9
    with pytest.raises(waveform.MeasureError):
        modes.at(table, "readyout", 32.3 * US)


def test_missing_column_fails(tmp_path):
    table = good_run()
    del table["rxbs"]
    write_table(tmp_path / "modes.txt", table)
    code, figures = run_script("modes.py", tmp_path)
    assert code != 0 and not figures


def test_missing_table_fails(tmp_path):
    code, figures = run_script("modes.py", tmp_path)
    assert code != 0 and not figures


def test_ready_from_enable_with_vref_high_is_caught(tmp_path):
    # the rail passes through its window on the way down, so only the step's own check fails
    table = good_run()
    table["readyout"] = np.where(spans(table["time"], [(29.3, 29.6)]), 1.8, table["readyout"])
    assert errors_of(tmp_path, "modes", table) == 1
