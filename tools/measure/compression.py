"""Input 1-dB compression point from a stepped-amplitude transient"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402


MeasureError = waveform.MeasureError


SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0

# off stacks in transmit: (name, swinging end, middle node, quiet end), None for VSS
OFF_STACKS = [
    ("tx_shunt", "tx", "tx_shunt_mid", None),
    ("rx_series", "com", "rx_series_mid", "rx"),
]

# devices of the off stacks: (name, drain, source, gate, body), the drain at the swinging end
OFF_DEVICES = [
    (f"{stack}_{device}", drain, source, f"{stack}_{device}_gate", f"{stack}_{device}_well")
    for stack, top, middle, quiet in OFF_STACKS
    for device, drain, source in (("top", top, middle), ("bot", middle, quiet))
]

REQUIRED = sorted({"level", "ant"} | {column for device in OFF_DEVICES for column in device[1:] if column})


def load(path):
    """Read the compress table, keeping the last of the repeated time points that ngspice writes at breakpoints."""
    columns = waveform.read_table(path)
    missing = [name for name in REQUIRED if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    keep = np.append(np.diff(columns["time"]) > 0, True)
    return {name: values[keep] for name, values in columns.items()}


def plateaus(time, level, frequency, periods):
    """Return (start, end) times of each constant-level step, in order."""
    tolerance = 1e-6 * max(np.max(np.abs(level)), 1e-12)
    steps = []
    start = 0
    for index in range(1, len(level) + 1):
        if index == len(level) or abs(level[index] - level[start]) > tolerance:
            if index - 1 > start:
                steps.append((time[start], time[index - 1], level[start]))
            start = index
    window = periods / frequency
    steps = [step for step in steps if step[1] - step[0] >= window * 1.5]
    if len(steps) < 2:
        raise MeasureError(f"fewer than two amplitude steps of at least {1.5 * periods} periods")
    amplitudes = [step[2] for step in steps]
    if amplitudes[0] <= 0 or any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise MeasureError("amplitude steps are not positive and rising")
    return steps


def phasor(time, values, start, end, frequency):
    """Complex peak amplitude of the fundamental over [start, end]."""
    count = 64 * max(1, round((end - start) * frequency))
    grid = np.linspace(start, end, count, endpoint=False)
    samples = np.interp(grid, time, values)
    angle = 2 * math.pi * frequency * grid
    return 2 * np.mean(samples * np.exp(-1j * angle))


def dbm(peak_volts, ohms):
    watts = peak_volts ** 2 / (2 * ohms)
    return 10 * math.log10(watts / 1e-3)


def measure(columns, frequency, periods):
    time = columns["time"]
    steps = plateaus(time, columns["level"], frequency, periods)
    window = periods / frequency
    results = []
    for start, end, amplitude in steps:
        begin = end - window

        # available power from the open-circuit source peak
        available = dbm(amplitude / 2, SOURCE_OHMS)
        output = dbm(abs(phasor(time, columns["ant"], begin, end, frequency)), LOAD_OHMS)
        row = {"available_dbm": available, "output_dbm": output, "gain_db": output - available}

        # peak forward gate and body drive of each off device
        mask = (time >= begin) & (time <= end)
        for name, drain, source, gate, body in OFF_DEVICES:
            low = np.minimum(columns[drain][mask], columns[source][mask] if source else 0.0)
            row[f"gate_drive_{name}"] = float(np.max(columns[gate][mask] - low))
            row[f"body_drive_{name}"] = float(np.max(columns[body][mask] - low))
        results.append(row)
    return steps, results


def compression_point(results):
    """Available power where the gain first falls 1 dB under the first step's, or None."""
    reference = results[0]["gain_db"]
    for previous, current in zip(results, results[1:]):
        if reference - current["gain_db"] >= 1.0:
            drop_before = reference - previous["gain_db"]
            drop_after = reference - current["gain_db"]
            fraction = (1.0 - drop_before) / (drop_after - drop_before)
            span = current["available_dbm"] - previous["available_dbm"]
            return previous["available_dbm"] + fraction * span
    return None


def follow_ratios(columns, steps, frequency, periods):
    """Gate and body RF amplitude of each off device over its own drain-source amplitude,
    the share of its stack's swing that each device holds, and each stack's split (the
    smaller share), first step."""
    time = columns["time"]
    start, end, _ = steps[0]
    begin = end - periods / frequency

    def node(column):
        return phasor(time, columns[column], begin, end, frequency) if column else 0.0

    ratios = {}
    for name, drain, source, gate, body in OFF_DEVICES:
        across = node(drain) - node(source)
        if abs(across) == 0:
            raise MeasureError(f"no drain-source swing on {name}")
        for part, column in (("gate", gate), ("body", body)):
            ratios[f"follow_{part}_{name}"] = abs(node(column) - node(source)) / abs(across)
    for name, top, middle, quiet in OFF_STACKS:
        across = node(top) - node(quiet)
        if abs(across) == 0:
            raise MeasureError(f"no swing across the {name} stack")
        shares = {"top": abs(node(top) - node(middle)) / abs(across),
                  "bot": abs(node(middle) - node(quiet)) / abs(across)}
        for device, share in shares.items():
            ratios[f"share_{name}_{device}"] = share
        ratios[f"split_{name}"] = min(shares.values())
    return ratios


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: $SIGNOFF_DIR/compress.txt)")
    parser.add_argument("--frequency", type=float, default=2.42e9)
    parser.add_argument("--periods", type=int, default=4, help="periods measured at the end of each step")
    args = parser.parse_args(argv)

    path = args.table
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = os.path.join(folder, "compress.txt")

    try:
        print(f"reading {path}")
        columns = load(path)
        steps, results = measure(columns, args.frequency, args.periods)
        print(f"{len(steps)} amplitude steps at {args.frequency / 1e9:g} GHz, last {args.periods} periods of each")
        names = ", ".join(name for name, *_ in OFF_DEVICES)
        print(f"  Pav dBm  Pout dBm  gain dB  drop dB  gate/body drive (V) of {names}")
        reference = results[0]["gain_db"]
        for row in results:
            drives = "  ".join(
                f"{row[f'gate_drive_{name}']:.3f}/{row[f'body_drive_{name}']:.3f}" for name, *_ in OFF_DEVICES
            )
            print(
                f"  {row['available_dbm']:7.2f}  {row['output_dbm']:8.2f}  {row['gain_db']:7.3f}"
                f"  {reference - row['gain_db']:7.3f}  {drives}"
            )
        ratios = follow_ratios(columns, steps, args.frequency, args.periods)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"small_signal_gain_db = {reference:.4f}")
    for name, value in ratios.items():
        print(f"{name} = {value:.4f}")

    point = compression_point(results)
    if point is None:
        largest = results[-1]["available_dbm"]
        print(f"note: the gain stays within 1 dB up to the largest step, {largest:.2f} dBm")
        print("note: ip1db_dbm below is that step, a lower bound and not an interpolated point")
        print(f"ip1db_dbm = {largest:.3f}")
        print("ip1db_lower_bound = 1")
    else:
        print(f"ip1db_dbm = {point:.3f}")
        print("ip1db_lower_bound = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
