"""Mode-sequence checks of the system bench"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

WINDOW = (-1.2, -0.8)
GROUNDED = 0.1
SERIES_ON = 0.4
SERIES_OFF = 0.3
GRACE = 0.5e-6
LOSS_MAX = 1.5
COMPRESSION_MAX = 1.0
TONE_HZ = 2.42e9
TONE_SETTLE = 10e-9
COLUMNS = ["supply", "en", "txen", "boost", "vneg", "txgs", "rxgs", "readyout",
           "antenv", "txenv", "antsrc", "txsrc", "antout", "rxout"]

# bench/system.sp timing
NORMAL_RX = 3.9e-6
NORMAL_TX = 6.9e-6
BOOST_TX = 13.1e-6
BURST_RAIL = (13.1e-6, 13.6e-6)
BOOST_RX = 15.4e-6
BOOST_OFF_READY_LOW = 16.0e-6
BOOST_OFF_GROUNDED = (17.5e-6, 18.4e-6)
BOOST_OFF_READY = 18.4e-6
BOOST_AGAIN_READY_LOW = 18.8e-6
BOOST_AGAIN = 24.5e-6


def tone_windows(time, envelope, expected):
    """Spans where a tone envelope is on, shortened by its settling time."""
    on = envelope > 0.01
    edges = np.flatnonzero(on[1:] != on[:-1])
    starts, stops = time[edges[0::2] + 1], time[edges[1::2]]
    if len(edges) % 2 or len(starts) != expected:
        raise waveform.MeasureError(f"found {len(edges) / 2:g} tone windows, the bench has {expected}")
    return [(start + TONE_SETTLE, stop) for start, stop in zip(starts, stops)]


at = waveform.at
logic_high = waveform.logic_high


def rail_ok(data, when, boosted):
    vneg = at(data, "vneg", when)
    return WINDOW[0] <= vneg <= WINDOW[1] if boosted else abs(vneg) < GROUNDED


def arm_ok(data, when, transmit):
    on, off = ("txgs", "rxgs") if transmit else ("rxgs", "txgs")
    return logic_high(data, on, when) and at(data, off, when) < SERIES_OFF


def state(data, when, boosted, transmit):
    ready = logic_high(data, "readyout", when)
    passed = ready and rail_ok(data, when, boosted) and arm_ok(data, when, transmit)
    detail = (f"READY {at(data, 'readyout', when):.2f} V, VNEG {at(data, 'vneg', when):.3f} V, "
              f"TX gate {at(data, 'txgs', when):.2f} V, RX gate {at(data, 'rxgs', when):.2f} V")
    return passed, detail


def loss(data, span, source, load):
    return waveform.loss_db(waveform.tone(data["time"], data[source], TONE_HZ, *span),
                            waveform.tone(data["time"], data[load], TONE_HZ, *span))


def loss_check(data, span, source, load):
    value = loss(data, span, source, load)
    return value <= LOSS_MAX, f"{value:.3f} dB"


def ready_truthful(data):
    time = data["time"]
    settled = waveform.settled_after_pins(data, ("en", "txen", "boost"), GRACE)
    high = (data["readyout"] > 0.5 * data["supply"]) & settled
    boosted = data["boost"] > 0.5 * data["supply"]
    transmit = data["txen"] > 0.5 * data["supply"]
    rail = np.where(boosted, (data["vneg"] >= WINDOW[0]) & (data["vneg"] <= WINDOW[1]),
                    np.abs(data["vneg"]) < GROUNDED)
    arm_on = np.where(transmit, data["txgs"], data["rxgs"]) > 0.5 * data["supply"]
    arm_off = np.where(transmit, data["rxgs"], data["txgs"]) < SERIES_OFF
    wrong = high & ~(rail & arm_on & arm_off)
    if wrong.any():
        return False, f"READY high in a wrong state at {time[wrong][0] * 1e6:.3f} us"
    return True, ""


def checks(data):
    """Yield (name, passed, detail) for each step of the sequence."""
    rx_tones = tone_windows(data["time"], data["antenv"], 3)
    tx_tones = tone_windows(data["time"], data["txenv"], 3)

    yield "arms never joined", *waveform.never_joined(data, SERIES_ON)
    yield "ready truthful", *ready_truthful(data)

    yield "normal receive", *state(data, NORMAL_RX, False, False)
    yield "normal receive loss", *loss_check(data, rx_tones[0], "antsrc", "rxout")
    yield "normal transmit", *state(data, NORMAL_TX, False, True)
    yield "normal transmit loss", *loss_check(data, tx_tones[0], "txsrc", "antout")

    yield "boosted transmit", *state(data, BOOST_TX, True, True)
    yield "boosted transmit loss", *loss_check(data, tx_tones[1], "txsrc", "antout")
    small = loss(data, tx_tones[1], "txsrc", "antout")
    burst = loss(data, tx_tones[2], "txsrc", "antout")
    yield "10 dBm burst", burst - small <= COMPRESSION_MAX, f"{burst - small:.3f} dB of compression"
    high, low = waveform.extremes(data["time"], data["vneg"], *BURST_RAIL)
    yield "rail through burst", WINDOW[0] <= low and high <= WINDOW[1], f"{low:.3f} to {high:.3f} V"

    yield "boosted receive", *state(data, BOOST_RX, True, False)
    yield "boosted receive loss", *loss_check(data, rx_tones[1], "antsrc", "rxout")

    yield "boost off clears ready", not logic_high(data, "readyout", BOOST_OFF_READY_LOW), \
        f"READY {at(data, 'readyout', BOOST_OFF_READY_LOW):.2f} V"
    high, low = waveform.extremes(data["time"], data["vneg"], *BOOST_OFF_GROUNDED)
    yield "boost off grounds rail", max(abs(high), abs(low)) < GROUNDED, f"{low:.3f} to {high:.3f} V"
    yield "normal range ready", *state(data, BOOST_OFF_READY, False, False)
    yield "boost again clears ready", not logic_high(data, "readyout", BOOST_AGAIN_READY_LOW), \
        f"READY {at(data, 'readyout', BOOST_AGAIN_READY_LOW):.2f} V"
    yield "boost again", *state(data, BOOST_AGAIN, True, False)
    yield "boost again loss", *loss_check(data, rx_tones[2], "antsrc", "rxout")


def measure(folder):
    data = waveform.load(os.path.join(folder, "system.txt"), COLUMNS)
    print(f"read {len(data['time'])} points to {data['time'][-1] * 1e6:.3f} us", flush=True)
    waveform.count_errors(checks(data))


if __name__ == "__main__":
    waveform.main(measure)
