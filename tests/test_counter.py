"""Counter and flop check tests"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from test_boost import run_script  # noqa: E402
from test_waveform import write_table  # noqa: E402

CYCLES = 70


def per_cycle(time, values):
    """A logic waveform that takes values[k] 10 ns after the rising edge at 50 ns + k * 100 ns."""
    index = np.clip(np.floor((time - 60e-9) / 100e-9).astype(int), -1, len(values) - 1)
    levels = np.where(index < 0, 0.0, np.asarray(values, dtype=float)[np.maximum(index, 0)])
    return 1.62 * levels


def counter_table(counts, levels):
    time = np.arange(0, CYCLES * 100e-9, 1e-9)
    clock = np.where(((time - 50e-9) % 100e-9) < 50e-9, 1.62, 0.0)
    table = {"time": time, "clk": clock}
    for name, values in levels.items():
        table[name] = per_cycle(time, values)
    for bit in range(5):
        table[f"count_{bit}"] = per_cycle(time, [(count >> bit) & 1 for count in counts])
    return table


def good_counter():
    """The counts of bench/ctrl_counter.sp, written out by hand: the rail switch on, READY from
    cycle 17, a boosted stretch with the rail switch off from 30 to 39 and the pump on from 30
    to 38, READY still high in its first cycle, then the rail switch on again."""
    levels = {
        "rail_gnd": [0 if 30 <= cycle < 40 else 1 for cycle in range(CYCLES)],
        "ready": [1 if 17 <= cycle <= 30 else 0 for cycle in range(CYCLES)],
        "pump_en": [1 if 30 <= cycle <= 38 else 0 for cycle in range(CYCLES)],
    }
    counts = list(range(17)) + [16] * 14 + [0, 1, 2, 3, 4, 4, 4, 4, 4] + [0] + [min(cycle - 40, 16) for cycle in range(41, CYCLES)]
    assert len(counts) == CYCLES
    return counts, levels


def figures(folder):
    code, found = run_script("counter.py", folder)
    return code, found


def test_good_counter_has_no_miss(tmp_path):
    write_table(tmp_path / "counter.txt", counter_table(*good_counter()))
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] == 0


def test_skipped_count_is_caught(tmp_path):
    # 3 then 5, as at fs, 70 C, 1.98 V: the skip and the count after it are both wrong
    counts, levels = good_counter()
    counts[4] = 5
    write_table(tmp_path / "counter.txt", counter_table(counts, levels))
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] == 2


def test_hold_count_past_its_limit_is_caught(tmp_path):
    counts, levels = good_counter()
    # 7 where the hold stays at 4; the next count is 4 again from 7, so only this cycle is wrong
    counts[35] = 7
    write_table(tmp_path / "counter.txt", counter_table(counts, levels))
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] == 1


def test_hold_that_keeps_counting_with_the_pump_stopped_is_caught(tmp_path):
    counts, levels = good_counter()
    # 4 where the stopped pump restarts the hold at 0; the next count, 1, is then wrong too
    counts[40] = 4
    write_table(tmp_path / "counter.txt", counter_table(counts, levels))
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] == 2


def test_count_that_misses_the_ready_restart_is_caught(tmp_path):
    counts, levels = good_counter()
    # 1 where READY's first boosted cycle restarts the count at 0; the 1 after it, which should
    # then be 2, is wrong too
    counts[31] = 1
    write_table(tmp_path / "counter.txt", counter_table(counts, levels))
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] == 2


def test_flop_missed_toggle_is_caught(tmp_path):
    time = np.arange(0, CYCLES * 100e-9, 1e-9)
    clock = np.where(((time - 50e-9) % 100e-9) < 50e-9, 1.62, 0.0)
    levels = [cycle % 2 for cycle in range(CYCLES)]
    write_table(tmp_path / "flop.txt", {"time": time, "clk": clock, "q": per_cycle(time, levels)})
    code, found = figures(tmp_path)
    assert code == 0 and found["flop_misses"] == 0
    levels[20] = levels[19]
    write_table(tmp_path / "flop.txt", {"time": time, "clk": clock, "q": per_cycle(time, levels)})
    code, found = figures(tmp_path)
    assert code == 0 and found["flop_misses"] == 2


def test_half_level_is_a_miss(tmp_path):
    table = counter_table(*good_counter())
    table["count_2"] = np.where((table["time"] > 1.0e-6) & (table["time"] < 1.1e-6), 0.8, table["count_2"])
    write_table(tmp_path / "counter.txt", table)
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] >= 1


def test_missing_column_fails(tmp_path):
    table = counter_table(*good_counter())
    del table["count_4"]
    write_table(tmp_path / "counter.txt", table)
    code, found = figures(tmp_path)
    assert code != 0 and not found


def test_missing_ready_column_fails(tmp_path):
    table = counter_table(*good_counter())
    del table["ready"]
    write_table(tmp_path / "counter.txt", table)
    code, found = figures(tmp_path)
    assert code != 0 and not found


def test_missing_table_fails(tmp_path):
    code, found = figures(tmp_path)
    assert code != 0 and not found
