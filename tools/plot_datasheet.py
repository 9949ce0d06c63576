"""Datasheet plots from the tt runs of boost and compress"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "measure"))
import compression  # noqa: E402
import waveform  # noqa: E402

RUNS = "build/signoff"
NOTE = "schematic, signoff sim at tt"


def rail(out):
    path = f"{RUNS}/domas.sim.boost/spec/boost/tt/boost.txt"
    print(f"plot rail from {path}", flush=True)
    data = waveform.load(path, ["en", "vneg", "readyout"])
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(data["time"] * 1e6, data["vneg"])
    axes[0].axhspan(-1.2, -0.8, color="green", alpha=0.1)
    axes[0].set_ylabel("VNEG (V)")
    axes[1].plot(data["time"] * 1e6, data["en"], label="EN")
    axes[1].plot(data["time"] * 1e6, data["readyout"], label="READY")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="center right")
    axes[0].set_title(f"Boosted receive from enable, TXEN toggled at 10.2 and 11.0 us ({NOTE})", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def compress(out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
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
    axis.set_title(f"TX to ANT compression at 2.42 GHz ({NOTE})", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    try:
        rail("doc/rail_boost_tt.png")
        compress("doc/compress_tt.png")
    except waveform.MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
