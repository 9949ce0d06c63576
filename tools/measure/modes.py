"""Control-sequence checks of the modes bench"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

WINDOW = (-1.2, -0.8)
GROUNDED = 0.1
PARKED = 0.1
RELEASED = 0.1
SERIES_ON = 0.4
GRACE = 0.5e-6
COLUMNS = ["supply", "en", "txen", "boost", "vrefpin", "vneg", "txgs", "rxgs", "txbs", "rxbs", "readyout"]

# bench/modes.sp timing. Each boosted entry allows 7.0 us from BOOST (7.2 us from EN) for the
# rail to ramp at the slowest corner, each change in the boosted range 1.5 us, the normal range's
# READY 2.4 us and its arm change 0.8 us.
BOOSTED_TX = 7.4e-6
BOOSTED_RX = 9.0e-6
TOGGLE = (9.1e-6, 12.8e-6)
TOGGLE_END = 12.8e-6
VREF_LOST = 12.9e-6
VREF_LOST_READY_LOW = 14.7e-6
VREF_RESTORED = 16.3e-6
NORMAL_RX = 18.8e-6
NORMAL_TX = 19.7e-6
BOOST_AGAIN = 26.8e-6
VREF_HIGH = 26.9e-6
VREF_HIGH_READY_LOW = 27.6e-6
DISABLED = (28.5e-6, 28.6e-6)
ENABLED_VREF_HIGH = (28.8e-6, 29.7e-6)
CLOCK_STOPPED = (31.7e-6, 32.2e-6)


at = waveform.at
logic_high = waveform.logic_high


def describe(data, when):
    return (f"READY {at(data, 'readyout', when):.2f} V, VNEG {at(data, 'vneg', when):.3f} V, "
            f"TX gate {at(data, 'txgs', when):.2f} V, RX gate {at(data, 'rxgs', when):.2f} V, "
            f"TX body {at(data, 'txbs', when):.2f} V, RX body {at(data, 'rxbs', when):.2f} V")


def settled_state(gate_on, gate_off, body_off, vneg, supply, boosted):
    """Arms, parking and rail of one settled state, element by element."""
    if boosted:
        rail = (vneg >= WINDOW[0]) & (vneg <= WINDOW[1])
        released = (np.abs(gate_off - vneg) < RELEASED) & (np.abs(body_off - vneg) < RELEASED)
    else:
        rail = np.abs(vneg) < GROUNDED
        released = (np.abs(gate_off) < PARKED) & (np.abs(body_off) < PARKED)
    return (gate_on > 0.5 * supply) & released & rail


def state(data, when, boosted, transmit):
    on, off = ("tx", "rx") if transmit else ("rx", "tx")
    values = [np.array(at(data, name, when)) for name in (f"{on}gs", f"{off}gs", f"{off}bs", "vneg", "supply")]
    passed = logic_high(data, "readyout", when) and bool(settled_state(*values, boosted))
    return passed, describe(data, when)


def disabled(data, start, stop):
    """Both series stacks parked at VSS, the rail grounded and READY low over a window."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if inside.sum() < 2:
        raise waveform.MeasureError(f"fewer than two points from {start * 1e6:g} to {stop * 1e6:g} us")
    safe = np.ones(inside.sum(), dtype=bool)
    for name in ("txgs", "rxgs", "txbs", "rxbs", "vneg"):
        safe &= np.abs(data[name][inside]) < PARKED
    safe &= data["readyout"][inside] < 0.5 * data["supply"][inside]
    if safe.all():
        return True, describe(data, stop)
    return False, f"not disabled at {data['time'][inside][~safe][0] * 1e6:.3f} us: {describe(data, data['time'][inside][~safe][0])}"


