"""Rail, supply and receive figures of the boost bench"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

# bench/boost.sp timing
READ_DELAY = 10e-6
ARM_EDGES = {"rx_tx": 10.2e-6, "tx_rx": 11.0e-6}
STEP_WINDOW = 0.7e-6
CLOCK_PERIOD = 100e-9
FIRST_RISE = 50e-9
# Average the supply over 2 us before the first TXEN edge, 3 us after the rail settles at the
# slowest corner
IDLE = (8.0e-6, 10.0e-6)
TONE = (11.87e-6, 11.91e-6)
TONE_HZ = 2.42e9
WINDOW = (-1.2, -0.8)
# Read each decision 5 ns before the rising edge that acts on it
DECISION_LEAD = 5e-9


def decisions(time, data):
    """Decision and READY as the control sees them at each rising clock edge."""
    edges = np.arange(FIRST_RISE, time[-1], CLOCK_PERIOD)
    supply = max(data["readyout"].max(), data["decision"].max())
    if supply < 1.0:
        raise waveform.MeasureError("neither READY nor the decision ever reaches a logic high")
    request = np.interp(edges - DECISION_LEAD, time, data["decision"]) > 0.5 * supply
    ready = np.interp(edges - DECISION_LEAD, time, data["readyout"]) > 0.5 * supply
    return edges, request, ready


def longest_runs(request, counted):
    """Longest runs of requests and of at-target decisions within stretches where counted holds.

    A run starts at the first counted decision of a stretch and restarts on every change."""
    longest = {True: 0, False: 0}
    length = 0
    for index in range(len(request)):
        if not counted[index]:
            length = 0
            continue
        length = length + 1 if length and request[index] == request[index - 1] else 1
        longest[bool(request[index])] = max(longest[bool(request[index])], length)
    return longest[True], longest[False]


def measure(folder):
    data = waveform.load(os.path.join(folder, "boost.txt"), ["en", "vneg", "isup", "antsrc", "rxout", "readyout",
                                                              "decision"])
    time = data["time"]
    print(f"read {len(time)} points to {time[-1] * 1e6:.3f} us", flush=True)

    enable = waveform.crossing(time, data["en"], 0.5 * data["en"].max(), "rise")
    if enable is None:
        raise waveform.MeasureError("EN never rises")
    settled = waveform.settle(time, data["vneg"], enable, *WINDOW)
    if settled is None:
        print(f"rail never enters {WINDOW[0]} to {WINDOW[1]} V", flush=True)
        settled = time[-1] - enable
    waveform.report("settle_us", settled * 1e6)

    high, low = waveform.extremes(time, data["vneg"], enable + READ_DELAY, time[-1])
    waveform.report("vneg_high_v", high)
    waveform.report("vneg_low_v", low)

    # measure the rise at each arm change
    # The level before a TXEN edge is its mean over one clock period, so the phase of the pump's
    # ripple does not move it. Each window closes before the next edge and the current window.
    for name, edge in ARM_EDGES.items():
        before = waveform.mean(time, data["vneg"], edge - CLOCK_PERIOD, edge)
        peak, _ = waveform.extremes(time, data["vneg"], edge, edge + STEP_WINDOW)
        waveform.report(f"rail_step_{name}_mv", (peak - before) * 1e3)

    # Runs of one decision while READY is high, as the control counts them, and from each TXEN edge
    # until READY rises again
    edges, request, ready = decisions(time, data)
    settled_request, settled_target = longest_runs(request, ready)
    after_change = np.zeros_like(ready)
    for edge in ARM_EDGES.values():
        # READY falls two to three cycles after the TXEN edge, through the synchroniser
        fall = np.flatnonzero((edges > edge) & ~ready)
        if not len(fall):
            raise waveform.MeasureError(f"READY never falls after the TXEN edge at {edge * 1e6:g} us")
        back = np.flatnonzero((edges > edges[fall[0]]) & ready)
        stop = edges[back[0]] if len(back) else edges[-1] + CLOCK_PERIOD
        after_change |= (edges > edge) & (edges < stop)
    change_request, change_target = longest_runs(request, after_change)
    waveform.report("settled_request_run", settled_request)
    waveform.report("settled_target_run", settled_target)
    waveform.report("change_request_run", change_request)
    waveform.report("change_target_run", change_target)

    # supply current flows out of the source's positive end
    waveform.report("idd_ua", -waveform.mean(time, data["isup"], *IDLE) * 1e6)

    source = waveform.tone(time, data["antsrc"], TONE_HZ, *TONE)
    load = waveform.tone(time, data["rxout"], TONE_HZ, *TONE)
    waveform.report("rx_loss_db", waveform.loss_db(source, load))


if __name__ == "__main__":
    waveform.main(measure)
