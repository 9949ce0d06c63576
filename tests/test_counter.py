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
    """The counts of bench/ctrl_counter.sp at fs, 0 C, 1.62 V, written out by hand: reset to
    cycle 3, the rail switch on, a boosted stretch with the rail switch off from 32 to 42 and
    the pump on from 33 to 41, then the rail switch on again."""
    levels = {
        "rail_gnd": [0 if 32 <= cycle <= 42 else 1 for cycle in range(CYCLES)],
        "pump_en": [1 if 33 <= cycle <= 41 else 0 for cycle in range(CYCLES)],
    }
    counts = ([0] * 4 + list(range(1, 17)) + [16] * 13 + [0, 1, 2, 3, 4, 4, 4, 4, 4, 4] + [0]
              + list(range(1, 17)) + [16] * 10)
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
    counts[7] = 5
    write_table(tmp_path / "counter.txt", counter_table(counts, levels))
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] == 2


def test_hold_count_past_its_limit_is_caught(tmp_path):
    counts, levels = good_counter()
    # 7 where the hold stays at 4; the next count is 4 again from 7, so only this cycle is wrong
    counts[39] = 7
    write_table(tmp_path / "counter.txt", counter_table(counts, levels))
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] == 1


def test_hold_that_keeps_counting_with_the_pump_stopped_is_caught(tmp_path):
    counts, levels = good_counter()
    # 4 where the stopped pump restarts the hold at 0; the 1 after it, which should then be 5,
    # is wrong too
    counts[43] = 4
    write_table(tmp_path / "counter.txt", counter_table(counts, levels))
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] == 2


def test_count_during_reset_is_caught(tmp_path):
    counts, levels = good_counter()
    # 1 in cycle 2, while the reset synchroniser still holds the logic; the 0 after it is right
    counts[2] = 1
    write_table(tmp_path / "counter.txt", counter_table(counts, levels))
    code, found = figures(tmp_path)
    assert code == 0 and found["miscounts"] == 1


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


def test_missing_pump_column_fails(tmp_path):
    table = counter_table(*good_counter())
    del table["pump_en"]
    write_table(tmp_path / "counter.txt", table)
    code, found = figures(tmp_path)
    assert code != 0 and not found


def test_missing_table_fails(tmp_path):
    code, found = figures(tmp_path)
    assert code != 0 and not found
