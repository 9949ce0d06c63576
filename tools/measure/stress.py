"""Device voltages against the kit's ratings"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

MeasureError = waveform.MeasureError

KIT_PREFIX = "sky130_fd_pr__"

# Ratings in volts, from the SKY130 PDK documentation, Device Details,
# "Operating Voltages where SPICE models are valid" of each device:
# 1.8V NMOS FET and 1.8V PMOS FET (VDS and VGS to 1.95 V, VBS +0.3 to -1.95 V
# and -0.1 to +1.95 V), 5.0V/10.5V NMOS FET and PMOS FET (VDS to 11.0 V, VGS
# to 5.5 V, VBS 0 to 5.5 V reversed), MiM Capacitor (|Vc0 - Vc1| to 5.0 V).
# The 05v5 diodes are held to 5.0 V of reverse bias. The kit gives no gate-to-body
# rating, so gate to body is held to the gate-to-source rating in accumulation,
# where the oxide takes all of it. With the gate on the channel side the oxide
# takes no more than gate to source or drain, which are judged.
MOS_RATINGS = {
    "nfet_01v8": {"type": "n", "oxide": 1.95, "channel": 1.95, "junction": 1.95, "forward": 0.3},
    "pfet_01v8": {"type": "p", "oxide": 1.95, "channel": 1.95, "junction": 1.95, "forward": 0.1},
    "nfet_g5v0d10v5": {"type": "n", "oxide": 5.5, "channel": 11.0, "junction": 5.5, "forward": 0.0},
    "pfet_g5v0d10v5": {"type": "p", "oxide": 5.5, "channel": 11.0, "junction": 5.5, "forward": 0.0},
}
DIODE_REVERSE = 5.0
MIM_RATING = 5.0

# Forward bias past which the kit's models leave their range (0.3 V for the n-type 1.8 V devices).
# It bounds what a simulation can show, not a damage level, and is printed, never judged.
MODEL_FORWARD = 0.3

# a stack with less than this share of the largest stack swing is taken as on
ON_STACK = 0.25

CLASSES = [
    (re.compile(r"(special_)?nfet_01v8(_lvt|_hvt)?$"), "nfet_01v8"),
    (re.compile(r"(special_)?pfet_01v8(_lvt|_hvt|_mvt)?$"), "pfet_01v8"),
    (re.compile(r"nfet_g5v0d10v5$"), "nfet_g5v0d10v5"),
    (re.compile(r"pfet_g5v0d10v5$"), "pfet_g5v0d10v5"),
    (re.compile(r"(model__parasitic__)?diode_\w+$"), "diode"),
    (re.compile(r"cap_mim_m3_[12]$"), "cap_mim"),
    (re.compile(r"res_\w+$"), "resistor"),
    (re.compile(r"(npn|pnp)_05v5_\w+$"), "bipolar"),
]
UNRATED = ("resistor", "bipolar")


def device_class(model):
    name = model[len(KIT_PREFIX):]
    for pattern, kind in CLASSES:
        if pattern.match(name):
            return kind
    raise MeasureError(f"no rating for kit device {model}")


def read_lines(path, seen=None):
    """Logical lines of a netlist, lower case, with continuations joined and includes read in place."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+"):
                if not lines:
                    raise MeasureError(f"{path}: continuation with no line before it")
                lines[-1] += " " + line.lstrip()[1:]
                continue
            lines.append(line.strip())
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            target = words[1].strip("'\"")
            # read netlists, never the kit's model libraries
            if "/libs.tech/" in target:
                continue
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            result.extend(read_lines(target, seen))
        else:
            result.append(line.lower())
    return result


def instance_words(line):
    """Name, nodes and cell of an X line, with its parameters left off."""
    line = re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "", line)
    words = line.split()
    if "params:" in words:
        words = words[:words.index("params:")]
    cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
    words = words[:cut]
    if len(words) < 3:
        raise MeasureError(f"instance line too short: {line}")
    return words[0], words[1:-1], words[-1]


