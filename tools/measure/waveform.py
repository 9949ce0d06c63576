"""Waveform measurements for the whole-circuit benches"""
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Read every column of an ngspice wrdata table written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: empty file")
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    if "time" not in columns:
        raise MeasureError(f"{path}: no column time")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def load(path, names):
    """Read the time column and the named columns of a wrdata table."""
    columns = read_table(path)
    wanted = {"time": columns["time"]}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name}")
        wanted[name] = columns[name.lower()]
    return wanted


def _span(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    return (time >= start) & (time <= stop)


def crossing(time, value, level, edge, after=0.0):
    """First time after `after` where value crosses level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    above = value > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    for index in steps:
        rising = above[index + 1]
        if rising != (edge == "rise") or time[index + 1] <= after:
            continue
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        return time[index] + fraction * (time[index + 1] - time[index])
    return None


def extremes(time, value, start, stop):
    """Highest and lowest value over a window, with the samples at its ends interpolated."""
    inside = _span(time, start, stop)
    ends = np.interp([start, stop], time, value)
    points = np.concatenate([value[inside], ends])
    return float(points.max()), float(points.min())


def mean(time, value, start, stop):
    """Time average over a window, by the trapezoid rule."""
    inside = _span(time, start, stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def settle(time, value, start, low, high):
    """Time from start until value first lies inside low to high, or None if it never does."""
    if low >= high:
        raise MeasureError(f"window {low:g} to {high:g} is empty")
    later = time >= start
    inside = later & (value >= low) & (value <= high)
    if not inside.any():
        return None
    index = int(np.flatnonzero(inside)[0])
    if index > 0 and time[index - 1] >= start:
        before = value[index - 1]
        edge = high if before > high else low
        fraction = (edge - before) / (value[index] - before)
        return float(time[index - 1] + fraction * (time[index] - time[index - 1]) - start)
    return float(time[index] - start)


def tone(time, value, frequency, start, stop, points=4096):
    """Amplitude of one tone over a window, by a least-squares fit on an even grid."""
    _span(time, start, stop)
    cycles = (stop - start) * frequency
    if cycles < 4:
        raise MeasureError(f"window holds {cycles:.1f} cycles, fewer than 4")
    grid = np.linspace(start, stop, points)
    samples = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid)])
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(fit[0], fit[1]))


def loss_db(source_amplitude, load_amplitude):
    """Insertion loss between matched 50 ohm ports from the open-circuit source and load amplitudes."""
    if source_amplitude <= 0 or load_amplitude <= 0:
        raise MeasureError("a tone amplitude is not positive")
    return -20 * math.log10(2 * load_amplitude / source_amplitude)


def at(data, name, when):
    """The value of column name at time when, which must lie within the run."""
    time = data["time"]
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e6:g} us lies outside the run, {time[0] * 1e6:g} to {time[-1] * 1e6:g} us")
    return float(np.interp(when, time, data[name]))


def logic_high(data, name, when):
    """Column name above half the supply at time when."""
    return at(data, name, when) > 0.5 * at(data, "supply", when)


def never_joined(data, series_on):
    """(passed, detail): the two series gates never both above series_on."""
    joined = (data["txgs"] > series_on) & (data["rxgs"] > series_on)
    if joined.any():
        return False, f"both series gates on at {data['time'][joined][0] * 1e6:.3f} us"
    return True, ""


def settled_after_pins(data, pins, grace):
    """True where no pin of pins changed level (at half the supply) within grace before."""
    time = data["time"]
    settled = np.ones_like(time, dtype=bool)
    for name in pins:
        level = data[name] > 0.5 * data["supply"]
        for index in np.flatnonzero(level[1:] != level[:-1]):
            settled &= ~((time > time[index]) & (time < time[index] + grace))
    return settled


def report(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def count_errors(checks):
    """Print each (name, passed, detail) check and report the number that failed."""
    errors = 0
    for name, passed, detail in checks:
        print(f"check {name}: {'pass' if passed else 'FAIL'} {detail}".rstrip(), flush=True)
        errors += not passed
    report("errors", errors)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def main(measure):
    """Run one bench's measurement and exit non-zero on any fault."""
    try:
        measure(run_folder())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
