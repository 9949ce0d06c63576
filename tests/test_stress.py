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


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_zero_input_forward_bias_names_its_device(tmp_path, order):
    # two bodies held above their grounded sources with no drive; the higher one is named
    devices = [("xm1", "nfet_01v8", ["0", "0", "0", "b1"]), ("xm2", "nfet_01v8", ["0", "0", "0", "b2"])]
    write_run(tmp_path, devices, {"b1": constant(order[0]), "b2": constant(order[1])})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["body_forward_zero_v"] == pytest.approx(0.6, abs=1e-6)
    worst = "xm1" if order[0] > order[1] else "xm2"
    assert f"largest zero-input junction forward bias: xtop.{worst} sb forward" in text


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


@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_body_forward_safe_input(tmp_path, order):
    # two bodies forward-biased by 0.1 V at 4 dBm, then by the pair in either order at 13 dBm and
    # 0.5 V at 16 dBm, so the model range of 0.3 V is left at 13 dBm whichever device does it
    first, second = order
    devices = [("xm1", "nfet_01v8", ["0", "0", "0", "b1"]), ("xm2", "nfet_01v8", ["0", "0", "0", "b2"])]
    tables = [np.array([0.0, 0.1, first, 0.5]), np.array([0.0, 0.1, second, 0.2])]
    write_run(tmp_path, devices, {"b1": lambda time, step: tables[0][step] + 0.0 * time,
                                  "b2": lambda time, step: tables[1][step] + 0.0 * time})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["body_forward_safe_dbm"] == pytest.approx(4.0)
    assert figures["body_forward_safe_lower_bound"] == 0
    # the per-class figure is read up to the rated 13 dBm, like body_forward_v
    assert figures["body_forward_nfet_01v8_v"] == pytest.approx(0.4, abs=1e-6)
    assert figures["rf_excess_v"] == 0


def test_body_forward_within_range_is_a_bound(tmp_path):
    devices = [("xm1", "nfet_01v8", ["0", "0", "0", "b"])]
    table = np.array([0.0, 0.1, 0.2, 0.25])
    write_run(tmp_path, devices, {"b": lambda time, step: table[step] + 0.0 * time})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert figures["body_forward_safe_dbm"] == pytest.approx(16.0)
    assert figures["body_forward_safe_lower_bound"] == 1


def test_body_forward_past_range_at_first_step(tmp_path):
    devices = [("xm1", "nfet_01v8", ["0", "0", "0", "b"])]
    table = np.array([0.0, 0.35, 0.4, 0.45])
    write_run(tmp_path, devices, {"b": lambda time, step: table[step] + 0.0 * time})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    assert "body_forward_safe_dbm" not in figures
    assert "already forward-biases a body junction" in text


def test_refined_peak_of_a_coarse_sine():
    # 10 ps samples of a 2.42 GHz sine, offset so the nearest samples are 5 ps from the crest
    sys.path.insert(0, os.path.dirname(SCRIPT))
    import stress
    time = np.arange(0, 0.4e-9, 10e-12) + 8.3e-12  # one period, crests at 103 and 310 ps
    values = 2.0 * np.sin(2 * math.pi * FREQUENCY * time)
    mask = np.ones(len(time), dtype=bool)
    assert float(np.max(values)) < 2.0 - 1e-3
    assert stress.refined_peak(time, values, mask) == pytest.approx(2.0, abs=2e-4)
    assert stress.refined_peak(time, -values, mask) == pytest.approx(2.0, abs=2e-4)
    with pytest.raises(stress.MeasureError):
        stress.refined_peak(time, values, np.zeros(len(time), dtype=bool))


# hot-switching deck: 1 steady, 2 change, 3 other state, 4 disabled, as bench/stress_hot.sp marks them
HOT_SPANS = [(0, 20e-9, 0), (20e-9, 60e-9, 1), (60e-9, 100e-9, 2), (100e-9, 140e-9, 3),
             (140e-9, 180e-9, 2), (180e-9, 220e-9, 4)]
HOME_ON = [(0, 60e-9, 1.8), (60e-9, 150e-9, 0.0), (150e-9, 180e-9, 1.8), (180e-9, 220e-9, 0.0)]
OTHER_ON = [(80e-9, 140e-9, 1.8)]


def piecewise(spans, time):
    values = np.zeros(len(time))
    for start, stop, value in spans:
        values[(time >= start) & (time < stop)] = value
    return values


def write_hot(folder, devices, nodes, level=amplitude(16.0), judge=True):
    """A hot-switching run whose nodes follow `nodes[name](time)`."""
    ports = sorted({n for _, _, ns in devices for n in ns} - {"0"})
    with open(folder / "cells.spice", "w") as handle:
        handle.write("* cells\n.subckt cell " + " ".join(ports) + "\n")
        for name, model, terminals in devices:
            handle.write(f"{name} {' '.join(terminals)} sky130_fd_pr__{model} l=0.15 w=1\n")
        handle.write(".ends cell\n")
    with open(folder / "run.sp", "w") as handle:
        handle.write("* test deck\n.include cells.spice\nxtop " + " ".join(ports) + " cell\n.end\n")
    time = np.arange(0, 220e-9, 10e-12) + 3.3e-12
    vectors = {"time": time, "level": np.full(len(time), level), "vdd": np.full(len(time), 1.8),
               "home_on": piecewise(HOME_ON, time), "other_on": piecewise(OTHER_ON, time)}
    if judge:
        vectors["judge"] = piecewise(HOT_SPANS, time)
    for name in ports:
        vectors[name] = nodes[name](time) if name in nodes else np.zeros(len(time))
    write_binary(folder / "stress.raw", vectors)


