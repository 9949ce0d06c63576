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
STACKS = ("tx_shunt", "rx_series")
COLUMNS = ["time", "level", "ant", "tx", "com", "rx"] + [
    column for stack in STACKS
    for column in [f"{stack}_mid"] + [f"{stack}_{d}_{p}" for d in ("top", "bot") for p in ("gate", "well")]]
FOLLOW = {"tx_shunt_top": (0.46, 0.41), "tx_shunt_bot": (0.50, 0.52),
          "rx_series_top": (0.47, 0.43), "rx_series_bot": (0.51, 0.49)}
BOTTOM_SHARE = {"tx_shunt": 0.45, "rx_series": 0.56}


def amplitude(dbm):
    """Open-circuit source peak for an available power into 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_table(path, powers, drops, gain_db=-0.5, step_ns=4.0, unsettled=False,
                follow=FOLLOW, bottom_share=BOTTOM_SHARE, columns=COLUMNS):
    """Write a stepped-sine table whose gain falls by drops[i] dB at powers[i] dBm.

    Each off stack's middle node holds bottom_share of the stack's swing above its quiet end,
    and each device's gate and well follow its own drain-source swing by follow."""
    rows = []
    omega = 2 * math.pi * FREQUENCY
    per_step = round(step_ns * 1e-9 / 5e-12)
    for step, (power, drop) in enumerate(zip(powers, drops)):
        level = amplitude(power)
        out = level / 2 * 10 ** ((gain_db - drop) / 20)
        for sample in range(per_step):
            time = (step * per_step + sample) * 5e-12
            settle = 0.5 if unsettled and sample < per_step // 2 else 1.0
            node = {"time": time, "level": level,
                    "ant": settle * out * math.sin(omega * time - 0.7),
                    "tx": level / 2 * math.sin(omega * time + 0.3)}
            node["com"] = 0.95 * node["tx"]
            node["rx"] = 0.05 * level / 2 * math.sin(omega * time + 1.1)

            # stacks from the swinging end to the quiet end, VSS for the TX shunt
            for stack, top, quiet in (("tx_shunt", "tx", 0.0), ("rx_series", "com", node["rx"])):
                middle = quiet + bottom_share[stack] * (node[top] - quiet)
                node[f"{stack}_mid"] = middle
                for device, drain, source in (("top", node[top], middle), ("bot", middle, quiet)):
                    gate, well = follow[f"{stack}_{device}"]
                    node[f"{stack}_{device}_gate"] = source + gate * (drain - source)
                    node[f"{stack}_{device}_well"] = source + well * (drain - source)
            rows.append([node[column] for column in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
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


def test_follow_ratios_against_own_terminals(tmp_path):
    table = write_table(tmp_path / "c.txt", [-4, 6, 10], [0, 0.1, 1.5])
    stdout = run(table).stdout
    for device, (gate, well) in FOLLOW.items():
        print(f"follow ratios of {device}")
        assert figure(stdout, f"follow_gate_{device}") == pytest.approx(gate, abs=0.003)
        assert figure(stdout, f"follow_body_{device}") == pytest.approx(well, abs=0.003)


@pytest.mark.parametrize("bottom_share", [{"tx_shunt": 0.45, "rx_series": 0.56},
                                          {"tx_shunt": 0.56, "rx_series": 0.45}])
def test_shares_and_split(tmp_path, bottom_share):
    print(f"bottom devices holding {bottom_share}")
    table = write_table(tmp_path / "c.txt", [-4, 6, 10], [0, 0.1, 1.5], bottom_share=bottom_share)
    stdout = run(table).stdout
    for stack, share in bottom_share.items():
        assert figure(stdout, f"share_{stack}_bot") == pytest.approx(share, abs=0.003)
        assert figure(stdout, f"share_{stack}_top") == pytest.approx(1 - share, abs=0.003)
        assert figure(stdout, f"split_{stack}") == pytest.approx(min(share, 1 - share), abs=0.003)


def test_follow_ratios_swapped_between_devices(tmp_path):
    swapped = {"tx_shunt_top": FOLLOW["tx_shunt_bot"], "tx_shunt_bot": FOLLOW["tx_shunt_top"],
               "rx_series_top": FOLLOW["rx_series_bot"], "rx_series_bot": FOLLOW["rx_series_top"]}
    table = write_table(tmp_path / "c.txt", [-4, 6, 10], [0, 0.1, 1.5], follow=swapped)
    stdout = run(table).stdout
    for device, (gate, well) in swapped.items():
        print(f"swapped follow ratios of {device}")
        assert figure(stdout, f"follow_gate_{device}") == pytest.approx(gate, abs=0.003)
        assert figure(stdout, f"follow_body_{device}") == pytest.approx(well, abs=0.003)


@pytest.mark.parametrize("column", ["tx_shunt_mid", "rx_series_bot_well", "tx_shunt_top_gate", "com"])
def test_missing_stack_node_fails(tmp_path, column):
    print(f"table without {column}")
    table = write_table(tmp_path / "c.txt", [-4, 6, 10], [0, 0.1, 1.5],
                        columns=[name for name in COLUMNS if name != column])
    result = run(table)
    assert result.returncode != 0
    assert column in result.stderr
    assert "ip1db_dbm" not in result.stdout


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
