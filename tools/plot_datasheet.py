"""Datasheet plots"""
import csv
import glob
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "measure"))
import compression  # noqa: E402
import waveform  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet  # noqa: E402

RUNS = "build/signoff"
TOUCHSTONE = "doc/touchstone"
MODEL = "doc/model"


def tree_commit():
    """The commit of the tree, read once before any plot is written, so that the plots already
    written do not make the later ones read a changed tree."""
    commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True, text=True)
    if commit.returncode != 0:
        raise waveform.MeasureError("git describe failed, so the run cannot be named")
    return commit.stdout.strip()


def run_note(bench, commit):
    """Name the netlists and the commit of a signoff sim run of signoff/domas.toml."""
    source = datasheet.bench_source(datasheet.load_config("signoff/domas.toml"), bench)
    core = source.split(", schematic")[0]
    return f"{core}, signoff sim at tt, {commit}"


def rail(out, commit):
    path = f"{RUNS}/domas.sim.boost/spec/boost/tt/boost.txt"
    print(f"plot rail from {path}", flush=True)
    data = waveform.load(path, ["en", "vneg", "readyout"])
    figure, axes = plt.subplots(2, 1, figsize=(7.5, 5), sharex=True)
    axes[0].plot(data["time"] * 1e6, data["vneg"])
    axes[0].axhspan(-1.2, -0.8, color="green", alpha=0.1)
    axes[0].set_ylabel("VNEG (V)")
    axes[1].plot(data["time"] * 1e6, data["en"], label="EN")
    axes[1].plot(data["time"] * 1e6, data["readyout"], label="READY")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="center right")
    axes[0].set_title(f"Boosted receive from EN, TXEN toggled at 10.2 and 11.0 us\n({run_note('boost', commit)})", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def compress(out, commit):
    figure, axis = plt.subplots(figsize=(7.5, 5))
    for vneg, label in (("0.0", "normal range, VNEG 0 V"), ("-0.8", "boosted range, VNEG -0.8 V")):
        path = f"{RUNS}/domas.sim.compress/spec/compress/tt_vneg_{vneg}/compress.txt"
        print(f"plot compression from {path}", flush=True)
        columns = compression.load(path)
        _, results = compression.measure(columns, 2.42e9, 4)
        reference = results[0]["gain_db"]
        axis.plot([row["available_dbm"] for row in results], [reference - row["gain_db"] for row in results],
                  marker="o", label=label)
    axis.axhline(1.0, color="grey", linestyle="--")
    axis.set_xlabel("available input power at TX (dBm)")
    axis.set_ylabel("gain drop from small signal (dB)")
    axis.set_title(f"TX to ANT compression at 2.42 GHz\n({run_note('compress', commit)})", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def sparams(corner, out):
    import numpy as np
    import skrf

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 5), sharey=True)
    commit = None
    for axis, state, traces in ((axes[0], "receive", (("S31, ANT to RX", 2, 0), ("S21, ANT to TX", 1, 0),
                                                      ("S11, ANT", 0, 0))),
                                (axes[1], "transmit", (("S12, TX to ANT", 0, 1), ("S31, ANT to RX", 2, 0),
                                                       ("S11, ANT", 0, 0)))):
        for level, style in (("normal", "-"), ("boosted", "--")):
            path = f"{TOUCHSTONE}/domas_{corner}_{state}_{level}.s3p"
            print(f"plot S-parameters from {path}", flush=True)
            if not os.path.isfile(path):
                raise waveform.MeasureError(f"missing {path}; run make touchstone")
            with open(path) as handle:
                notes = [line for line in handle if line.startswith("! Run:")]
            if not notes:
                raise waveform.MeasureError(f"{path} names no run")
            commit = notes[0].rpartition("commit ")[2].strip()
            network = skrf.Network(path)
            for index, (label, row, column) in enumerate(traces):
                axis.plot(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, row, column])), style,
                          color=f"C{index}", label=label if level == "normal" else None)
        axis.axvspan(2.36, 2.48, color="green", alpha=0.1)
        axis.set_title(state, fontsize=8)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6, loc="lower left")
    axes[0].set_ylabel("dB (solid VNEG 0, dashed VNEG -1.0 V)")
    axes[0].set_ylim(-60, 2)
    figure.suptitle(f"DOMAS S-parameters at {corner} (extracted rf_switch and ant_esd, make touchstone, {commit})",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def read_model(name):
    path = f"{MODEL}/{name}.csv"
    with open(path) as handle:
        note = handle.readline().lstrip("#").strip()
        rows = list(csv.DictReader(handle))
    if not rows:
        raise waveform.MeasureError(f"{path} has no rows")
    return note, rows


def model_sweeps(out):
    """Draw the model's sweeps when the model has written them."""
    if not os.path.isfile(f"{MODEL}/band.csv"):
        print(f"no {MODEL}/band.csv: the model is not built, so no model plot", flush=True)
        return
    print(f"plot model sweeps from {MODEL}", flush=True)
    note, band = read_model("band")
    _, compression = read_model("compression")
    _, rating = read_model("rating")
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 5))
    for key, label, axis in (("rx_loss_db", "receive loss (dB)", axes[0][0]),
                             ("iso_ant_tx_db", "ANT to TX isolation (dB)", axes[0][1]),
                             ("nf_rx_db", "receive noise figure (dB)", axes[1][0])):
        for corner, vneg in datasheet.unique([(row["corner"], row["vneg"]) for row in band]):
            points = [row for row in band if row["corner"] == corner and row["vneg"] == vneg]
            axis.plot([float(row["freq_ghz"]) for row in points], [float(row[key]) for row in points],
                      label=f"{corner}, VNEG {float(vneg):g}")
        axis.axvspan(2.36, 2.48, color="green", alpha=0.1)
        axis.set_xlabel("frequency (GHz)", fontsize=7)
        axis.set_ylabel(label, fontsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].legend(fontsize=5)

    axis = axes[1][1]
    for index, corner in enumerate(datasheet.unique([row["corner"] for row in compression])):
        points = sorted((float(row["vneg"]), float(row["onset_dbm"])) for row in compression if row["corner"] == corner)
        axis.plot(*zip(*points), marker="o", color=f"C{index}", label=f"onset, {corner}")
        limits = sorted((float(row["vneg"]), float(row["max_tx_dbm"])) for row in rating if row["corner"] == corner)
        if limits:
            axis.plot(*zip(*limits), marker="s", linestyle="--", color=f"C{index}", label=f"rating limit, {corner}")
    axis.set_xlabel("VNEG (V)", fontsize=7)
    axis.set_ylabel("TX input (dBm)", fontsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=5)
    figure.suptitle(f"RF model sweeps ({note})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    try:
        tree = tree_commit()
        sparams("tt", "doc/sparam_tt.png")
        sparams("ss_hot", "doc/sparam_ss_hot.png")
        rail("doc/rail_boost_tt.png", tree)
        compress("doc/compress_tt.png", tree)
        model_sweeps("doc/model_sweeps.png")
    except (waveform.MeasureError, datasheet.DatasheetError, OSError, ValueError, KeyError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
