"""Rail, supply and receive figures of the boost bench"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

# bench/boost.sp timing
READ_DELAY = 10e-6
ARM_EDGES = {"rx_tx": 10.2e-6, "tx_rx": 11.0e-6}
STEP_WINDOW = 0.7e-6
CLOCK_PERIOD = 100e-9
# Open the supply window 1 us after the last TXEN edge. The off arm is released one cycle after
# the new arm is on, and the pump recovers the rail until about 0.85 us after an edge at tt.
IDLE = (12.0e-6, 13.8e-6)
TONE = (13.87e-6, 13.91e-6)
TONE_HZ = 2.42e9
WINDOW = (-1.2, -0.8)


def measure(folder):
    data = waveform.load(os.path.join(folder, "boost.txt"), ["en", "vneg", "isup", "antsrc", "rxout"])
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

    # supply current flows out of the source's positive end
    waveform.report("idd_ua", -waveform.mean(time, data["isup"], *IDLE) * 1e6)

    source = waveform.tone(time, data["antsrc"], TONE_HZ, *TONE)
    load = waveform.tone(time, data["rxout"], TONE_HZ, *TONE)
    waveform.report("rx_loss_db", waveform.loss_db(source, load))


if __name__ == "__main__":
    waveform.main(measure)
