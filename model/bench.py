"""Model bench: block decks, parameter file, model figures and the transistor check"""
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

from model import extract, figures, network, params, spice

ROOT = Path(__file__).resolve().parents[1]
FREQ = 2.42e9
BAND = (2.36e9, 2.48e9, 25)
RAILS = (0.0, -0.8, -0.9, -1.0, -1.1, -1.2)
JUDGED = (0.0, -0.8, -1.2)
BOOSTED = -0.8
RAIL_LIMIT = -1.2

# Turn-on is read at 1 uA per um of the 170 um quiet-end device of the TX shunt stack.
# The DC return at TX and the 60 kohm across that device carry about 20 uA of it near
# 0.6 V, which lowers the threshold by a few mV.
TURNON_CURRENT = 170e-6
OFFSETS = [round(-1.4 + 0.1 * n, 1) for n in range(23)]
SWEEP = ("-2.6", "-20m")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {n: os.environ[n] for n in names}


def rating_volts():
    """The 1.8 V NMOS rating of the stress bench, gate oxide and body junction."""
    path = ROOT / "tools" / "measure" / "stress.py"
    spec = importlib.util.spec_from_file_location("stress", path)
    stress = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stress)
    device = stress.MOS_RATINGS["nfet_01v8"]
    return min(device["oxide"], device["junction"])


def simulate(name, env, fields):
    """Write one block deck into the run folder, run it and return its output."""
    folder = Path(env["SIGNOFF_DIR"])
    template = (ROOT / "bench" / f"model_{name}.sp").read_text()
    values = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT, **fields}
    deck = folder / f"model_{name}.sp"
    deck.write_text(spice.render(template, values))
    print(f"simulate {deck.name}", file=sys.stderr, flush=True)
    return spice.run(deck, folder / f"model_{name}.log", folder, f"model_{name} done")


def rail_list(rails):
    return " ".join(f"{r:g}" for r in rails)


def block_parameters(env):
    """Run the block decks and gather the parameter file's contents."""
    folder = Path(env["SIGNOFF_DIR"])
    near = {"FSTART": f"{FREQ - 10e6:.6g}", "FSTOP": f"{FREQ + 10e6:.6g}", "VNEGS": rail_list(RAILS)}

    # switch branches in both states
    switch = spice.parse_sparam(simulate("switch", env, near), RAILS)

    # follow ratios and shares of the off stacks in transmit
    follow = spice.parse_follow(simulate("follow", env, near), RAILS, extract.FOLLOW_NODES)

    # ESD and C1 at ANT
    esd = spice.parse_esd(simulate("esd", env, {"FSTART": near["FSTART"], "FSTOP": near["FSTOP"]}))

    # turn-on of the off TX shunt stack against well bias
    table_path = folder / "turnon.txt"
    if table_path.exists():
        table_path.unlink()
    simulate("turnon", env, {"VNEGS": rail_list(RAILS), "OFFSETS": " ".join(f"{o:g}" for o in OFFSETS),
                             "SWEEP_STOP": SWEEP[0], "SWEEP_STEP": SWEEP[1]})
    table = spice.parse_wrdata(table_path)

    front = spice.front_values(ROOT / "spice" / "rf_front.spice", ROOT / "spice" / "coil.spice")
    resistance = network.coil_resistance(front["l_h"], front["quality"], front["centre_hz"])
    rails = []
    for rail in RAILS:
        turnon = [spice.turn_on(table, rail, o, TURNON_CURRENT) for o in OFFSETS]
        rails.append({
            "vneg": rail,
            "switch": {state: extract.switch_elements(switch[(state, round(rail, 6))], FREQ)
                       for state in params.STATES},
            "follow": extract.follow_ratios(follow[round(rail, 6)]),
            "turnon": {"body_offset_v": [bias for _, bias in turnon], "vth_v": [vth for vth, _ in turnon]},
        })
    return {
        "generator": "python3 -m model.bench, from the block decks bench/model_*.sp",
        "corner": env["SIGNOFF_CORNER"], "temp_c": float(env["SIGNOFF_TEMP"]), "vdd": float(env["SIGNOFF_VDD"]),
        "freq_hz": FREQ, "pad_f": front["pad_f"], "turnon_current_a": TURNON_CURRENT,
        "rating_v": rating_volts(),
        "coil": {"l_h": front["l_h"], "r_ohm": resistance},
        "esd": extract.element(esd, FREQ),
        "rails": rails,
    }


def transistor_loss(env):
    """Receive loss of rf_front with both arm drivers, over the band at each judged level."""
    fields = {"FSTART": f"{BAND[0]:.6g}", "FSTOP": f"{BAND[1]:.6g}", "POINTS": BAND[2], "VNEGS": rail_list(JUDGED)}
    bands = spice.parse_front(simulate("front", env, fields), JUDGED, BAND[2])
    return {rail: (freq, -figures.db(s31)) for rail, (freq, s31) in bands.items()}


