"""System bench check tests"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_boost import MEASURE, errors_of, run_script  # noqa: E402
from test_waveform import write_table  # noqa: E402

sys.path.insert(0, MEASURE)
import system  # noqa: E402
import waveform  # noqa: E402

US = 1e-6
RX_TONES = [(4.0, 4.06), (15.5, 15.56), (24.6, 24.66)]
TX_TONES = [(7.0, 7.06), (13.1, 13.16), (13.2, 13.26)]


def spans(time, pairs):
    return np.any([(time >= a * US) & (time <= b * US) for a, b in pairs], axis=0)


def good_run(burst_gain=0.43, restart_gain=0.45):
    coarse = np.arange(0, 24.7 * US, 10e-9)
    fine = [np.linspace(a * US, b * US, 3001) for a, b in RX_TONES + TX_TONES]
    time = np.unique(np.concatenate([coarse, *fine, [24.7 * US]]))
    supply = np.full_like(time, 1.8)
    en = np.where(spans(time, [(0.5, 80)]), 1.8, 0.0)
    txen = np.where(spans(time, [(4.1, 13.7)]), 1.8, 0.0)
    boost = np.where(spans(time, [(7.1, 15.7), (18.5, 80)]), 1.8, 0.0)
    vneg = np.where(spans(time, [(8, 15.8), (19.5, 80)]), -1.0, 0.0)
    transmit = txen > 0.9
    txgs = np.where(transmit, 1.8, vneg)
    rxgs = np.where(transmit, vneg, 1.8)
    ready = np.where(spans(time, [(1, 4.1), (4.6, 7.1), (9, 13.7), (14.2, 15.7), (17.6, 18.5),
                                  (20, 80)]), 1.8, 0.0)
    carrier = np.sin(2 * math.pi * 2.42e9 * time)
    antenv = np.where(spans(time, RX_TONES), 0.2, 0.0)
    txenv = np.where(spans(time, TX_TONES[:2]), 0.2, np.where(spans(time, TX_TONES[2:]), 2.0, 0.0))
    gain = np.where(spans(time, TX_TONES[2:]), burst_gain, 0.45)
    rx_gain = np.where(spans(time, RX_TONES[2:]), restart_gain, 0.45)
    antsrc, txsrc = antenv * carrier, txenv * carrier
    return {"time": time, "supply": supply, "en": en, "txen": txen, "boost": boost, "vneg": vneg,
            "txgs": txgs, "rxgs": rxgs, "readyout": ready, "antenv": antenv, "txenv": txenv,
            "antsrc": antsrc, "txsrc": txsrc, "antout": gain * txsrc, "rxout": rx_gain * antsrc}


def test_good_run_has_no_error(tmp_path):
    assert errors_of(tmp_path, "system", good_run()) == 0


def test_compressed_burst_is_one_error(tmp_path):
    assert errors_of(tmp_path, "system", good_run(burst_gain=0.45 / 10 ** (2 / 20))) == 1


def test_lossy_restart_is_one_error(tmp_path):
    assert errors_of(tmp_path, "system", good_run(restart_gain=0.3)) == 1


def test_ready_with_the_rail_grounded_in_the_boosted_range_is_caught(tmp_path):
    table = good_run()
    table["readyout"] = np.where(spans(table["time"], [(18.7, 19.3)]), 1.8, table["readyout"])
    assert errors_of(tmp_path, "system", table) == 2


def test_check_time_after_the_run_fails():
    table = good_run()
    assert system.at(table, "readyout", system.BOOST_AGAIN) > 0.9
    with pytest.raises(waveform.MeasureError):
        system.at(table, "readyout", 24.8 * US)


def test_missing_tone_window_fails(tmp_path):
    table = good_run()
    table["antenv"] = np.where(spans(table["time"], RX_TONES[2:]), 0.0, table["antenv"])
    write_table(tmp_path / "system.txt", table)
    code, figures = run_script("system.py", tmp_path)
    assert code != 0 and not figures


def test_missing_table_fails(tmp_path):
    code, figures = run_script("system.py", tmp_path)
    assert code != 0 and not figures
