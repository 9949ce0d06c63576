"""ngspice decks and their output"""
import re
import subprocess

import numpy as np

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class SpiceError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix (100f, 1.6n, 2.42e9)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SpiceError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def render(template, values):
    """Fill the @NAME@ fields of a deck template; every field must be given."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SpiceError(f"deck fields not filled: {', '.join(sorted(set(left)))}")
    return text


def run(deck, log, folder, done):
    """Run ngspice in batch on one deck; a failed run or a missing end marker raises."""
    # Keep stderr apart and append it after the run, because ngspice flushes its
    # buffered stdout in blocks and a note on stderr would otherwise split an echoed line.
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.PIPE)
        handle.write(result.stderr.decode(errors="replace"))
    text = open(log, errors="replace").read()
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck} (see {log})")
    if done not in text.splitlines():
        raise SpiceError(f"{deck} did not reach its end (no '{done}' in {log})")
    for line in text.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.I):
            raise SpiceError(f"ngspice error in {log}: {line.strip()}")
    return text


def rows(text, tag, width):
    """Lines of ngspice output that start with tag, split into width words."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != width:
                raise SpiceError(f"garbled {tag} line: {line!r}")
            found.append(words)
    return found


def complex_value(real, imaginary):
    return complex(number(real), number(imaginary))


def parse_sparam(text, rails):
    """Three-port S matrices at the model frequency, one for each state and rail level."""
    matrices = {}
    for _, state, rail, element, real, imaginary in rows(text, "sparam", 6):
        match = re.fullmatch(r"s_([123])_([123])", element)
        if not match:
            raise SpiceError(f"unknown S-parameter {element!r}")
        key = (state, round(number(rail), 6))
        matrix = matrices.setdefault(key, np.full((3, 3), np.nan, dtype=complex))
        matrix[int(match.group(1)) - 1, int(match.group(2)) - 1] = complex_value(real, imaginary)
    for state in ("receive", "transmit"):
        for rail in rails:
            matrix = matrices.get((state, round(rail, 6)))
            if matrix is None or np.isnan(matrix).any():
                raise SpiceError(f"S-parameters missing for {state} at VNEG {rail} V")
    return matrices


def parse_follow(text, rails, nodes):
    """Complex node voltages of the follow run, one table for each rail level."""
    voltages = {}
    for _, _, rail, node, real, imaginary in rows(text, "follow", 6):
        voltages.setdefault(round(number(rail), 6), {})[node] = complex_value(real, imaginary)
    for rail in rails:
        missing = [n for n in nodes if n not in voltages.get(round(rail, 6), {})]
        if missing:
            raise SpiceError(f"follow voltages missing at VNEG {rail} V: {', '.join(missing)}")
    return voltages


def parse_esd(text):
    found = rows(text, "esd", 4)
    if len(found) != 1:
        raise SpiceError(f"expected one esd admittance line, found {len(found)}")
    return complex_value(found[0][2], found[0][3])


def parse_front(text, rails, points):
    """Receive S31 over the band from the transistor deck, one array for each rail level."""
    bands = {}
    for _, _, rail, freq, real, imaginary in rows(text, "front", 6):
        band = bands.setdefault(round(number(rail), 6), ([], []))
        band[0].append(number(freq))
        band[1].append(complex_value(real, imaginary))
    out = {}
    for rail in rails:
        freq, s31 = bands.get(round(rail, 6), ([], []))
        if len(freq) != points:
            raise SpiceError(f"expected {points} band points at VNEG {rail} V, found {len(freq)}")
        out[rail] = (np.array(freq), np.array(s31))
    return out


def parse_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames, blocks appended one after another."""
    names, data = None, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                values = [float(w) for w in words]
            except ValueError:
                if names is not None and words != names:
                    raise SpiceError(f"{path}: header changes from {names} to {words}")
                names = words
                continue
            if names is None or len(values) != len(names):
                raise SpiceError(f"{path}: garbled row {line.strip()!r}")
            data.append(values)
    if names is None or not data:
        raise SpiceError(f"{path}: no data")
    table = np.array(data)
    return {name: table[:, i] for i, name in enumerate(names)}


def turn_on(table, gate_level, offset, current):
    """Turn-on of one sweep: the gate level less the drain voltage at which the drain
    current first reaches current, and the well-to-drain bias there."""
    chosen = (np.abs(table["gate_level"] - gate_level) < 1e-6) & (np.abs(table["port_offset"] - offset) < 1e-6)
    drain = table["drain"][chosen]
    flow = table["current"][chosen]
    well = table["well_offset"][chosen]
    if len(drain) < 2:
        raise SpiceError(f"no turn-on sweep at gate {gate_level} V, body offset {offset} V")
    order = np.argsort(-drain)
    drain, flow, well = drain[order], flow[order], well[order]
    above = np.nonzero(flow >= current)[0]
    if len(above) == 0:
        raise SpiceError(f"the current never reaches {current} A at gate {gate_level} V, body offset {offset} V")
    n = above[0]
    if n == 0:
        raise SpiceError(f"the current is already {flow[0]} A at the first point, gate {gate_level} V")
    fraction = (current - flow[n - 1]) / (flow[n] - flow[n - 1])
    crossing = drain[n - 1] + fraction * (drain[n] - drain[n - 1])
    bias = well[n - 1] + fraction * (well[n] - well[n - 1])
    return gate_level - crossing, bias


def front_values(rf_front, coil):
    """The pad estimate and coil inductance of spice/rf_front.spice, and the Q and
    centre frequency of the series resistance in spice/coil.spice."""
    pad = inductance = None
    for line in open(rf_front):
        words = line.split()
        if words and words[0].lower() == "cpad":
            pad = number(words[3])
        if words and words[0].lower() == "xcoil":
            for word in words:
                if word.lower().startswith("l="):
                    inductance = number(word[2:])
    if pad is None or inductance is None:
        raise SpiceError(f"{rf_front}: no cpad or no xcoil l=")
    text = open(coil).read()
    match = re.search(r"^rseries\s+\S+\s+\S+\s+\{2\*3\.141592653589793\*([0-9.e+-]+)\*l/([0-9.]+)\}",
                      text, re.M | re.I)
    if not match:
        raise SpiceError(f"{coil}: the series resistance is not 2 pi f0 l / Q")
    return {"pad_f": pad, "l_h": inductance, "centre_hz": float(match.group(1)), "quality": float(match.group(2))}
