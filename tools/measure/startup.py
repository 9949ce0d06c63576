"""Power-up checks of the startup bench"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

WINDOW = (-1.2, -0.8)
SUPPLY_MIN = 1.62
RAIL_DELAY = 10e-6
SERIES_ON = 0.4


def checks(data):
    """Yield (name, passed, detail) for each power-up check."""
    time = data["time"]
    supply = data["supply"]
    logic = 0.5 * supply

    yield "arms never joined", *waveform.never_joined(data, SERIES_ON)

    reached = waveform.crossing(time, supply, SUPPLY_MIN, "rise")
    if reached is None or reached + RAIL_DELAY >= time[-1]:
        yield "rail in window", False, "supply never reaches 1.62 V early enough"
    else:
        high, low = waveform.extremes(time, data["vneg"], reached + RAIL_DELAY, time[-1])
        inside = WINDOW[0] <= low and high <= WINDOW[1]
        yield "rail in window", inside, f"{low:.3f} to {high:.3f} V from {(reached + RAIL_DELAY) * 1e6:.2f} us"

    ready = data["readyout"] > logic
    wrong = ready & ((data["vneg"] < WINDOW[0]) | (data["vneg"] > WINDOW[1])
                     | (data["rxgs"] < logic) | (data["txgs"] > 0))
    first = time[wrong][0] if wrong.any() else None
    yield "ready true", first is None, "" if first is None else f"READY high in a wrong state at {first * 1e6:.3f} us"

    yield "ready at end", bool(ready[-1]), f"READY {data['readyout'][-1]:.2f} V at the end"
    yield "receive at end", bool(data["rxgs"][-1] > logic[-1] and data["txgs"][-1] < 0), \
        f"RX gate {data['rxgs'][-1]:.2f} V, TX gate {data['txgs'][-1]:.2f} V"


def measure(folder):
    data = waveform.load(os.path.join(folder, "startup.txt"), ["supply", "vneg", "txgs", "rxgs", "readyout"])
    waveform.count_errors(checks(data))


if __name__ == "__main__":
    waveform.main(measure)
