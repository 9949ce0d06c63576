"""Stress run folders"""
import glob
import math
import os
import re

SWEPT = ("mode", "vdd", "vneg")
PARAM = re.compile(r"\.param\s+([a-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)
FIGURE = re.compile(r"([a-z]\w*) = (\S+)")
CASE_NAME = re.compile(r"(.+?)((?:_(?:mode|vdd|vneg)_[-+0-9.e]+)*)")


class RunError(Exception):
    pass


def read_params(deck):
    """Plain numeric .param lines of a run deck, by lower-case name."""
    params = {}
    with open(deck) as handle:
        for line in handle:
            match = PARAM.match(line.strip())
            if not match:
                continue
            name, value = match.group(1).lower(), float(match.group(2))
            if params.get(name, value) != value:
                raise RunError(f"{deck}: {name} is set to both {params[name]:g} and {value:g}")
            params[name] = value
    return params


def read_case(folder):
    """Corner, swept parameters, figures and notes of one run of the stress bench.

    Figures keep the text that stress.py printed, beside its value."""
    for name in ("run.sp", "post.log"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise RunError(f"{folder}: no {name}")
    deck = os.path.join(folder, "run.sp")
    params = read_params(deck)
    missing = [name for name in SWEPT if name not in params]
    if missing:
        raise RunError(f"{deck}: no value of {', '.join(missing)}")

    # check the folder name against the deck
    name = os.path.basename(os.path.normpath(folder))
    match = CASE_NAME.fullmatch(name)
    corner = match.group(1)
    for key, text in re.findall(r"_(mode|vdd|vneg)_([-+0-9.e]+)", match.group(2)):
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{folder}: {key} {text} in the folder name is not a number") from None
        if value != params[key]:
            raise RunError(f"{folder}: the folder name gives {key} {text}, the deck {params[key]:g}")

    # read the figures and notes of stress.py
    figures = {}
    notes = []
    with open(os.path.join(folder, "post.log")) as handle:
        for line in handle:
            line = line.rstrip("\n")
            match = FIGURE.fullmatch(line)
            if not match:
                if line.strip():
                    notes.append(line)
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"{folder}: {match.group(1)} = {match.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{folder}: {match.group(1)} is not finite")
            if match.group(1) in figures:
                raise RunError(f"{folder}: {match.group(1)} is printed twice")
            figures[match.group(1)] = (value, match.group(2))
    return {"folder": folder, "corner": corner, "vdd": params["vdd"], "mode": int(params["mode"]),
            "vneg": params["vneg"], "figures": figures, "notes": notes}


def figure(case, name):
    """Value of one figure of a case; a missing figure fails."""
    if name not in case["figures"]:
        raise RunError(f"{case['folder']}: no figure {name}")
    return case["figures"][name][0]


def note(case, start):
    """The note line of a case that begins with the given words; a missing line fails."""
    lines = [line for line in case["notes"] if line.startswith(start)]
    if len(lines) != 1:
        raise RunError(f"{case['folder']}: {len(lines)} lines begin with '{start}', not one")
    return lines[0]


def read_sweep(out, bench="stress"):
    """Every case of one signoff sim run folder, in the order of its folder names."""
    folders = sorted(glob.glob(os.path.join(out, "spec", bench, "*", "")))
    if not folders:
        raise RunError(f"{out}: no runs of {bench}")
    return [read_case(folder) for folder in folders]