def model_figures(parameter_file, transistor):
    """Every printed figure from the parameter file, which the model reads back."""
    model = params.load(parameter_file)
    out = {}

    # band figures at the judged levels
    worst = {}
    errors = []
    for rail in JUDGED:
        level = params.rail(model, rail)
        freq, loss = transistor[rail]
        band = figures.band_figures(level, freq)
        errors.append(np.max(np.abs(band["rx_loss_db"] - loss)))
        for key, values in band.items():
            worst.setdefault(key, []).append(values)
    out["rx_loss_error_db"] = max(errors)
    out["transistor_rx_loss_db"] = max(np.max(transistor[r][1]) for r in JUDGED)
    for key in ("rx_loss_db", "tx_loss_db", "nf_rx_db"):
        out["model_" + key.replace("_rx_db", "_db")] = max(np.max(v) for v in worst[key])
    for key in ("iso_ant_tx_db", "iso_ant_rx_db"):
        out["model_" + key] = min(np.min(v) for v in worst[key])
    for key in ("s11_rx_db", "s11_tx_db"):
        out["model_" + key] = max(np.max(v) for v in worst[key])

    # compression and rating, counted as errors where the equation does not apply
    errors = []
    for name, rail, measure, keys in (
            ("normal", 0.0, figures.compression, {"onset_dbm": "model_onset_normal_dbm",
                                                   "onset_vpk": "model_onset_normal_vpk"}),
            ("boost", BOOSTED, figures.compression, {"onset_dbm": "model_onset_boost_dbm",
                                                      "onset_vpk": "model_onset_boost_vpk"}),
            ("normal rating", 0.0, figures.rating, {"max_tx_dbm": "model_max_tx_normal_dbm"}),
            ("boosted rating", RAIL_LIMIT, figures.rating, {"max_tx_dbm": "model_max_tx_boost_dbm"})):
        try:
            result = measure(params.rail(model, rail))
        except figures.ModelError as error:
            print(f"model {name} at VNEG {rail} V: {error}", file=sys.stderr)
            errors.append(name)
            continue
        for key, figure in keys.items():
            out[figure] = result[key]
    out["model_compression_errors"] = len(errors)

    # parameters, the worse over the judged levels where they differ
    def ron(element):
        return 1 / max(element["g_s"], 1e-12)

    levels = [params.rail(model, r) for r in JUDGED]
    receive = [level["switch"]["receive"] for level in levels]
    transmit = [level["switch"]["transmit"] for level in levels]
    out["ron_rx_series_ohm"] = max(ron(r["series_rx"]) for r in receive)
    out["ron_tx_series_ohm"] = max(ron(t["series_tx"]) for t in transmit)
    out["ron_series_ohm"] = max(out["ron_rx_series_ohm"], out["ron_tx_series_ohm"])
    out["coff_series_ff"] = max(max(r["series_tx"]["c_f"] for r in receive),
                                max(t["series_rx"]["c_f"] for t in transmit)) * 1e15
    out["ron_shunt_ohm"] = max(max(ron(r["at_tx"]) for r in receive), max(ron(t["at_rx"]) for t in transmit))
    out["c_off_shunt_side_ff"] = max(max(r["at_rx"]["c_f"] for r in receive),
                                     max(t["at_tx"]["c_f"] for t in transmit)) * 1e15
    out["c_com_ff"] = max(r["at_com"]["c_f"] for r in receive + transmit) * 1e15
    out["c_esd_ff"] = model["esd"]["c_f"] * 1e15
    out["c_pad_ff"] = model["pad_f"] * 1e15
    out["l_coil_nh"] = model["coil"]["l_h"] * 1e9
    out["r_coil_ohm"] = model["coil"]["r_ohm"]
    zero = params.rail(model, 0.0)
    for stack, follow in zero["follow"].items():
        out[f"split_{stack}"] = min(figures.shares(follow).values())
        out[f"share_{stack}_bot"] = follow["share_bot"]
        for device in params.STACK_DEVICES:
            out[f"k_gate_{stack}_{device}"] = follow[device]["k_gate"]
            out[f"k_body_{stack}_{device}"] = follow[device]["k_body"]
    out["vth_v"] = figures.threshold(zero["turnon"], 0.0)
    return out


def main():
    try:
        env = environment()
        parameter_file = Path(env["SIGNOFF_DIR"]) / "params.json"
        params.save(parameter_file, block_parameters(env))
        print(f"write {parameter_file}", file=sys.stderr, flush=True)
        transistor = transistor_loss(env)
        results = model_figures(parameter_file, transistor)
    except (BenchError, spice.SpiceError, params.ParameterError, figures.ModelError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not np.isfinite(value):
            print(f"model bench failed: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
