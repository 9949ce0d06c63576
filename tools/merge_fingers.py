#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist"""
import argparse
import re
import sys

# kit transistors that Magic writes finger by finger
DEVICE = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"not a number: {text!r} in: {line}") from None


def parse_device(line):
    """(name, drain, gate, source, body, model, parameters) of one transistor line, or None."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or not DEVICE.match(nodes[-1]):
        return None
    if len(nodes) != 5:
        raise MergeError(f"a transistor needs four nodes and a model: {line}")
    parameters = {}
    for word in words[1 + len(nodes):]:
        if "=" not in word:
            raise MergeError(f"a node after the parameters: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = number(value, line)
    for key in ("w", "l") + JUNCTIONS:
        if key not in parameters:
            raise MergeError(f"no {key} on: {line}")
    drain, gate, source, body, model = nodes
    return words[0], drain, gate, source, body, model, parameters


def merge_cell(lines):
    """Lines of one subcircuit body with each group of parallel fingers written once, m times."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            order.append(("line", line))
            continue
        name, drain, gate, source, body, model, parameters = device
        if parameters.get("m", 1) != 1 or parameters.get("mult", 1) != 1:
            raise MergeError(f"already multiplied: {line.strip()}")
        shape = tuple(sorted((k, v) for k, v in parameters.items() if k not in JUNCTIONS + ("m", "mult")))
        # Fingers drawn the other way round stay a device of their own, because BSIM4 splits
        # the gate charge by the sign of Vds, and at Vds = 0 one merged orientation would
        # take all of it one way.
        key = (model.lower(), drain, gate, source, body, shape)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "body": body,
                           "model": model, "shape": shape, "junctions": {k: 0.0 for k in JUNCTIONS}, "count": 0}
            order.append(("group", key))
        group = groups[key]
        for k in JUNCTIONS:
            group["junctions"][k] += parameters[k]
        group["count"] += 1

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        count = group["count"]
        words = [group["name"], group["drain"], group["gate"], group["source"], group["body"], group["model"]]
        words += [f"{k}={group['junctions'][k] / count:.10g}" for k in JUNCTIONS]
        words += [f"{k}={v:.10g}" for k, v in group["shape"]]
        words += [f"mult={count}", f"m={count}"]
        merged.append(" ".join(words) + "\n")
    return merged, sum(g["count"] for g in groups.values()), len(groups)


def merge(text):
    """Whole netlist text with the fingers of every subcircuit merged; returns (text, fingers, devices)."""
    out = []
    body = None
    fingers = devices = 0
    for line in text.splitlines(keepends=True):
        if line.startswith("+"):
            raise MergeError(f"continuation lines are not read: {line.strip()}")
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if body is not None:
                raise MergeError("a subcircuit inside a subcircuit")
            out.append(line)
            body = []
        elif head == ".ends":
            if body is None:
                raise MergeError(".ends without .subckt")
            lines, count, groups = merge_cell(body)
            out += lines
            fingers += count
            devices += groups
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            if parse_device(line) is not None:
                raise MergeError(f"a transistor outside any subcircuit: {line.strip()}")
            out.append(line)
    if body is not None:
        raise MergeError("a subcircuit without .ends")
    if fingers == 0:
        raise MergeError("no kit transistor in the netlist")
    return "".join(out), fingers, devices


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f"* {args.out}: generated by tools/merge_fingers.py from {args.netlist}, do not edit\n")
        handle.write(merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
