"""DOMAS datasheet generator"""
import argparse
import csv
import datetime
import glob
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

PROJECT = "domas"
TYPICAL = "tt"
COMMAND_SOURCES = {"model": "model", "logic": "RTL and gate netlist of ctrl", "flow": "routed layout of ctrl"}
LOGIC_BENCHES = ("logic", "flow")
MODEL_BENCHES = ("model",)
RUN_KEYS = ("command", "commit", "date", "ci")
MODEL_FILES = {
    "band": ["corner", "vneg", "freq_ghz", "rx_loss_db", "tx_loss_db", "iso_ant_tx_db", "iso_ant_rx_db",
             "s11_rx_db", "s11_tx_db", "nf_rx_db"],
    "compression": ["corner", "vneg", "onset_vpk", "onset_dbm"],
    "rating": ["corner", "vneg", "max_tx_dbm", "binding_pair"],
}
BAND_GHZ = (2.36, 2.48)
CONDITION_NAMES = {"vneg": "VNEG", "mode": "mode"}
MODE_NAMES = {0: "receive", 1: "transmit"}
# what a row's bench leaves out, said beside its conditions
ROW_NOTES = {"idd_boost": "the standard cells of ctrl are simulated without junction areas or wiring, "
                          "so the logic's share reads low"}


class DatasheetError(Exception):
    pass


# Inputs

def read_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_values(path):
    """Read signoff's values file (row, where, value, unit, netlist)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing values file {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header is {header}, not row,where,value,unit,netlist")
        values = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5:
                raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not 5")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: value {text!r} is not a number") from None
            if not math.isfinite(value) or not row:
                raise DatasheetError(f"{path} line {number}: no row name or a value that is not finite")
            values.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist})
    if not values:
        raise DatasheetError(f"{path} has no values")
    return values


def read_run(path):
    """Read the note of the run that wrote the values file, one key: value a line."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing run note {path}")
    run = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            key, colon, text = line.partition(":")
            if not colon or not text.strip():
                raise DatasheetError(f"{path} line {number}: not 'key: value'")
            run[key.strip()] = text.strip()
    missing = [key for key in RUN_KEYS if key not in run]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    if run["ci"] not in ("yes", "no"):
        raise DatasheetError(f"{path}: ci is {run['ci']!r}, not yes or no")
    return run


def read_pending(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"missing pending list {path}")
    pending = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split(None, 1)
            if len(fields) != 2:
                raise DatasheetError(f"{path} line {number}: a key with no reason")
            pending[fields[0]] = fields[1].strip()
    return pending


def read_model_csv(path, columns):
    """Read one of the model's CSV files: a # comment line, a header, then rows."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing model file {path}")
    with open(path, newline="") as handle:
        comment = handle.readline()
        if not comment.startswith("#"):
            raise DatasheetError(f"{path}: first line is not a # comment")
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise DatasheetError(f"{path}: header is {header}, not {','.join(columns)}")
        rows = []
        for number, fields in enumerate(reader, start=3):
            if not fields:
                continue
            if len(fields) != len(columns):
                raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not {len(columns)}")
            row = {}
            for name, text in zip(columns, fields):
                if name in ("corner", "binding_pair"):
                    row[name] = text
                    continue
                try:
                    row[name] = float(text)
                except ValueError:
                    raise DatasheetError(f"{path} line {number}: {name} {text!r} is not a number") from None
            rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} has no rows")
    return comment[1:].strip(), rows


def top_step(deck):
    """Largest available power step of the compression deck (its .param pN values)."""
    if not os.path.isfile(deck):
        raise DatasheetError(f"missing {deck}")
    steps = []
    with open(deck) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                steps += [float(value) for value in re.findall(r"\bp\d+=(-?[\d.]+)\b", line)]
    if not steps:
        raise DatasheetError(f"{deck} has no power steps")
    return max(steps)


# Configuration

def load_config(path):
    """The configuration with its included limits: corners, rows, cells, benches."""
    config = read_toml(path)
    included = []
    for name in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        included.append(read_toml(name))
    parts = included + [config]
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = [spec for part in parts for spec in part.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{path} and its includes name no corner")
    if TYPICAL not in corners:
        raise DatasheetError(f"no {TYPICAL} corner in {path}")
    library = {}
    for part in parts:
        library.update(part.get("library", {}))
    return {
        "path": path,
        "corners": corners,
        "rows": rows,
        "library": library,
        "cells": {cell["name"]: cell for part in parts for cell in part.get("cell", [])},
        "benches": {bench["name"]: bench for part in parts for bench in part.get("bench", [])},
    }


def cell_kind(config, cell):
    """A layout or netlist key is the extracted layout; a schematic key or the default is schematic."""
    entry = config["cells"].get(cell, {})
    if "layout" in entry or "netlist" in entry:
        return "extracted"
    return "schematic"


def spice_lines(path):
    """Logical lines of a SPICE file, lowercased, continuations joined, comments dropped."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing SPICE file {path}")
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle):
            if number == 0 and path.endswith(".sp"):
                continue
            text = line.split(";")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text.strip())
    return [line.lower() for line in lines]