def parse(lines):
    """Subcircuit definitions and the top level's instance lines."""
    cells = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = {"ports": ports, "body": []}
            cells[words[1]] = current
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends with no .subckt")
            current = None
        elif line.startswith("x"):
            (current["body"] if current is not None else top).append(line)
    if current is not None:
        raise MeasureError("a .subckt has no .ends")
    return cells, top


def flatten(cells, lines, prefix="", mapping=None, depth=0):
    """Every kit device under the given instance lines, as (path, model, nodes)."""
    if depth > 20:
        raise MeasureError("subcircuits nest deeper than 20 levels")
    mapping = mapping or {}
    devices = []

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, prefix + name)

    for line in lines:
        name, nodes, cell = instance_words(line)
        nodes = [node(item) for item in nodes]
        if cell.startswith(KIT_PREFIX):
            devices.append((prefix + name, cell, nodes))
            continue
        if cell not in cells:
            raise MeasureError(f"{prefix + name}: no subcircuit {cell}")
        ports = cells[cell]["ports"]
        if len(ports) != len(nodes):
            raise MeasureError(f"{prefix + name}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        inner = dict(zip(ports, nodes))
        devices.extend(flatten(cells, cells[cell]["body"], prefix + name + ".", inner, depth + 1))
    return devices


def read_raw(path):
    """Vectors of an ngspice raw file, ASCII or binary, by lower-case name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        data = handle.read()
    binary = data.find(b"\nBinary:\n")
    ascii_values = data.find(b"\nValues:\n")
    cut = binary if binary >= 0 else ascii_values
    if cut < 0:
        raise MeasureError(f"{path}: no Values or Binary section")
    head = data[:cut].decode(errors="replace")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
        names = head.split("\nVariables:\n", 1)[1].split("\n")
        names = [line.split()[1].lower() for line in names if line.strip()]
        if binary >= 0:
            body = data[cut + len(b"\nBinary:\n"):]
            if len(body) != 8 * points * count:
                raise ValueError(f"{len(body)} bytes for {points} points of {count} variables")
            table = np.frombuffer(body, dtype="<f8").reshape(points, count)
        else:
            numbers = np.array([float(word) for word in data[cut + len(b"\nValues:\n"):].split()])
            if numbers.size != points * (count + 1):
                raise ValueError(f"{numbers.size} numbers for {points} points of {count} variables")
            table = numbers.reshape(points, count + 1)[:, 1:]
    except (AttributeError, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: not an ngspice raw file ({error})") from None
    if len(names) != count or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables, {points} points")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match.group(1) if match else name] = table[:, index]
    if "time" not in vectors or np.any(np.diff(vectors["time"]) < 0):
        raise MeasureError(f"{path}: no time vector, or time runs backwards")
    return vectors


def block_of(path):
    """The block of a device: the instance under the bench's top instance, or the top one."""
    parts = path.split(".")
    return ".".join(parts[:2]) if len(parts) > 2 else parts[0]


def pairs(kind, nodes, volts):
    """(pair, quantity, rating, forward) for each terminal pair of one device, as waveforms."""
    if kind in MOS_RATINGS:
        rating = MOS_RATINGS[kind]
        drain, gate, source, body = (volts(item) for item in nodes[:4])
        sign = 1.0 if rating["type"] == "n" else -1.0
        return [
            ("gs", np.abs(gate - source), rating["oxide"], False),
            ("gd", np.abs(gate - drain), rating["oxide"], False),
            ("gb accumulation", sign * (body - gate), rating["oxide"], False),
            ("ds", np.abs(drain - source), rating["channel"], False),
            ("sb reverse", sign * (source - body), rating["junction"], False),
            ("db reverse", sign * (drain - body), rating["junction"], False),
            ("sb forward", sign * (body - source), rating["forward"], True),
            ("db forward", sign * (body - drain), rating["forward"], True),
        ]
    first, second = volts(nodes[0]), volts(nodes[1])
    if kind == "diode":
        return [("reverse", second - first, DIODE_REVERSE, False)]
    if kind == "cap_mim":
        return [("plates", np.abs(first - second), MIM_RATING, False)]
    return []


def steps(time, level):
    """(power in dBm or None for zero input, mask) of each constant-drive window, in order."""
    edges = np.flatnonzero(np.abs(np.diff(level)) > 1e-6 * max(np.max(np.abs(level)), 1e-9)) + 1
    bounds = [0] + [int(edge) for edge in edges] + [len(level)]
    windows = []
    for start, stop in zip(bounds, bounds[1:]):
        if stop - start < 10:
            continue
        amplitude = float(np.median(level[start:stop]))
        mask = np.zeros(len(level), dtype=bool)
        mask[start:stop] = True
        power = None if amplitude <= 1e-9 else 10 * math.log10(amplitude ** 2 / 0.4)
        if windows and windows[-1][0] == power:
            windows[-1] = (power, windows[-1][1] | mask)
        else:
            windows.append((power, mask))
    if not windows or windows[0][0] is not None:
        raise MeasureError("the run does not start with a zero-input window")
    powers = [power for power, _ in windows[1:]]
    if len(powers) < 2 or None in powers or any(b <= a for a, b in zip(powers, powers[1:])):
        raise MeasureError("the drive steps are not at least two rising powers after the zero-input window")
    return windows


def measure(devices, vectors, rated_dbm, settled=0.0):
    """Zero-input excess, RF excess up to the rated input, body forward bias and the safe input.

    With rated_dbm None the run has no drive, and the whole of it is judged as zero input.
    Samples before `settled` (an arm change and its recovery) are judged apart, as switch_excess_v."""
    time = vectors["time"]
    early = time < settled
    if rated_dbm is None:
        zero_mask = np.ones(len(time), dtype=bool)
        drive = []
    else:
        if "level" not in vectors:
            raise MeasureError("no drive level vector")
        windows = steps(time, vectors["level"])
        zero_mask = windows[0][1]
        drive = windows[1:]
        if rated_dbm < drive[0][0] - 1e-6 or rated_dbm > drive[-1][0] + 1e-6:
            raise MeasureError(f"rated input {rated_dbm} dBm lies outside the steps")
    if settled > 0:
        if np.any(early & ~zero_mask):
            raise MeasureError(f"the drive starts before the settled time, {settled:g} s")
        zero_mask = zero_mask & ~early
        if np.count_nonzero(zero_mask) < 10:
            raise MeasureError(f"fewer than 10 zero-input samples after the settled time, {settled:g} s")
    judged = [index for index, (power, _) in enumerate(drive) if power <= rated_dbm + 1e-6]

    def volts(name):
        if name == "0":
            return np.zeros(len(time))
        if name not in vectors:
            raise MeasureError(f"no voltage of node {name}")
        return vectors[name]

    # largest excess of each device class, with no drive and added by each step
    zero = {}
    added = {}
    worst_zero = (0.0, "none")
    worst_rf = (0.0, "none")
    worst_switch = (0.0, "none")
    forward = (-math.inf, "none")
    forward_zero = -math.inf
    forward_zero_at = "none"
    # zero-input excess and forward bias of each block, the instance under the bench's top one
    by_block = {}
    forward_by_step = [-math.inf] * len(drive)
    forward_by_kind = {}
    skipped = 0
    for path, model, nodes in devices:
        kind = device_class(model)
        if kind in UNRATED:
            skipped += 1
            continue
        zero.setdefault(kind, 0.0)
        added.setdefault(kind, [0.0] * len(drive))
        block = by_block.setdefault(block_of(path), {"excess": (0.0, "none"), "forward": (-math.inf, "none")})
        for pair, quantity, rating, is_forward in pairs(kind, nodes, volts):
            at_zero = float(np.max(quantity[zero_mask]))
            peaks = [float(np.max(quantity[mask])) for _, mask in drive]
            if np.any(early) and not is_forward:
                during = float(np.max(quantity[early])) - max(rating, at_zero)
                if during > worst_switch[0]:
                    worst_switch = (during, f"{kind} {path} {pair}")
            if is_forward:
                if at_zero > block["forward"][0]:
                    block["forward"] = (at_zero, f"{path} {pair}")
                if at_zero > forward_zero:
                    forward_zero, forward_zero_at = at_zero, f"{path} {pair}"
                forward_by_step = [max(value, peak) for value, peak in zip(forward_by_step, peaks)]
                for index in judged:
                    forward_by_kind[kind] = max(forward_by_kind.get(kind, -math.inf), peaks[index])
                    if peaks[index] > forward[0]:
                        forward = (peaks[index], f"{path} {pair} at {drive[index][0]:.1f} dBm")
                continue
            if at_zero - rating > block["excess"][0]:
                block["excess"] = (at_zero - rating, f"{kind} {path} {pair}")
            if at_zero - rating > worst_zero[0]:
                worst_zero = (at_zero - rating, f"{kind} {path} {pair}")
            zero[kind] = max(zero[kind], at_zero - rating)
            floor = max(rating, at_zero)
            for index, peak in enumerate(peaks):
                added[kind][index] = max(added[kind][index], peak - floor)
                if index in judged and peak - floor > worst_rf[0]:
                    worst_rf = (peak - floor, f"{kind} {path} {pair} at {drive[index][0]:.1f} dBm")
    if not zero:
        raise MeasureError("no rated kit device in the netlist")

    results = {}
    for kind in sorted(zero):
        results[f"zero_excess_{kind}_v"] = max(zero[kind], 0.0)
        if drive:
            results[f"rf_excess_{kind}_v"] = max([0.0] + [added[kind][index] for index in judged])
    if forward_zero > -math.inf:
        results["body_forward_zero_v"] = forward_zero
    if np.any(early):
        results["switch_excess_v"] = worst_switch[0]
    notes = [f"worst zero-input excess: {worst_zero[1]}",
             f"devices rated: {len(devices) - skipped}, resistors and bipolars not rated: {skipped}"]
    if forward_zero > -math.inf:
        notes.append(f"largest zero-input junction forward bias: {forward_zero_at}")
    for name in sorted(by_block):
        excess, forward_at = by_block[name]["excess"], by_block[name]["forward"]
        text = f"block {name}: zero-input excess {excess[0]:.4f} V ({excess[1]})"
        if forward_at[0] > -math.inf:
            text += f", junction forward bias {forward_at[0]:.4f} V ({forward_at[1]})"
        notes.append(text)

    # supply current, mean over the zero-input window and the rated step
    if "i(vsup)" not in vectors:
        raise MeasureError("no supply current i(vsup)")
    supply = -vectors["i(vsup)"]
    results["idd_zero_ua"] = 1e6 * float(np.mean(supply[zero_mask]))
    if not drive:
        return results, notes

    by_step = [max(values[index] for values in added.values()) for index in range(len(drive))]
    results["rf_excess_v"] = max([0.0] + [by_step[index] for index in judged])
    for (power, _), value in zip(drive, by_step):
        results[f"rf_excess_{power:.0f}dbm_v"] = max(value, 0.0)
    if forward_zero > -math.inf:
        results["body_forward_v"] = forward[0]
        for kind in sorted(forward_by_kind):
            results[f"body_forward_{kind}_v"] = forward_by_kind[kind]
        within = 0
        while within < len(drive) and forward_by_step[within] <= MODEL_FORWARD:
            within += 1
        if within:
            results["body_forward_safe_dbm"] = drive[within - 1][0]
            results["body_forward_safe_lower_bound"] = 1.0 if within == len(drive) else 0.0
        else:
            notes.append(f"the first step, {drive[0][0]:.1f} dBm, already forward-biases a body junction "
                         f"past {MODEL_FORWARD} V")
    clean = 0
    while clean < len(drive) and by_step[clean] <= 0:
        clean += 1
    if clean:
        results["safe_input_dbm"] = drive[clean - 1][0]
        results["safe_input_lower_bound"] = 1.0 if clean == len(drive) else 0.0
    else:
        notes.append(f"the first step, {drive[0][0]:.1f} dBm, already exceeds a rating")
    rated = [mask for power, mask in drive if abs(power - rated_dbm) < 1e-6]
    if not rated:
        raise MeasureError(f"no drive step at the rated input, {rated_dbm} dBm")
    results["idd_rated_ua"] = 1e6 * float(np.mean(supply[rated[0]]))
    notes += [f"worst RF excess: {worst_rf[1]}", f"largest body forward bias: {forward[1]}"]
    if np.any(early):
        notes.append(f"worst excess in the arm change: {worst_switch[1]}")
    found = stacks(devices)
    swings = [np.ptp((volts(pair[0][0]) - volts(pair[1][0]))[rated[0]]) for _, pair in found]
    for (middle, pair), swing in zip(found, swings):
        # An on stack carries only its channel drop, so its split means nothing.
        if swing < ON_STACK * max(swings):
            notes.append(f"stack {middle} is on: {swing:.3f} V peak to peak across it at {rated_dbm:.1f} dBm")
            continue
        share, lines = split(pair, middle, swing, volts, rated[0], rated_dbm)
        results[f"split_{middle.rsplit('.', 1)[-1]}"] = share
        notes += lines
    return results, notes


def stacks(devices):
    """Two-device MOS stacks, as (middle node, [(end node, instances)] * 2).

    The instances of one device share gate, body and channel nodes (fingers merged in either
    orientation). A middle node joins the channels of exactly two such devices, lies inside a
    subcircuit, and is no terminal of any other rated device."""
    groups = {}
    other = set()
    for path, model, nodes in devices:
        kind = device_class(model)
        if kind in MOS_RATINGS:
            drain, gate, source, body = nodes[:4]
            key = (kind, gate, body, frozenset((drain, source)))
            groups.setdefault(key, []).append((path, model, nodes))
            other.update((gate, body))
        elif kind not in UNRATED:
            other.update(nodes)
    found = []
    nodes = sorted({node for key in groups for node in key[3]})
    for middle in nodes:
        if middle == "0" or "." not in middle or middle in other:
            continue
        members = [key for key in groups if middle in key[3]]
        if len(members) != 2 or any(len(key[3]) != 2 for key in members):
            continue
        ends = [next(iter(key[3] - {middle})) for key in members]
        found.append((middle, [(end, groups[key]) for end, key in zip(ends, members)]))
    return found


def split(pair, middle, total, volts, mask, power):
    """Smaller share of the stack's swing held by one device at the given step, and a
    line for each device with its largest terminal differences there."""
    (end_a, _), (end_b, _) = pair
    if total <= 0:
        raise MeasureError(f"stack at {middle} has no swing at {power:.1f} dBm")
    shares = [np.ptp((volts(end) - volts(middle))[mask]) / total for end in (end_a, end_b)]
    lines = []
    for (end, group), share in zip(pair, shares):
        peaks = {}
        for path, model, nodes in group:
            for name, quantity, _, _ in pairs(device_class(model), nodes, volts):
                if name in ("gd", "gs", "ds", "db reverse", "sb reverse"):
                    peaks[name] = max(peaks.get(name, -math.inf), float(np.max(quantity[mask])))
        figures = ", ".join(f"{name} {value:.3f}" for name, value in peaks.items())
        lines.append(f"stack {middle}, device {group[0][0]} ({end} side, share {share:.3f}) "
                     f"at {power:.1f} dBm: {figures} V")
    return float(min(shares)), lines


def refined_peak(time, values, mask):
    """Largest value within the mask, refined by a parabola through the top sample and its neighbours.

    A 10 ps step samples a 2.42 GHz swing 41 times a period, which reads a peak up to 0.3% low;
    the parabola brings that under a millivolt, so peaks of two windows compare fairly."""
    indices = np.flatnonzero(mask)
    if indices.size == 0:
        raise MeasureError("an empty window has no peak")
    top = int(indices[np.argmax(values[indices])])
    peak = float(values[top])
    if top == 0 or top == len(values) - 1 or not (mask[top - 1] and mask[top + 1]):
        return peak
    (t0, t1, t2), (v0, v1, v2) = time[top - 1:top + 2], values[top - 1:top + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    if denominator == 0:
        return peak
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0:
        return peak
    vertex = -b / (2 * a)
    if not t0 <= vertex <= t2:
        return peak
    c = v1 - a * t1 * t1 - b * t1
    return max(peak, float(a * vertex * vertex + b * vertex + c))


# judge windows of the hot-switching deck, by the level of its judge vector
HOT_WINDOWS = {1: "steady", 2: "change", 3: "other", 4: "disabled"}


def hot_windows(vectors):
    """Masks of the steady, change, other-state and disabled windows from the judge vector."""
    if "judge" not in vectors:
        raise MeasureError("no judge vector")
    judge = vectors["judge"]
    masks = {}
    for level, name in HOT_WINDOWS.items():
        mask = np.abs(judge - level) < 0.05
        if np.count_nonzero(mask) < 10:
            raise MeasureError(f"the {name} window holds fewer than 10 samples")
        masks[name] = mask
    return masks


def rising_edges(time, signal, threshold):
    high = signal > threshold
    return time[np.flatnonzero(~high[:-1] & high[1:]) + 1]


def measure_hot(devices, vectors):
    """Excess over the steady drive that the arm changes and a disable add, and the recovery time.

    Each terminal pair is held to the larger of its rating and its own peak in the steady home
    window, with the same drive on. The recovery time runs from each arm's command to the last
    sample over that floor in that command's change window, and the longer one is printed."""
    time = vectors["time"]
    masks = hot_windows(vectors)
    for name in ("level", "home_on", "other_on", "vdd"):
        if name not in vectors:
            raise MeasureError(f"no {name} vector")
    level = float(np.median(vectors["level"][masks["steady"]]))
    if level <= 1e-9:
        raise MeasureError("no drive in the steady window")
    if np.ptp(vectors["level"][masks["steady"] | masks["change"] | masks["other"] | masks["disabled"]]) > 1e-6 * level:
        raise MeasureError("the drive is not constant through the judged windows")
    disable_start = float(time[masks["disabled"]][0])
    threshold = 0.5 * float(np.median(vectors["vdd"]))
    home_commands = rising_edges(time, vectors["home_on"], threshold)
    other_commands = rising_edges(time, vectors["other_on"], threshold)
    home_commands = home_commands[home_commands < disable_start]
    other_commands = other_commands[other_commands < disable_start]
    if home_commands.size == 0 or other_commands.size == 0:
        raise MeasureError("an arm is never commanded on before the disable")
    commands = np.sort(np.concatenate([home_commands, other_commands]))
    segment_ends = np.append(commands[1:], disable_start)

    def volts(name):
        if name == "0":
            return np.zeros(len(time))
        if name not in vectors:
            raise MeasureError(f"no voltage of node {name}")
        return vectors[name]

    worst = {name: (0.0, "none") for name in ("change", "other", "disabled")}
    steady_worst = (0.0, "none")
    forward = {name: -math.inf for name in HOT_WINDOWS.values()}
    last_excess = [-math.inf] * len(commands)
    # each command's own change window, from the command on
    change_runs = np.cumsum(np.diff(np.concatenate([[0], masks["change"].astype(int)])) == 1)
    segments = []
    for start, end in zip(commands, segment_ends):
        at = int(np.searchsorted(time, start))
        if at >= len(time) or not masks["change"][at]:
            raise MeasureError(f"the arm command at {start * 1e9:.1f} ns lies outside a change window")
        segments.append((time >= start) & (time < end) & masks["change"] & (change_runs == change_runs[at]))
    rated = 0
    for path, model, nodes in devices:
        kind = device_class(model)
        if kind in UNRATED:
            continue
        rated += 1
        for pair, quantity, rating, is_forward in pairs(kind, nodes, volts):
            if is_forward:
                for name, mask in masks.items():
                    forward[name] = max(forward[name], refined_peak(time, quantity, mask))
                continue
            steady = refined_peak(time, quantity, masks["steady"])
            if steady - rating > steady_worst[0]:
                steady_worst = (steady - rating, f"{kind} {path} {pair}")
            floor = max(rating, steady)
            for name in worst:
                added = refined_peak(time, quantity, masks[name]) - floor
                if added > worst[name][0]:
                    where = float(time[masks[name]][np.argmax(quantity[masks[name]])])
                    worst[name] = (added, f"{kind} {path} {pair} at {where * 1e9:.1f} ns")
            for index, segment in enumerate(segments):
                over = segment & (quantity > floor)
                if np.any(over):
                    last_excess[index] = max(last_excess[index], float(time[over][-1]))
    if not rated:
        raise MeasureError("no rated kit device in the netlist")

    results = {"hot_input_dbm": 10 * math.log10(level ** 2 / 0.4)}
    for name, (value, _) in worst.items():
        results[f"hot_excess_{name}_v"] = max(value, 0.0)
    results["hot_excess_v"] = max(results[f"hot_excess_{name}_v"] for name in worst)
    results["steady_excess_v"] = max(steady_worst[0], 0.0)
    recover = [max(0.0, last - start) for last, start in zip(last_excess, commands)]
    results["hot_recover_ns"] = max(recover) * 1e9
    results["body_forward_steady_v"] = forward["steady"]
    results["hot_body_forward_v"] = max(forward[name] for name in ("change", "other", "disabled"))
    notes = [f"arms commanded on at {', '.join(f'{start * 1e9:.1f}' for start in commands)} ns, "
             f"disabled at {disable_start * 1e9:.1f} ns",
             "back within every floor " + ", ".join(f"{value * 1e9:.1f} ns" for value in recover)
             + " after those commands",
             f"steady excess over a rating: {steady_worst[1]}"]
    notes += [f"worst excess added in the {name} window: {where}" for name, (_, where) in worst.items()]
    return results, notes


def rated_input(lines):
    for line in lines:
        match = re.match(r"\.param\s+rated_dbm\s*=\s*([-+0-9.e]+)", line)
        if match:
            return float(match.group(1))
    raise MeasureError("the deck sets no rated_dbm")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def settled_time(lines):
    """The deck's settled time in seconds, 0 when it sets none."""
    for line in lines:
        match = re.match(r"\.param\s+settled\s*=\s*(\S+)", line)
        if match:
            number = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", match.group(1))
            if not number:
                raise MeasureError(f"settled time {match.group(1)} is not a number")
            return float(number.group(1)) * SCALE[number.group(2)]
    return 0.0


def run(folder, driven=True, hot=False):
    lines = read_lines(os.path.join(folder, "run.sp"))
    cells, top = parse(lines)
    devices = flatten(cells, top)
    vectors = read_raw(os.path.join(folder, "stress.raw"))
    if hot:
        results, notes = measure_hot(devices, vectors)
    else:
        results, notes = measure(devices, vectors, rated_input(lines) if driven else None, settled_time(lines))
    for note in notes:
        print(note, flush=True)
    for name, value in results.items():
        waveform.report(name, value)


if __name__ == "__main__":
    # --no-drive judges a run with no RF steps as zero input throughout, --hot the hot-switching deck
    driven = "--no-drive" not in sys.argv[1:]
    hot = "--hot" in sys.argv[1:]
    waveform.main(lambda folder: run(folder, driven, hot))