def burst(spans):
    """A 2.42 GHz drain wave with the peak of each span."""
    return lambda time: piecewise(spans, time) * np.sin(2 * math.pi * FREQUENCY * time)


def test_hot_excess_of_each_window(tmp_path):
    # drain peaks 1.9 V steady, 2.2 V in the first change, 2.0 V in the other state and 2.05 V
    # disabled, against a 1.95 V drain-to-source rating; back at 1.9 V 5 ns after the home command
    devices = [("xm1", "nfet_01v8", ["d", "0", "0", "0"])]
    drain = burst([(0, 60e-9, 1.9), (60e-9, 70e-9, 2.2), (70e-9, 100e-9, 1.9), (100e-9, 140e-9, 2.0),
                   (140e-9, 155e-9, 2.1), (155e-9, 180e-9, 1.9), (180e-9, 220e-9, 2.05)])
    write_hot(tmp_path, devices, {"d": drain})
    code, figures, text = run(tmp_path, "--hot")
    assert code == 0, text
    assert figures["hot_excess_change_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["hot_excess_other_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["hot_excess_disabled_v"] == pytest.approx(0.10, abs=1e-3)
    assert figures["hot_excess_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["steady_excess_v"] == 0
    assert figures["hot_recover_ns"] == pytest.approx(5.0, abs=0.3)
    assert figures["hot_input_dbm"] == pytest.approx(16.0, abs=1e-6)


def test_hot_floor_is_the_steady_peak(tmp_path):
    # a gate 2.0 V from the source in the steady window is 0.05 V over 1.95 V; the change
    # adds only what goes past 2.0 V
    devices = [("xm1", "nfet_01v8", ["0", "g", "0", "0"])]
    gate = burst([(0, 60e-9, 2.0), (60e-9, 100e-9, 2.1), (100e-9, 220e-9, 2.0)])
    write_hot(tmp_path, devices, {"g": gate})
    code, figures, text = run(tmp_path, "--hot")
    assert code == 0, text
    assert figures["steady_excess_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["hot_excess_change_v"] == pytest.approx(0.1, abs=1e-3)
    assert figures["hot_excess_other_v"] == pytest.approx(0.0, abs=1e-3)
    # the other arm's command at 80 ns leaves the excess on to the end of the change at 100 ns
    assert figures["hot_recover_ns"] == pytest.approx(20.0, abs=0.3)


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_hot_worst_of_two_devices_in_either_order(tmp_path, order):
    devices = [("xm1", "nfet_01v8", ["d1", "0", "0", "0"]), ("xm2", "nfet_01v8", ["d2", "0", "0", "0"])]
    first, second = order
    write_hot(tmp_path, devices, {"d1": burst([(0, 60e-9, 1.0), (60e-9, 100e-9, 1.95 + first)]),
                                  "d2": burst([(0, 60e-9, 1.0), (60e-9, 100e-9, 1.95 + second)])})
    code, figures, text = run(tmp_path, "--hot")
    assert code == 0, text
    assert figures["hot_excess_change_v"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("order", [(3e-9, 8e-9), (8e-9, 3e-9)])
def test_hot_recovery_is_the_longer_of_two_commands(tmp_path, order):
    # over the rating for 3 and 8 ns after the other arm's command at 80 ns and the home arm's
    # at 150 ns, in either order
    first, second = order
    devices = [("xm1", "nfet_01v8", ["d", "0", "0", "0"])]
    drain = burst([(0, 80e-9, 1.9), (80e-9, 80e-9 + first, 2.1), (80e-9 + first, 150e-9, 1.9),
                   (150e-9, 150e-9 + second, 2.1), (150e-9 + second, 220e-9, 1.9)])
    write_hot(tmp_path, devices, {"d": drain})
    code, figures, text = run(tmp_path, "--hot")
    assert code == 0, text
    assert figures["hot_recover_ns"] == pytest.approx(8.0, abs=0.3)
    assert figures["hot_excess_change_v"] == pytest.approx(0.15, abs=1e-3)


def test_hot_run_without_judge_vector_fails(tmp_path):
    write_hot(tmp_path, [("xm1", "nfet_01v8", ["d", "0", "0", "0"])], {}, judge=False)
    code, _, text = run(tmp_path, "--hot")
    assert code != 0
    assert "no judge vector" in text


def test_hot_run_without_drive_fails(tmp_path):
    write_hot(tmp_path, [("xm1", "nfet_01v8", ["d", "0", "0", "0"])], {}, level=0.0)
    code, _, text = run(tmp_path, "--hot")
    assert code != 0
    assert "no drive" in text


def test_block_of_a_device():
    sys.path.insert(0, os.path.dirname(SCRIPT))
    import stress
    assert stress.block_of("xdut.xcomp.xmq9") == "xdut.xcomp"
    assert stress.block_of("xdut.xtxdrv.xls.xm3") == "xdut.xtxdrv"
    assert stress.block_of("xtop.xm1") == "xtop"


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_block_note_takes_the_worst_device(tmp_path, order):
    # two drains held over the 1.95 V rating with no drive; the block note names the larger excess
    devices = [("xm1", "nfet_01v8", ["d1", "0", "0", "0"]), ("xm2", "nfet_01v8", ["d2", "0", "0", "0"])]
    write_run(tmp_path, devices, {"d1": constant(1.95 + order[0]), "d2": constant(1.95 + order[1])})
    code, figures, text = run(tmp_path)
    assert code == 0, text
    worst = "xm1" if order[0] > order[1] else "xm2"
    assert f"block xtop: zero-input excess 0.3000 V (nfet_01v8 xtop.{worst} gd)" in text