def read_hierarchy(deck):
    """Top-level instances of a deck and the subcircuits of the files it includes."""
    subcircuits = {}
    top = []
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        current = None
        in_control = False
        for line in spice_lines(path):
            words = line.split()
            if words[0] == ".control":
                in_control = True
            elif words[0] == ".endc":
                in_control = False
            elif in_control:
                continue
            elif words[0] == ".include":
                read(words[1].strip("'\""))
            elif words[0] == ".subckt":
                current = words[1]
                subcircuits[current] = []
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if not names:
                    raise DatasheetError(f"{path}: instance {words[0]} names no subcircuit")
                (subcircuits[current] if current else top).append(names[-1])

    read(deck)
    return top, subcircuits


def describe(config, instances, subcircuits, cells, trail=()):
    """Extracted leaves and schematic groups under a list of instances."""
    extracted, schematic = [], []
    for name in instances:
        if name in cells:
            (extracted if cell_kind(config, name) == "extracted" else schematic).append(name)
        elif name.startswith("sky130_"):
            continue
        elif name in subcircuits:
            if name in trail:
                raise DatasheetError(f"subcircuit {name} instantiates itself")
            children = subcircuits[name]
            below_extracted, below_schematic = describe(config, children, subcircuits, cells, trail + (name,))
            extracted += below_extracted
            leaves = [child for child in children if child in cells and cell_kind(config, child) == "schematic"]
            if below_schematic and below_schematic == unique(leaves):
                schematic.append(f"{name} ({', '.join(unique(leaves))})")
            else:
                schematic += below_schematic
        else:
            raise DatasheetError(f"instance of {name}, which is neither a library cell nor a subcircuit of the deck")
    return unique(extracted), unique(schematic)


def unique(items):
    return list(dict.fromkeys(items))


