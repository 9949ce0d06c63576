"""Tests for the compression point measurement"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "measure" / "compression.py"
CASES = ROOT / "tests" / "cases"
FREQUENCY = 2.42e9
COLUMNS = ["time", "level", "ant", "tx", "com", "rx",
           "txshunt_gate", "txshunt_well", "rxseries_gate", "rxseries_well"]


def amplitude(dbm):
    """Open-circuit source peak for an available power into 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_table(path, powers, drops, gain_db=-0.5, step_ns=4.0, unsettled=False,
                follow=(0.46, 0.42, 0.48, 0.45)):
    """Write a stepped-sine table whose gain falls by drops[i] dB at powers[i] dBm."""
    rows = []
    omega = 2 * math.pi * FREQUENCY
    gate_shunt, body_shunt, gate_series, body_series = follow
    per_step = round(step_ns * 1e-9 / 5e-12)
    for step, (power, drop) in enumerate(zip(powers, drops)):
        level = amplitude(power)
        out = level / 2 * 10 ** ((gain_db - drop) / 20)
        for sample in range(per_step):
            time = (step * per_step + sample) * 5e-12
            settle = 0.5 if unsettled and sample < per_step // 2 else 1.0
            wave = math.sin(omega * time + 0.3)
            tx = level / 2 * wave
            com = 0.95 * tx
            rx = 0.05 * level / 2 * math.sin(omega * time + 1.1)
            rows.append([
                time, level, settle * out * math.sin(omega * time - 0.7), tx, com, rx,
                gate_shunt * tx, body_shunt * tx,
                rx + gate_series * (com - rx), rx + body_series * (com - rx),
            ])
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def run(*arguments, env=None):
    print("running", SCRIPT.name, *arguments)
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, env=env)
    print(result.stdout)
    print(result.stderr)
    return result


def figure(stdout, name):
    found = re.findall(rf"^{name} = (\S+)$", stdout, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_interpolates_between_steps(tmp_path):
    table = write_table(tmp_path / "c.txt", [-4, 6, 8, 9, 10, 11], [0, 0.1, 0.3, 0.5, 1.5, 2.5])
    result = run(table)
    assert result.returncode == 0
    assert figure(result.stdout, "ip1db_dbm") == pytest.approx(9.5, abs=0.03)
    assert figure(result.stdout, "ip1db_lower_bound") == 0
    assert figure(result.stdout, "small_signal_gain_db") == pytest.approx(-0.5, abs=0.02)


def test_point_on_a_step(tmp_path):
    table = write_table(tmp_path / "c.txt", [0, 5, 8, 10], [0, 0.2, 1.0, 2.0])
    result = run(table)
    assert result.returncode == 0
    assert figure(result.stdout, "ip1db_dbm") == pytest.approx(8.0, abs=0.03)


def test_first_crossing_wins_in_both_orders(tmp_path):
    early = write_table(tmp_path / "early.txt", [0, 6, 8, 10], [0, 1.2, 0.4, 1.6])
    assert figure(run(early).stdout, "ip1db_dbm") == pytest.approx(5.0, abs=0.05)
    late = write_table(tmp_path / "late.txt", [0, 6, 8, 10], [0, 0.4, 1.6, 1.2])
    assert figure(run(late).stdout, "ip1db_dbm") == pytest.approx(7.0, abs=0.05)


def test_expansion_before_compression(tmp_path):
    table = write_table(tmp_path / "c.txt", [-4, 4, 8, 12, 14], [0, -0.3, -0.2, 0.6, 1.4])
    assert figure(run(table).stdout, "ip1db_dbm") == pytest.approx(13.0, abs=0.05)


def test_measures_the_settled_end_of_each_step(tmp_path):
    table = write_table(tmp_path / "c.txt", [-4, 6, 8, 9, 10, 11], [0, 0.1, 0.3, 0.5, 1.5, 2.5],
                        unsettled=True)
    assert figure(run(table).stdout, "ip1db_dbm") == pytest.approx(9.5, abs=0.03)


def test_beyond_the_largest_step_is_a_lower_bound(tmp_path):
    table = write_table(tmp_path / "c.txt", [-4, 8, 12, 16], [0, 0.1, 0.4, 0.9])
    result = run(table)
    assert result.returncode == 0
    assert figure(result.stdout, "ip1db_dbm") == pytest.approx(16.0, abs=0.01)
    assert figure(result.stdout, "ip1db_lower_bound") == 1
    assert "lower bound" in result.stdout


def test_follow_ratios(tmp_path):
    table = write_table(tmp_path / "c.txt", [-4, 6, 10], [0, 0.1, 1.5])
    stdout = run(table).stdout
    assert figure(stdout, "follow_gate_txshunt") == pytest.approx(0.46, abs=0.005)
    assert figure(stdout, "follow_body_txshunt") == pytest.approx(0.42, abs=0.005)
    assert figure(stdout, "follow_gate_rxseries") == pytest.approx(0.48, abs=0.005)
    assert figure(stdout, "follow_body_rxseries") == pytest.approx(0.45, abs=0.005)


def test_reads_signoff_dir(tmp_path):
    write_table(tmp_path / "compress.txt", [0, 5, 8, 10], [0, 0.2, 1.0, 2.0])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run(env=env)
    assert result.returncode == 0
    assert figure(result.stdout, "ip1db_dbm") == pytest.approx(8.0, abs=0.03)


def test_repeated_time_points_are_merged(tmp_path):
    table = write_table(tmp_path / "c.txt", [-4, 6, 8, 9, 10, 11], [0, 0.1, 0.3, 0.5, 1.5, 2.5])
    lines = table.read_text().splitlines()
    lines.insert(2000, lines[2000])
    table.write_text("\n".join(lines) + "\n")
    assert figure(run(table).stdout, "ip1db_dbm") == pytest.approx(9.5, abs=0.03)


@pytest.mark.parametrize("name", ["compress_garbled.txt", "compress_backwards.txt", "compress_short_row.txt",
                                  "compress_no_ant.txt", "compress_missing.txt"])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "ip1db_dbm" not in result.stdout


def test_falling_steps_fail(tmp_path):
    table = write_table(tmp_path / "c.txt", [10, 8, 6], [0, 0, 0])
    result = run(table)
    assert result.returncode != 0
    assert "ip1db_dbm" not in result.stdout


def test_single_step_fails(tmp_path):
    table = write_table(tmp_path / "c.txt", [5], [0])
    result = run(table)
    assert result.returncode != 0
    assert "ip1db_dbm" not in result.stdout


def test_no_table_and_no_signoff_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(env=env)
    assert result.returncode != 0
    assert "ip1db_dbm" not in result.stdout
