"""Model parameter file"""
import json
import math

STATES = ("receive", "transmit")
ELEMENTS = ("at_com", "at_tx", "at_rx", "series_tx", "series_rx", "tx_rx")
OFF_STACKS = ("tx_shunt", "rx_series")
STACK_DEVICES = ("top", "bot")


class ParameterError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: not a finite number: {value!r}")
    return float(value)


def _table(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"{where}: missing {key!r}")
    return data[key]


def _element(data, where):
    return {key: _number(_table(data, key, where), f"{where}.{key}") for key in ("g_s", "c_f")}


def validate(data):
    """Check every key that the model reads and return the file with floats."""
    if not isinstance(data, dict):
        raise ParameterError("parameter file is not a table")
    out = {"corner": str(_table(data, "corner", "file"))}
    for key in ("temp_c", "vdd", "freq_hz", "pad_f", "turnon_current_a", "rating_v"):
        out[key] = _number(_table(data, key, "file"), key)
    coil = _table(data, "coil", "file")
    out["coil"] = {key: _number(_table(coil, key, "coil"), "coil." + key) for key in ("l_h", "r_ohm")}
    out["esd"] = _element(_table(data, "esd", "file"), "esd")

    rails = _table(data, "rails", "file")
    if not isinstance(rails, list) or not rails:
        raise ParameterError("rails: no rail level")
    out["rails"] = []
    for n, rail in enumerate(rails):
        where = f"rails[{n}]"
        level = {"vneg": _number(_table(rail, "vneg", where), where + ".vneg"), "switch": {}, "follow": {}}
        for state in STATES:
            table = _table(_table(rail, "switch", where), state, where + ".switch")
            level["switch"][state] = {name: _element(_table(table, name, f"{where}.{state}"),
                                                     f"{where}.{state}.{name}") for name in ELEMENTS}
        for stack in OFF_STACKS:
            table = _table(_table(rail, "follow", where), stack, where + ".follow")
            share = _number(_table(table, "share_bot", f"{where}.{stack}"), f"{where}.{stack}.share_bot")
            if not 0 < share < 1:
                raise ParameterError(f"{where}.{stack}.share_bot: {share} is not a share of the swing")
            level["follow"][stack] = {"share_bot": share}
            for device in STACK_DEVICES:
                ratios = _table(table, device, f"{where}.{stack}")
                level["follow"][stack][device] = {
                    key: _number(_table(ratios, key, f"{where}.{stack}.{device}"), f"{where}.{stack}.{device}.{key}")
                    for key in ("k_gate", "k_body")}
        turnon = _table(rail, "turnon", where)
        offsets = _table(turnon, "body_offset_v", where + ".turnon")
        vth = _table(turnon, "vth_v", where + ".turnon")
        if not isinstance(offsets, list) or not isinstance(vth, list) or len(offsets) != len(vth) or len(vth) < 2:
            raise ParameterError(f"{where}.turnon: body offsets and thresholds do not pair up")
        level["turnon"] = {
            "body_offset_v": [_number(v, where + ".turnon.body_offset_v") for v in offsets],
            "vth_v": [_number(v, where + ".turnon.vth_v") for v in vth],
        }
        if any(b <= a for a, b in zip(level["turnon"]["body_offset_v"], level["turnon"]["body_offset_v"][1:])):
            raise ParameterError(f"{where}.turnon: body offsets are not rising")
        out["rails"].append(level)
    return out


def load(path):
    """Read and check a parameter file; a missing, incomplete or garbled file raises."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError as error:
        raise ParameterError(f"no parameter file {path}") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"garbled parameter file {path}: {error}") from error
    return validate(data)


def save(path, data):
    validate(data)
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


def rail(params, vneg):
    """One rail level with the antenna-side parameters that every level shares."""
    for level in params["rails"]:
        if abs(level["vneg"] - vneg) < 1e-6:
            return {**level, "pad_f": params["pad_f"], "coil": params["coil"], "esd": params["esd"],
                    "freq_hz": params["freq_hz"], "temp_c": params["temp_c"], "rating_v": params["rating_v"]}
    raise ParameterError(f"no rail level {vneg} V in the parameter file")