def join_words(items):
    if len(items) <= 1:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def bench_source(config, name):
    """Name the netlists that a bench simulates, from the configuration's layout keys."""
    bench = config["benches"].get(name)
    if bench is None:
        raise DatasheetError(f"no bench {name} in {config['path']}")
    cells = list(config["library"].get("cells", [])) + [cell for cell in config["cells"]
                                                         if cell not in config["library"].get("cells", [])]
    if "command" in bench:
        if name not in COMMAND_SOURCES:
            raise DatasheetError(f"command bench {name} has no known source")
        text = COMMAND_SOURCES[name]
        listed = bench.get("cell", [])
        listed = [listed] if isinstance(listed, str) else listed
        if listed:
            kinds = {"extracted": [], "schematic": []}
            for cell in listed:
                kinds[cell_kind(config, cell)].append(cell)
            parts = [f"{kind} {join_words(names)}" for kind, names in kinds.items() if names]
            text += f", from block simulations of {', '.join(parts)}"
        return text
    if "deck" not in bench:
        raise DatasheetError(f"bench {name} has neither a deck nor a command")
    top, subcircuits = read_hierarchy(bench["deck"])
    extracted, schematic = describe(config, top, subcircuits, cells)
    order = {cell: index for index, cell in enumerate(cells)}
    extracted.sort(key=lambda cell: order[cell])
    parts = []
    if extracted:
        parts.append("extracted " + join_words(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    if not parts:
        raise DatasheetError(f"bench {name} simulates no library cell")
    return ", ".join(parts)


# Statistics

def parse_where(where, corners):
    """Split a values file's where into corner, conditions and sample."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"where {where!r} does not start with a corner")
    corner, sample, conditions = words[0], None, {}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word:
            key, _, text = word.partition("=")
            try:
                conditions[key] = float(text)
            except ValueError:
                raise DatasheetError(f"where {where!r}: {word} is not a number") from None
        else:
            raise DatasheetError(f"where {where!r}: cannot read {word!r}")
    return corner, conditions, sample


def expected_points(spec, corners):
    """Every corner and condition combination that a row must hold."""
    at = spec.get("at", {})
    combinations = [{}]
    for key, levels in at.items():
        levels = levels if isinstance(levels, list) else [levels]
        combinations = [dict(combination, **{key: float(level)}) for combination in combinations
                        for level in levels]
    return [(corner, combination) for corner in spec.get("corners", corners) for combination in combinations]


def margin(spec, value):
    """Distance inside the limit; negative when the value misses it."""
    margins = []
    if "max" in spec:
        margins.append(spec["max"] - value)
    if "min" in spec:
        margins.append(value - spec["min"])
    if not margins:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")
    return min(margins)


def row_figures(spec, values, corners):
    """Min, typical and max of one row, with the worst point; fails on a missing point."""
    points = []
    for entry in values:
        corner, conditions, sample = parse_where(entry["where"], corners)
        points.append({"corner": corner, "conditions": conditions, "sample": sample,
                       "value": entry["value"], "where": entry["where"]})

    samples = spec.get("samples")
    if samples:
        drawn = [point for point in points if point["sample"] is not None]
        numbers = sorted(point["sample"] for point in drawn)
        if numbers != list(range(1, samples + 1)):
            raise DatasheetError(f"row {spec['name']}: {len(drawn)} mismatch samples, not {samples}")
        typical = sum(point["value"] for point in drawn) / len(drawn)
        chosen = drawn
    else:
        for corner, combination in expected_points(spec, corners):
            if not any(point["corner"] == corner and point["sample"] is None and
                       conditions_match(point["conditions"], combination) for point in points):
                label = " ".join([corner] + [f"{key}={level:g}" for key, level in combination.items()])
                raise DatasheetError(f"row {spec['name']}: no value at {label}")
        chosen = [point for point in points if point["sample"] is None]
        at_typical = [point for point in chosen if point["corner"] == TYPICAL]
        if not at_typical:
            raise DatasheetError(f"row {spec['name']}: no value at {TYPICAL}")
        typical = min(at_typical, key=lambda point: margin(spec, point["value"]))["value"]

    worst = min(chosen, key=lambda point: margin(spec, point["value"]))
    return {
        "min": min(point["value"] for point in chosen),
        "typ": typical,
        "max": max(point["value"] for point in chosen),
        "worst": worst["value"],
        "worst_where": worst["where"],
        "meets": all(margin(spec, point["value"]) >= 0 for point in chosen),
        "points": chosen,
    }


def conditions_match(found, wanted):
    return set(found) == set(wanted) and all(abs(found[key] - wanted[key]) < 1e-9 for key in wanted)


# Formatting

def number(value, unit=""):
    if unit == "" and float(value).is_integer():
        return f"{int(value)}"
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    if unit == "V":
        return f"{value:.3f}"
    return f"{value:#.3g}".rstrip(".")


class Sheet:
    """Everything the template can ask for."""

    def __init__(self, args):
        self.config = load_config(args.config)
        self.values = read_values(args.values)
        self.run = read_run(args.run)
        self.pending = read_pending(args.pending)
        self.model_folder = args.model
        self.model_plot = args.model_plot
        self.out_folder = os.path.dirname(os.path.abspath(args.out))
        self.touchstone_folder = args.touchstone
        self.compress_deck = args.compress_deck
        self.touchstone_config = args.touchstone_config
        self.ip1db_top = None
        self.by_row = {}
        for entry in self.values:
            self.by_row.setdefault(entry["row"], []).append(entry)
        known = {spec["name"] for spec in self.config["rows"]}
        unknown = sorted(set(self.by_row) - known)
        if unknown:
            raise DatasheetError(f"values file has rows that no configuration holds: {', '.join(unknown)}")
        self.rows = [self.figures(spec) for spec in self.config["rows"]]

    def run_label(self):
        return f"{self.run['commit']}, {self.run['date']}"

    def bench_of(self, spec):
        bench, _, _ = spec["figure"].partition(".")
        return bench

    def figures(self, spec):
        """One row: its figures, status, source and run, or its pending reason."""
        name = spec["name"]
        key = f"{PROJECT}:spec:{name}"
        reason = self.pending.get(key)
        entry = {"spec": spec, "name": name, "reason": reason}
        values = self.by_row.get(name)
        bench = self.bench_of(spec)
        if values is None:
            if reason is None:
                raise DatasheetError(f"row {name} has no values in the values file and is not pending ({key})")
            entry.update(status="not built", source="not built", run="none")
            return entry
        entry.update(row_figures(spec, values, self.config["corners"]))
        entry["source"] = bench_source(self.config, bench)
        entry["run"] = self.run_label()
        units = {value["unit"] for value in values}
        if len(units) != 1 or units != {spec.get("unit", "")}:
            raise DatasheetError(f"row {name}: units {sorted(units)} against {spec.get('unit', '')!r} in the limits")
        if reason is not None:
            entry["status"] = "not met" if not entry["meets"] else "pending"
        elif entry["meets"]:
            entry["status"] = "met"
        elif spec.get("stretch"):
            entry["status"] = "missed"
        else:
            raise DatasheetError(f"row {name} misses its limit ({entry['worst']:g} at {entry['worst_where']}) "
                                 f"and is not pending")
        return entry

    def row(self, name):
        for entry in self.rows:
            if entry["name"] == name:
                return entry
        raise DatasheetError(f"no row {name} in {self.config['path']} or its limits")

    def value(self, entry, key):
        value = entry[key]
        text = number(value, entry["spec"].get("unit", ""))
        if entry["spec"]["figure"] == "compress.ip1db_dbm" and self.ip1db_top is None:
            self.ip1db_top = top_step(self.compress_deck)
        if entry["spec"]["figure"] == "compress.ip1db_dbm" and value >= self.ip1db_top - 1e-9:
            text += " or more"
        return text

    # table parts

    def limit_text(self, spec):
        if "min" in spec and "max" in spec:
            text = f"{spec['min']:g} to {spec['max']:g}"
        elif "max" in spec:
            text = f"at most {spec['max']:g}"
        else:
            text = f"at least {spec['min']:g}"
        return text + (", stretch" if spec.get("stretch") else "")

    def condition_text(self, spec):
        parts = []
        if spec.get("samples"):
            parts.append(f"{spec['samples']} mismatch samples at {TYPICAL}")
        elif "corners" in spec:
            parts.append(" and ".join(spec["corners"]) + " only")
        else:
            parts.append("every corner")
        for key, levels in spec.get("at", {}).items():
            levels = levels if isinstance(levels, list) else [levels]
            if key == "mode":
                parts.append(join_words([MODE_NAMES.get(int(level), f"mode {level}") for level in levels]))
            else:
                unit = " V" if key == "vneg" else ""
                parts.append(f"{CONDITION_NAMES.get(key, key)} {join_words([f'{level:g}' for level in levels])}{unit}")
        text = ", ".join(parts)
        return f"{text}; {ROW_NOTES[spec['name']]}" if spec["name"] in ROW_NOTES else text

    def status_text(self, entry):
        if entry["reason"] is None:
            return entry["status"]
        return f"{entry['status']}, because {entry['reason']}"

    def table(self, entries, title):
        lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 18 14 7 7 7 9 5 16 17 8", "",
                 "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max",
                 "     - Limit", "     - Unit", "     - Status", "     - Source", "     - Run"]
        for entry in entries:
            spec = entry["spec"]
            figures = ["not built"] * 3 if entry["status"] == "not built" else \
                [self.value(entry, key) for key in ("min", "typ", "max")]
            cells = [f"{spec.get('about', spec['name'])} (``{spec['name']}``)", self.condition_text(spec),
                     *figures, self.limit_text(spec), spec.get("unit", ""), self.status_text(entry),
                     entry["source"], entry["run"]]
            lines.append(f"   * - {cells[0]}")
            lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
        return lines

    def group(self, benches, inside):
        return [entry for entry in self.rows if (self.bench_of(entry["spec"]) in benches) == inside]

    # blocks

    def block_run(self):
        ci = "a clean-clone CI run" if self.run["ci"] == "yes" else "not a clean-clone CI run"
        return [f"The figures come from ``{self.run['command']}`` at commit {self.run['commit']} on "
                f"{self.run['date']} ({ci}).",
                "The Run column names that run by its commit and date."]

    def block_characteristics(self):
        entries = self.group(MODEL_BENCHES + LOGIC_BENCHES, inside=False)
        return self.table(entries, "Electrical characteristics")

    def block_model(self):
        entries = self.group(MODEL_BENCHES, inside=True)
        lines = self.table(entries, "RF model")
        if all(entry["status"] == "not built" for entry in entries):
            lines += ["", "The model is not built yet, so none of its rows has a figure."]
        return lines

    def model_built(self):
        built = any(entry["status"] != "not built" for entry in self.group(MODEL_BENCHES, inside=True))
        return built or any(name in self.config["benches"] for name in MODEL_BENCHES)

    def block_model_sweeps(self):
        if not self.model_built():
            reason = self.pending.get("model", "the model bench is not in the configuration")
            return [f"The sweeps are not made yet, because {reason}."]
        data = {name: read_model_csv(os.path.join(self.model_folder, f"{name}.csv"), columns)
                for name, columns in MODEL_FILES.items()}
        lines = []
        comment, band = data["band"]
        lines += [f"Loss, isolation and noise figure, worst over {BAND_GHZ[0]:g} to {BAND_GHZ[1]:g} GHz "
                  f"(``doc/model/band.csv``, {comment}):", ""]
        header = ["Corner", "VNEG (V)", "RX loss (dB)", "TX loss (dB)", "ANT to TX isolation (dB)",
                  "ANT to RX isolation (dB)", "S11 receive (dB)", "S11 transmit (dB)", "RX noise figure (dB)"]
        body = []
        for corner, vneg in unique([(row["corner"], row["vneg"]) for row in band]):
            inside = [row for row in band if row["corner"] == corner and row["vneg"] == vneg
                      and BAND_GHZ[0] - 1e-9 <= row["freq_ghz"] <= BAND_GHZ[1] + 1e-9]
            if not inside:
                raise DatasheetError(f"doc/model/band.csv: no point in the band at {corner} VNEG {vneg:g}")
            body.append([corner, f"{vneg:g}"] + [
                number(function(row[key] for row in inside), "dB") for key, function in (
                    ("rx_loss_db", max), ("tx_loss_db", max), ("iso_ant_tx_db", min), ("iso_ant_rx_db", min),
                    ("s11_rx_db", max), ("s11_tx_db", max), ("nf_rx_db", max))])
        lines += simple_table(header, body) + [""]

        comment, compression = data["compression"]
        lines += ["The model's compression figure is the input at which the weaker off device starts to conduct, "
                  "from its turn-on voltage and its gate and body follow ratios. The equation leaves out the growth of "
                  "the conduction beyond onset and the clamping of the body junction, so the figure is a lower bound "
                  "of the 1-dB point. The transistor 1-dB points under Electrical characteristics lie above it.", ""]
        lines += [f"Compression onset against VNEG (``doc/model/compression.csv``, {comment}):", ""]
        lines += simple_table(["Corner", "VNEG (V)", "Onset (V peak)", "Onset input, lower bound of the 1-dB point (dBm)"],
                              [[row["corner"], f"{row['vneg']:g}", number(row["onset_vpk"], "V"),
                                number(row["onset_dbm"], "dBm")] for row in compression]) + [""]

        comment, rating = data["rating"]
        lines += [f"Highest TX input within every device rating (``doc/model/rating.csv``, {comment}):", ""]
        lines += simple_table(["Corner", "VNEG (V)", "TX input (dBm)", "Binding terminal pair"],
                              [[row["corner"], f"{row['vneg']:g}", number(row["max_tx_dbm"], "dBm"),
                                row["binding_pair"]] for row in rating])
        pictures = [self.model_plot] + sorted(glob.glob(os.path.join(self.model_folder, "*.png")))
        for picture in pictures:
            lines += ["", f".. image:: {os.path.relpath(picture, self.out_folder)}"]
        return lines

    def block_logic(self):
        entries = self.group(LOGIC_BENCHES, inside=True)
        lines = self.table(entries, "Control logic")
        if all(entry["status"] == "not built" for entry in entries):
            lines += ["", "The logic bench, the reset test and the flow are not built yet, so none of their "
                          "rows has a figure."]
        return lines

    def block_touchstone(self):
        import numpy
        import skrf

        paths = sorted(glob.glob(os.path.join(self.touchstone_folder, "domas_*.s3p")))
        if not paths:
            raise DatasheetError(f"no Touchstone files in {self.touchstone_folder}")
        source = bench_source(load_config(self.touchstone_config), "touchstone")
        header = ["File", "Corner", "State", "VNEG (V)", "On-path loss (dB)", "ANT S11 (dB)",
                  "Off-path isolation (dB)", "Run"]
        body = []
        for path in paths:
            notes = {}
            with open(path) as handle:
                for line in handle:
                    if not line.startswith("!"):
                        break
                    key, colon, text = line[1:].strip().partition(": ")
                    if colon:
                        notes[key] = text
            match = re.fullmatch(r"domas_(\w+?)_(receive|transmit)_(normal|boosted)\.s3p", os.path.basename(path))
            if not match or "Run" not in notes or "Netlist" not in notes:
                raise DatasheetError(f"{path}: not a file written by tools/touchstone.py")
            if source not in notes["Netlist"]:
                raise DatasheetError(f"{path}: netlist {notes['Netlist']!r} is not {source!r}")
            corner, state, level = match.groups()
            network = skrf.Network(path)
            inside = (network.f >= BAND_GHZ[0] * 1e9 - 1) & (network.f <= BAND_GHZ[1] * 1e9 + 1)
            if network.nports != 3 or not inside.any():
                raise DatasheetError(f"{path}: not a 3-port file covering the band")
            s = network.s[inside]
            through, off = ((2, 0), (1, 0)) if state == "receive" else ((0, 1), (2, 0))
            worst_loss = max(-20 * numpy.log10(numpy.abs(s[:, through[0], through[1]])))
            s11 = max(20 * numpy.log10(numpy.abs(s[:, 0, 0])))
            isolation = min(-20 * numpy.log10(numpy.abs(s[:, off[0], off[1]])))
            commit = notes["Run"].rpartition("commit ")[2]
            body.append([f"``{os.path.basename(path)}``", corner, state, "0" if level == "normal" else "-1.0",
                         number(worst_loss, "dB"), number(s11, "dB"), number(isolation, "dB"), commit])
        lines = [f"Every file holds {source}, from ``make touchstone`` "
                 "(``signoff sim bench/blocks.toml touchstone``). The figures below are read back from the files "
                 f"and are the worst over {BAND_GHZ[0]:g} to {BAND_GHZ[1]:g} GHz. Off-path isolation is ANT to TX in "
                 "receive and ANT to RX in transmit.", ""]
        return lines + simple_table(header, body)

    def block_pending(self):
        rows = []
        for key, reason in self.pending.items():
            match = re.fullmatch(rf"{PROJECT}:spec:(\w+)", key)
            if match:
                spec = self.row(match.group(1))["spec"]
                item = f"Row ``{spec['name']}`` ({spec.get('about', spec['name'])})"
            else:
                item = f"``{key}``"
            rows.append([item, reason[0].upper() + reason[1:] + ("" if reason.endswith(".") else ".")])
        if not rows:
            return ["Nothing is pending."]
        return simple_table(["Item", "Reason"], rows)

    # inline figures

    def inline(self, kind, name):
        entry = self.row(name)
        if entry["status"] == "not built":
            raise DatasheetError(f"the template asks for {kind} of row {name}, which is not built")
        if kind not in ("min", "typ", "max", "worst"):
            raise DatasheetError(f"unknown figure {kind}")
        return self.value(entry, kind)


def simple_table(header, body):
    """A list-table with a header row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def render(template_path, sheet, inputs):
    if not os.path.isfile(template_path):
        raise DatasheetError(f"missing template {template_path}")
    with open(template_path) as handle:
        template = handle.read()
    out = [f".. Generated by tools/datasheet.py (make datasheet) from {join_words(inputs)}.",
           f"   Do not edit: change {template_path} or the inputs and run make datasheet again.", ""]
    for number_, line in enumerate(template.splitlines(), start=1):
        block = re.fullmatch(r"\{\{(\w+)\}\}", line.strip())
        if block:
            method = getattr(sheet, f"block_{block.group(1)}", None)
            if method is None:
                raise DatasheetError(f"{template_path} line {number_}: unknown block {block.group(1)}")
            out += method()
            continue

        def figure(match):
            return sheet.inline(match.group(1), match.group(2))

        line = re.sub(r"\{\{(\w+) (\w+)\}\}", figure, line)
        if "{{" in line or "}}" in line:
            raise DatasheetError(f"{template_path} line {number_}: a placeholder that cannot be read")
        out.append(line)

    text = "\n".join(out).rstrip() + "\n"
    folder = sheet.out_folder
    for picture in re.findall(r"^\.\. (?:image|figure):: (\S+)", text, flags=re.M):
        if not os.path.isfile(os.path.join(folder, picture)):
            raise DatasheetError(f"the datasheet shows {picture}, which is not in {folder}")
    return text


def take_run(folder, spec_folder, ci):
    """Copy a newer full run's values file into spec/ with its run note."""
    values = os.path.join(folder, "spec", "values.csv")
    report = os.path.join(folder, "report.json")
    committed = os.path.join(spec_folder, "values.csv")
    if not os.path.isfile(values):
        print(f"no run in {folder}, keep {committed}", flush=True)
        return
    if os.path.isfile(committed) and os.path.getmtime(values) <= os.path.getmtime(committed):
        print(f"{values} is not newer than {committed}, keep it", flush=True)
        return
    if not os.path.isfile(report):
        raise DatasheetError(f"{values} has no {report}, so its run cannot be named")
    with open(report) as handle:
        verdict = json.load(handle).get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{report}: verdict {verdict!r} is not of a whole run")
    read_values(values)
    commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                            capture_output=True, text=True)
    if commit.returncode != 0:
        raise DatasheetError("git describe failed, so the run cannot be named")
    date = datetime.datetime.fromtimestamp(os.path.getmtime(values), datetime.timezone.utc).date()
    os.makedirs(spec_folder, exist_ok=True)
    shutil.copyfile(values, committed)
    with open(os.path.join(spec_folder, "run.txt"), "w") as handle:
        handle.write("# The run that wrote spec/values.csv, written by tools/datasheet.py --take\n")
        handle.write(f"command: signoff run signoff/{PROJECT}.toml\n")
        handle.write(f"commit: {commit.stdout.strip()}\n")
        handle.write(f"date: {date.isoformat()}\n")
        handle.write(f"ci: {'yes' if ci else 'no'}\n")
        handle.write(f"verdict: {verdict}\n")
    print(f"took {values} (verdict {verdict}) into {spec_folder}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--template", default="doc/datasheet.rst.in")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--values", default="spec/values.csv")
    parser.add_argument("--run", default="spec/run.txt")
    parser.add_argument("--config", default="signoff/domas.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--model", default="doc/model")
    parser.add_argument("--model-plot", default="doc/model_sweeps.png")
    parser.add_argument("--touchstone", default="doc/touchstone")
    parser.add_argument("--touchstone-config", default="bench/blocks.toml")
    parser.add_argument("--compress-deck", default="bench/compress.sp")
    parser.add_argument("--take", metavar="FOLDER", help="first copy a newer run's values file from FOLDER")
    parser.add_argument("--ci", action="store_true", help="the run taken was a clean-clone CI run")
    parser.add_argument("--check", action="store_true", help="compare with --out instead of writing it")
    args = parser.parse_args(argv)
    try:
        if args.take:
            take_run(args.take, os.path.dirname(args.values) or ".", args.ci)
        print(f"read {args.values}, {args.config} and {args.pending}", flush=True)
        sheet = Sheet(args)
        inputs = [args.template, args.values, args.run, args.config, "the limits it includes", args.pending,
                  args.compress_deck, args.touchstone_config, f"{args.touchstone}/*.s3p", f"{args.model}/*.csv"]
        text = render(args.template, sheet, inputs)
        if args.check:
            if not os.path.isfile(args.out):
                raise DatasheetError(f"missing {args.out}")
            with open(args.out) as handle:
                if handle.read() != text:
                    raise DatasheetError(f"{args.out} is not what its inputs give; run make datasheet")
            print(f"{args.out} is fresh", flush=True)
            return 0
        with open(args.out, "w") as handle:
            handle.write(text)
        print(f"wrote {args.out}, {len(sheet.rows)} rows", flush=True)
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