def ready_truthful(data):
    """READY high only in the state that the pins ask for, outside a grace time after each pin change."""
    time = data["time"]
    settled = waveform.settled_after_pins(data, ("en", "txen", "boost"), GRACE)
    high = (data["readyout"] > 0.5 * data["supply"]) & settled
    boosted = data["boost"] > 0.5 * data["supply"]
    transmit = data["txen"] > 0.5 * data["supply"]
    gate_on = np.where(transmit, data["txgs"], data["rxgs"])
    gate_off = np.where(transmit, data["rxgs"], data["txgs"])
    body_off = np.where(transmit, data["rxbs"], data["txbs"])
    right = np.where(boosted, settled_state(gate_on, gate_off, body_off, data["vneg"], data["supply"], True),
                     settled_state(gate_on, gate_off, body_off, data["vneg"], data["supply"], False))
    wrong = high & ~right
    if wrong.any():
        first = time[wrong][0]
        return False, f"READY high in a wrong state at {first * 1e6:.3f} us: {describe(data, first)}"
    return True, ""


def never_ready(data, start, stop):
    inside = (data["time"] >= start) & (data["time"] <= stop)
    high = data["readyout"][inside] > 0.5 * data["supply"][inside]
    if high.any():
        return False, f"READY high at {data['time'][inside][high][0] * 1e6:.3f} us"
    return True, ""


def ready_low(data, when):
    return not logic_high(data, "readyout", when), describe(data, when)


def rail_held(data, start, stop):
    high, low = waveform.extremes(data["time"], data["vneg"], start, stop)
    return WINDOW[0] <= low and high <= WINDOW[1], f"{low:.3f} to {high:.3f} V"


def arm_changes(data, start, stop):
    """Number of times either series gate turns on within a window."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    count = 0
    for name in ("txgs", "rxgs"):
        on = data[name][inside] > 0.5 * data["supply"][inside]
        count += int(np.count_nonzero(on[1:] & ~on[:-1]))
    return count


def ready_fall(data, after):
    fall = waveform.crossing(data["time"], data["readyout"], 0.5 * at(data, "supply", after), "fall", after)
    return None if fall is None else fall - after


def checks(data):
    """Yield (name, passed, detail) for each step of the sequence."""
    yield "arms never joined", *waveform.never_joined(data, SERIES_ON)
    yield "ready truthful", *ready_truthful(data)

    yield "boosted transmit", *state(data, BOOSTED_TX, True, True)
    yield "boosted receive", *state(data, BOOSTED_RX, True, False)

    yield "rail through the TXEN toggle", *rail_held(data, *TOGGLE)
    yield "after the TXEN toggle", *state(data, TOGGLE_END, True, False)

    yield "VREF lost clears READY", *ready_low(data, VREF_LOST_READY_LOW)
    yield "VREF restored", *state(data, VREF_RESTORED, True, False)

    yield "boost off", *state(data, NORMAL_RX, False, False)
    yield "normal transmit", *state(data, NORMAL_TX, False, True)
    yield "boost again", *state(data, BOOST_AGAIN, True, True)

    yield "VREF high clears READY", *ready_low(data, VREF_HIGH_READY_LOW)
    yield "EN falling", *disabled(data, *DISABLED)
    yield "no READY from enable with VREF high", *never_ready(data, *ENABLED_VREF_HIGH)
    yield "clock stop safe", *disabled(data, *CLOCK_STOPPED)


def measure(folder):
    data = waveform.load(os.path.join(folder, "modes.txt"), COLUMNS)
    print(f"read {len(data['time'])} points to {data['time'][-1] * 1e6:.3f} us", flush=True)

    # Print what the stalls and the toggle did, beside the checks
    changes = arm_changes(data, *TOGGLE)
    print(f"toggle: {changes} arm changes for 12 TXEN changes", flush=True)
    for name, when in (("vref_lost", VREF_LOST), ("vref_high", VREF_HIGH)):
        fall = ready_fall(data, when)
        if fall is None:
            print(f"{name}: READY never falls", flush=True)
        else:
            waveform.report(f"{name}_ready_fall_ns", fall * 1e9)
            waveform.report(f"{name}_rail_v", at(data, "vneg", when + fall))

    waveform.count_errors(checks(data))


if __name__ == "__main__":
    waveform.main(measure)
