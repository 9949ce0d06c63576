"""Device rating measurement tests"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "measure", "stress.py")
FREQUENCY = 2.42e9
POWERS = [4.0, 13.0, 16.0]
STEP = 4e-9


def amplitude(dbm):
    return math.sqrt(0.4 * 10 ** (dbm / 10))


def time_axis():
    return np.arange(0, STEP * (len(POWERS) + 1), 5e-12)


def step_index(time):
    return np.minimum((time // STEP).astype(int), len(POWERS))


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    with open(path, "w") as handle:
        handle.write("Title: test\nPlotname: Transient Analysis\nFlags: real\n")
        handle.write(f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n")
        for index, name in enumerate(names):
            label = name if name == "time" or name.startswith("i(") else f"v({name})"
            handle.write(f"\t{index}\t{label}\tvoltage\n")
        handle.write("Values:\n")
        for point in range(points):
            handle.write(f" {point}")
            for name in names:
                handle.write(f"\t{vectors[name][point]:.12e}\n")
            handle.write("\n")


def supply(time, step):
    """Supply current of 10 uA with no drive, rising by 100 uA a step."""
    return -(10e-6 + 100e-6 * step) + 0.0 * time


def write_run(folder, devices, nodes, rated=13, inner=(), settled=None):
    """A run folder whose cell holds `devices` and whose nodes follow `nodes[name](time, step)`.

    Nodes named in `inner` stay inside the cell, as xtop.NAME."""
    ports = sorted({n for _, _, ns in devices for n in ns} - {"0"} - set(inner))
    with open(folder / "cells.spice", "w") as handle:
        handle.write("* cells\n.subckt cell " + " ".join(ports) + "\n")
        for name, model, terminals in devices:
            handle.write(f"{name} {' '.join(terminals)} sky130_fd_pr__{model} l=0.15 w=1 ad='0.29 * W'\n+ nf=1\n")
        handle.write(".ends cell\n")
    with open(folder / "run.sp", "w") as handle:
        handle.write("* test deck\n.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice\n")
        handle.write(f".include cells.spice\n.param rated_dbm={rated}\n")
        if settled is not None:
            handle.write(f".param settled={settled}\n")
        handle.write("xtop " + " ".join(ports) + " cell\n.end\n")
    time = time_axis()
    step = step_index(time)
    level = np.array([0.0] + [amplitude(power) for power in POWERS])[step]
    vectors = {"time": time, "level": level, "i(vsup)": supply(time, step)}
    for name in ports:
        vectors[name] = nodes[name](time, step) if name in nodes else np.zeros(len(time))
    for name in inner:
        vectors[f"xtop.{name}"] = nodes[name](time, step)
    write_raw(folder / "stress.raw", vectors)


def run(folder, *options):
    done = subprocess.run([sys.executable, SCRIPT, *options], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


def sine(peaks):
    """A drain wave of the given peak at each drive step, zero in the zero-input window."""
    table = np.array([0.0] + list(peaks))
    return lambda time, step: table[step] * np.sin(2 * math.pi * FREQUENCY * time)


def constant(value):
    return lambda time, step: np.full(len(time), value)


def off_device(folder, gate_dc, peaks):
    devices = [("xm1", "nfet_01v8", ["d", "g", "0", "g"])]
    write_run(folder, devices, {"d": sine(peaks), "g": constant(gate_dc)})


def test_gate_drain_excess(tmp_path):
    # gate at -1.2 V, drain peaks 0.5, 1.0 and 1.5 V: 2.2 V at 13 dBm is 0.25 V over 1.95 V
    off_device(tmp_path, -1.2, [0.5, 1.0, 1.5])
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["rf_excess_nfet_01v8_v"] == pytest.approx(0.25, abs=2e-3)
    assert figures["rf_excess_v"] == pytest.approx(0.25, abs=2e-3)
    assert figures["zero_excess_nfet_01v8_v"] == 0
    assert figures["safe_input_dbm"] == pytest.approx(4.0)
    assert figures["safe_input_lower_bound"] == 0
    assert figures["rf_excess_4dbm_v"] == 0
    assert figures["rf_excess_16dbm_v"] == pytest.approx(0.75, abs=2e-3)
    assert figures["idd_zero_ua"] == pytest.approx(10.0)
    assert figures["idd_rated_ua"] == pytest.approx(210.0)


def test_within_rating_gives_zero_and_bound(tmp_path):
    off_device(tmp_path, 0.0, [0.3, 0.6, 0.9])
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["rf_excess_v"] == 0
    assert figures["safe_input_dbm"] == pytest.approx(16.0)
    assert figures["safe_input_lower_bound"] == 1


def test_step_past_the_rated_input_is_not_judged(tmp_path):
    # only the 16 dBm step exceeds, so the row figure stays at zero
    off_device(tmp_path, -1.2, [0.3, 0.6, 1.0])
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["rf_excess_v"] == 0
    assert figures["safe_input_dbm"] == pytest.approx(13.0)


def test_zero_input_level_is_the_floor(tmp_path):
    # the gate sits 2.05 V from the source with no drive: a 0.1 V zero-input excess, and the RF adds 0.2 V more
    devices = [("xm1", "nfet_01v8", ["0", "g", "s", "0"])]
    source = lambda time, step: np.where(step == 2, -0.2, 0.0) + 0.0 * time  # noqa: E731
    write_run(tmp_path, devices, {"g": constant(2.05), "s": source})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["zero_excess_nfet_01v8_v"] == pytest.approx(0.1, abs=1e-6)
    assert figures["rf_excess_nfet_01v8_v"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("body, excess, forward", [(-2.2, 0.25, 0.0), (0.5, 0.0, 0.5), (2.2, 0.25, 2.2)])
def test_body_junction_orientation(tmp_path, body, excess, forward):
    # body below the source is reverse bias and judged against 1.95 V, above it is forward bias and printed
    # apart; the body is at 0 V in the 4 dBm step, and 2.2 V above the gate puts 2.2 V on the oxide
    devices = [("xm1", "nfet_01v8", ["0", "0", "0", "b"])]
    table = np.array([0.0, 0.0, body, body])
    write_run(tmp_path, devices, {"b": lambda time, step: table[step] + 0.0 * time})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["rf_excess_v"] == pytest.approx(excess, abs=1e-6)
    assert figures["body_forward_v"] == pytest.approx(forward, abs=1e-6)


def test_pfet_junction_is_mirrored(tmp_path):
    # pfet body 2.2 V above its source is reverse bias
    devices = [("xm1", "pfet_01v8", ["0", "0", "0", "b"])]
    table = np.array([0.0, 0.0, 2.2, 2.2])
    write_run(tmp_path, devices, {"b": lambda time, step: table[step] + 0.0 * time})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["rf_excess_pfet_01v8_v"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_worst_of_two_devices_in_either_order(tmp_path, order):
    devices = [("xm1", "nfet_01v8", ["d1", "0", "0", "0"]), ("xm2", "nfet_01v8", ["d2", "0", "0", "0"])]
    first, second = order
    write_run(tmp_path, devices, {"d1": sine([0.1, 1.95 + first, 0.1]),
                                  "d2": sine([0.1, 1.95 + second, 0.1])})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["rf_excess_v"] == pytest.approx(0.3, abs=2e-3)


def test_diode_and_mim_ratings(tmp_path):
    devices = [("xd1", "diode_pw2nd_05v5", ["a", "k"]), ("xc1", "cap_mim_m3_1", ["a", "k"])]
    table = np.array([0.0, 0.0, 5.5, 0.0])
    write_run(tmp_path, devices, {"k": lambda time, step: table[step] + 0.0 * time})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["rf_excess_diode_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["rf_excess_cap_mim_v"] == pytest.approx(0.5, abs=1e-6)


def test_missing_raw_fails(tmp_path):
    off_device(tmp_path, -1.2, [0.5, 1.0, 1.5])
    os.remove(tmp_path / "stress.raw")
    code, _, _ = run(tmp_path)
    assert code != 0


def test_garbled_raw_fails(tmp_path):
    off_device(tmp_path, -1.2, [0.5, 1.0, 1.5])
    text = (tmp_path / "stress.raw").read_text().splitlines()
    text[20] = "\tnot-a-number"
    (tmp_path / "stress.raw").write_text("\n".join(text) + "\n")
    code, _, _ = run(tmp_path)
    assert code != 0


def test_truncated_raw_fails(tmp_path):
    off_device(tmp_path, -1.2, [0.5, 1.0, 1.5])
    text = (tmp_path / "stress.raw").read_text().splitlines()
    (tmp_path / "stress.raw").write_text("\n".join(text[:-40]) + "\n")
    code, _, _ = run(tmp_path)
    assert code != 0


def test_unknown_kit_device_fails(tmp_path):
    write_run(tmp_path, [("xq1", "npn_11v0_W1p00L1p00", ["c", "b", "0", "0"])], {})
    code, _, text = run(tmp_path)
    assert code != 0
    assert "no rating" in text


@pytest.mark.parametrize("vector, message", [("v(g)", "no voltage of node"), ("i(vsup)", "supply current")])
def test_missing_vector_fails(tmp_path, vector, message):
    off_device(tmp_path, -1.2, [0.5, 1.0, 1.5])
    raw = (tmp_path / "stress.raw").read_text().replace(vector, "v(other)")
    (tmp_path / "stress.raw").write_text(raw)
    code, _, text = run(tmp_path)
    assert code != 0
    assert message in text


def test_rated_input_between_steps_fails(tmp_path):
    write_run(tmp_path, [("xm1", "nfet_01v8", ["d", "g", "0", "g"])], {}, rated=12)
    code, _, text = run(tmp_path)
    assert code != 0
    assert "no drive step at the rated input" in text


def test_missing_rated_input_fails(tmp_path):
    off_device(tmp_path, -1.2, [0.5, 1.0, 1.5])
    deck = (tmp_path / "run.sp").read_text().replace(".param rated_dbm=13\n", "")
    (tmp_path / "run.sp").write_text(deck)
    code, _, _ = run(tmp_path)
    assert code != 0


def write_binary(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    header = "Title: test\nPlotname: Transient Analysis\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
    for index, name in enumerate(names):
        label = name if name == "time" or name.startswith("i(") else f"v({name})"
        header += f"\t{index}\t{label}\tvoltage\n"
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write((header + "Binary:\n").encode())
        handle.write(table.tobytes())


def test_binary_raw_with_no_drive(tmp_path):
    # a g5v0d10v5 nfet with 6.0 V gate to source is 0.5 V over its 5.5 V rating
    write_run(tmp_path, [("xm1", "nfet_g5v0d10v5", ["0", "g", "0", "0"])], {"g": constant(6.0)})
    time = time_axis()
    write_binary(tmp_path / "stress.raw", {"time": time, "i(vsup)": np.full(len(time), -20e-6),
                                           "g": np.full(len(time), 6.0)})
    code, figures, text = run(tmp_path, "--no-drive")
    assert code == 0, text
    assert figures["zero_excess_nfet_g5v0d10v5_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["idd_zero_ua"] == pytest.approx(20.0)
    assert "rf_excess_v" not in figures


def test_short_binary_raw_fails(tmp_path):
    write_run(tmp_path, [("xm1", "nfet_g5v0d10v5", ["0", "g", "0", "0"])], {"g": constant(6.0)})
    time = time_axis()
    write_binary(tmp_path / "stress.raw", {"time": time, "i(vsup)": np.zeros(len(time)), "g": np.zeros(len(time))})
    data = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(data[:-8])
    code, _, _ = run(tmp_path, "--no-drive")
    assert code != 0


def test_driven_run_without_level_fails(tmp_path):
    write_run(tmp_path, [("xm1", "nfet_01v8", ["d", "g", "0", "g"])], {})
    time = time_axis()
    write_binary(tmp_path / "stress.raw", {"time": time, "i(vsup)": np.zeros(len(time)),
                                           "d": np.zeros(len(time)), "g": np.zeros(len(time))})
    code, _, text = run(tmp_path)
    assert code != 0
    assert "no drive level" in text


def stack_devices(top, middle, bottom):
    """Two nfets in series from `top` through `middle` to `bottom`, gates and bodies apart."""
    return [("xm1", "nfet_01v8", [top, f"g{top}", middle, f"b{top}"]),
            ("xm2", "nfet_01v8", [middle, f"g{bottom}", bottom, f"b{bottom}"])]


@pytest.mark.parametrize("share", [0.4, 0.6])
def test_stack_split_is_the_smaller_share(tmp_path, share):
    # the middle node carries `share` of the top swing, so the devices hold 1 - share and share
    devices = stack_devices("a", "m", "0")
    peaks = [0.4, 1.0, 1.6]
    scaled = sine([share * peak for peak in peaks])
    write_run(tmp_path, devices, {"a": sine(peaks), "m": scaled}, inner=["m"])
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["split_m"] == pytest.approx(0.4, abs=1e-3)
    assert f"share {1 - share:.3f}" in text and f"share {share:.3f}" in text


def test_on_stack_has_no_split(tmp_path):
    # the second stack carries 2% of the first one's swing, as an on stack carries its channel drop
    devices = stack_devices("a", "m", "0") + [
        ("xm3", "nfet_01v8", ["c", "gc", "n", "bc"]), ("xm4", "nfet_01v8", ["n", "gd", "d", "bd"])]
    peaks = [0.4, 1.0, 1.6]
    write_run(tmp_path, devices, {"a": sine(peaks), "m": sine([0.5 * peak for peak in peaks]),
                                  "c": sine([0.02 * peak for peak in peaks]),
                                  "n": sine([0.01 * peak for peak in peaks])}, inner=["m", "n"])
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["split_m"] == pytest.approx(0.5, abs=1e-3)
    assert "split_n" not in figures
    assert "stack xtop.n is on" in text


def test_port_between_two_devices_is_no_stack(tmp_path):
    # a node that reaches the bench is a port between two arms, not a stack middle
    devices = stack_devices("a", "m", "0")
    write_run(tmp_path, devices, {"a": sine([0.4, 1.0, 1.6]), "m": sine([0.2, 0.5, 0.8])})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert not any(name.startswith("split_") for name in figures)


def test_arm_change_is_judged_apart(tmp_path):
    # the gate overshoots to 2.5 V in the first nanosecond, before the 2 ns settled time
    devices = [("xm1", "nfet_01v8", ["d", "g", "0", "0"])]
    gate = lambda time, step: np.where(time < 1e-9, 2.5, 0.0)  # noqa: E731
    write_run(tmp_path, devices, {"d": sine([0.5, 1.0, 1.5]), "g": gate}, settled="2n")
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["switch_excess_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["zero_excess_nfet_01v8_v"] == 0
    assert figures["rf_excess_v"] == 0


def test_overshoot_without_settled_time_is_zero_input(tmp_path):
    # the same overshoot with no settled time raises the zero-input floor instead
    devices = [("xm1", "nfet_01v8", ["d", "g", "0", "0"])]
    gate = lambda time, step: np.where(time < 1e-9, 2.5, 0.0)  # noqa: E731
    write_run(tmp_path, devices, {"d": sine([0.5, 1.0, 1.5]), "g": gate})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["zero_excess_nfet_01v8_v"] == pytest.approx(0.55, abs=1e-6)
    assert "switch_excess_v" not in figures


@pytest.mark.parametrize("settled", ["2x", "5n"])
def test_bad_settled_time_fails(tmp_path, settled):
    # a garbled time, and one past the start of the drive at 4 ns
    off_device(tmp_path, -1.2, [0.5, 1.0, 1.5])
    text = (tmp_path / "run.sp").read_text().replace(".end\n", f".param settled={settled}\n.end\n")
    (tmp_path / "run.sp").write_text(text)
    code, _, output = run(tmp_path)
    assert code != 0, output
